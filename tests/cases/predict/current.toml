# mirror tables for the hand calculation of the detector current, with ratios other than those of
# the design. iref 10 uA is copied by mna / mnr = 0.8 into the pmos reference and by mnb / mnr = 0.6
# into the cascode bias

[bias_mirror.mos.mnr]
w = 1
l = 2
ng = 1
m = 5

[bias_mirror.mos.mna]
w = 1
l = 2
ng = 1
m = 4

[bias_mirror.mos.mnb]
w = 1
l = 2
ng = 1
m = 3

[bias_mirror.mos.mpr]
w = 2
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpk1]
w = 2
l = 2
ng = 1
m = 5

[bias_mirror.mos.mpch]
w = 2
l = 2
ng = 1
m = 3

[bias_mirror.mos.mpvr]
w = 2
l = 1
ng = 1
m = 5

[bias_mirror.mos.mpsf]
w = 2
l = 2
ng = 1
m = 4

[bias_mirror.mos.mpk2]
w = 2
l = 2
ng = 1
m = 10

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

[k2.mos.mt1]
w = 4
l = 2
ng = 1
m = 2

[k2.mos.mt2]
w = 4
l = 2
ng = 1
m = 1

[k2.mos.mt3]
w = 8
l = 2
ng = 1
m = 2

[k2.mos.mt4]
w = 4
l = 4
ng = 1
m = 2

[k2.mos.mtr]
w = 4
l = 2
ng = 1
m = 1
