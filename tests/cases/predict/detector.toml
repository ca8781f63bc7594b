# cell tables of the detector, as design/sizes.toml held them when the current tests were written. With
# tests/cases/sizes/base.toml they make the sizes of a whole detector

[bias_mirror.res.rn]
w = 0.5
l = 68
b = 0

[bias_mirror.mos.mnr]
w = 1
l = 2
ng = 1
m = 5

[bias_mirror.mos.mnc]
w = 1
l = 2
ng = 1
m = 5

[bias_mirror.mos.mna]
w = 1
l = 2
ng = 1
m = 5

[bias_mirror.mos.mnac]
w = 1
l = 2
ng = 1
m = 5

[bias_mirror.mos.mnb]
w = 1
l = 2
ng = 1
m = 5

[bias_mirror.mos.mnbc]
w = 1
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpr]
w = 2
l = 2
ng = 1
m = 5

[bias_mirror.mos.mprc]
w = 2
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpcb]
w = 2
ng = 1
m = 1

[bias_mirror.mos.mpk1]
w = 2
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpk1c]
w = 2
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpch]
w = 2
l = 2
ng = 1
m = 3

[bias_mirror.mos.mpchc]
w = 2
l = 2
ng = 1
m = 3

[bias_mirror.mos.mpk2]
w = 2
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpk2c]
w = 2
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpvr]
w = 2
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpvrc]
w = 2
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpsf]
w = 2
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpsfc]
w = 2
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpdn]
w = 0.6
l = 0.45
ng = 1
m = 1

[bias_mirror.mos.mpdp]
w = 1.2
l = 0.45
ng = 1
m = 1

[bias_mirror.mos.mkn]
w = 0.6
l = 0.45
ng = 1
m = 1

[bias_mirror.mos.mkp]
w = 1.2
l = 0.45
ng = 1
m = 1

[reference.design]
decoupling_pf = 2

[reference.res.rr]
w = 1
l = 268
b = 0

[reference.mos.msf]
w = 20
l = 2
ng = 2
m = 1

[differentiator.design]
tau_ns = 16
capacitance_pf = 1

[differentiator.res.rh]
w = 3
b = 0

[differentiator.res.rl]
w = 3
b = 0

[differentiator.mos.mcn]
w = 1
l = 0.45
ng = 1
m = 1

[differentiator.mos.mcp]
w = 2
l = 0.45
ng = 1
m = 1

[input_selector.mos.mln]
w = 0.6
l = 0.45
ng = 1
m = 1

[input_selector.mos.mlp]
w = 1.2
l = 0.45
ng = 1
m = 1

[input_selector.mos.mtn]
w = 2
l = 0.45
ng = 1
m = 1

[input_selector.mos.mtp]
w = 4
l = 0.45
ng = 1
m = 1

[charge.design]
capacitance_pf = 1

[charge.mos.ms]
w = 1
l = 0.5
ng = 1
m = 1

[charge.mos.md]
w = 1
l = 1
ng = 1
m = 1

[charge.mos.mln]
w = 0.6
l = 0.6
ng = 1
m = 1

[charge.mos.mlp]
w = 1.2
l = 0.5
ng = 1
m = 1

[charge.mos.mtn]
w = 0.6
l = 0.6
ng = 1
m = 1

[charge.mos.mtp]
w = 1.2
l = 0.5
ng = 1
m = 1

[charge.mos.mk]
w = 0.6
l = 0.6
ng = 1
m = 1

[k2.design]
stage1_pf = 0.35
stage2_pf = 0.1
stage3_pf = 0.1

[k2.mos.mbn]
w = 1
l = 4
ng = 1
m = 5

[k2.mos.mbr]
w = 1
l = 4
ng = 1
m = 2

[k2.mos.mbp]
w = 4
l = 2
ng = 1
m = 2

[k2.mos.mpdn]
w = 0.6
l = 0.6
ng = 1
m = 1

[k2.mos.mpdp]
w = 1.2
l = 0.5
ng = 1
m = 1

[k2.mos.mln]
w = 0.6
l = 0.6
ng = 1
m = 1

[k2.mos.mlp]
w = 1.2
l = 0.5
ng = 1
m = 1

[k2.mos.mtr]
w = 4
l = 2
ng = 1
m = 1

[k2.mos.mlr]
w = 0.3
l = 10
ng = 1
m = 1

[k2.mos.mcv]
w = 5
l = 5
ng = 1
m = 1

[k2.mos.ms]
w = 0.3
l = 0.6
ng = 1
m = 1

[k2.mos.mt1]
w = 4
l = 2
ng = 1
m = 2

[k2.mos.mp1]
w = 12
l = 1
ng = 1
m = 1

[k2.mos.ml1]
w = 0.3
l = 16
ng = 1
m = 1

[k2.mos.mt2]
w = 4
l = 2
ng = 1
m = 2

[k2.mos.mp2]
w = 6
l = 0.5
ng = 1
m = 1

[k2.mos.ml2]
w = 0.3
l = 16
ng = 1
m = 1

[k2.mos.mt3]
w = 4
l = 2
ng = 1
m = 2

[k2.mos.mp3]
w = 6
l = 0.5
ng = 1
m = 1

[k2.mos.ml3]
w = 0.3
l = 16
ng = 1
m = 1

[k2.mos.mc]
w = 0.3
l = 0.6
ng = 1
m = 1

[k2.mos.mt4]
w = 4
l = 2
ng = 1
m = 2

[k2.mos.me4]
w = 2
l = 0.5
ng = 1
m = 1

[k2.mos.mp4]
w = 2
l = 0.5
ng = 1
m = 1

[k2.mos.mw4]
w = 0.3
l = 0.6
ng = 1
m = 1

[k2.mos.ml4]
w = 0.3
l = 16
ng = 1
m = 1

[k2.mos.mxn]
w = 2
l = 1
ng = 1
m = 1

[k2.mos.mxp]
w = 2
l = 1
ng = 1
m = 1

[k2.mos.men]
w = 1
l = 0.6
ng = 1
m = 1

[k2.mos.mep]
w = 2
l = 0.5
ng = 1
m = 1

[delay_latch.mos.mn]
w = 1
l = 0.6
ng = 1
m = 1

[delay_latch.mos.mp]
w = 2
l = 0.5
ng = 1
m = 1

[delay_latch.mos.mns]
w = 2
l = 0.6
ng = 1
m = 1

[delay_latch.mos.mps]
w = 4
l = 0.5
ng = 1
m = 1

[delay_latch.mos.mtn]
w = 1
l = 0.6
ng = 1
m = 1

[delay_latch.mos.mtp]
w = 2
l = 0.5
ng = 1
m = 1

[detector.mos.mn]
w = 1
l = 0.6
ng = 1
m = 1

[detector.mos.mp]
w = 2
l = 0.5
ng = 1
m = 1
