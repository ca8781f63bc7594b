# K1 sizes frozen for the netlist-writer tests, in um; currents in uA

[bias]
ibias = 10.0

[mos.mbc]
w = 2
l = 1
ng = 1
m = 1

[mos.mbb]
w = 2
l = 2
ng = 1
m = 1

[mos.mcd]
w = 10
l = 5
ng = 2
m = 2

[mos.mnp1]
w = 2
l = 2
ng = 1
m = 1

[mos.mnp2]
w = 2
l = 1
ng = 1
m = 1

[mos.mpc]
w = 4
l = 1
ng = 1
m = 1

[mos.mpb]
w = 4
l = 2
ng = 1
m = 1

[mos.m1]
w = 10
l = 4
ng = 1
m = 2

[mos.m2]
w = 10
l = 4
ng = 1
m = 2

[mos.md]
w = 10
l = 4
ng = 1
m = 2

[mos.m3]
w = 4
l = 1
ng = 1
m = 1

[mos.m4]
w = 4
l = 2
ng = 2
m = 1

[mos.mos]
w = 0.56
l = 2
ng = 1
m = 1

[mos.ms1]
w = 1
l = 0.45
ng = 1
m = 1

[mos.ms2]
w = 1
l = 0.45
ng = 1
m = 1

[mos.mfn]
w = 0.6
l = 0.45
ng = 1
m = 1

[mos.mfp]
w = 1.2
l = 0.45
ng = 1
m = 1

[mos.m5]
w = 12
l = 2
ng = 2
m = 1

[mos.m6]
w = 12
l = 2
ng = 2
m = 1

[mos.m7]
w = 2
l = 1
ng = 1
m = 1

[mos.m8]
w = 2
l = 2
ng = 1
m = 1

[mos.m9]
w = 8
l = 4
ng = 1
m = 1

[mos.m10]
w = 8
l = 4
ng = 1
m = 1

[mos.m11]
w = 4
l = 1
ng = 1
m = 1

[mos.m12]
w = 4
l = 1
ng = 1
m = 1

[mos.m13]
w = 5
l = 5
ng = 1
m = 1

[mos.m14]
w = 5
l = 5
ng = 1
m = 1

[mos.m15]
w = 2
l = 1
ng = 1
m = 1

[mos.m16]
w = 2
l = 1
ng = 1
m = 1

[mos.mo1n]
w = 1
l = 0.45
ng = 1
m = 1

[mos.mo1p]
w = 2
l = 0.45
ng = 1
m = 1

[mos.mo2n]
w = 2
l = 0.45
ng = 1
m = 1

[mos.mo2p]
w = 4
l = 0.45
ng = 1
m = 1

[mos.mpdn]
w = 0.6
l = 0.45
ng = 1
m = 1

[mos.mpdp]
w = 1.2
l = 0.45
ng = 1
m = 1

[mos.mk1]
w = 0.6
l = 0.45
ng = 1
m = 1

[mos.mk2]
w = 0.6
l = 0.45
ng = 1
m = 1

[mos.mk3]
w = 0.6
l = 0.45
ng = 1
m = 1

[mos.mk4]
w = 0.6
l = 0.45
ng = 1
m = 1

[mos.mk5]
w = 0.6
l = 0.45
ng = 1
m = 1

[res.rc]
w = 0.5
l = 24
b = 1

[res.rp]
w = 0.5
l = 24
b = 1

[res.r1]
w = 0.5
l = 58
b = 1

[res.r2]
w = 0.5
l = 58
b = 1

[tap.ring]
w = 97.02
l = 0.99

[tap.lower]
w = 47.41
l = 0.78

[tap.middle]
w = 0.78
l = 5

[tap.upper]
w = 29.7
l = 0.78

[tap.left]
w = 0.78
l = 5

[tap.well]
w = 33.66
l = 1
