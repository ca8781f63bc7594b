# front-end tables of the slope predictions, as design/sizes.toml held them when the tests were written

[bias_mirror.mos.mnr]
w = 1
l = 2
ng = 1
m = 5

[bias_mirror.mos.mna]
w = 1
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpr]
w = 2
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpch]
w = 2
l = 2
ng = 1
m = 3

[bias_mirror.mos.mpsf]
w = 2
l = 2
ng = 1
m = 5

[reference.design]
decoupling_pf = 2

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

[charge.design]
capacitance_pf = 1
