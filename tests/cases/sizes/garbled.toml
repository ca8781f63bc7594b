[bias]
ibias = 10.0

[mos.m1
w = 10
l = = 4
