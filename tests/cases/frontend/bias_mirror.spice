* behavioural stand-in for bias_mirror: ideal mirrored outputs with a linear compliance knee
.subckt bias_mirror iref ib_a ib_b ich_a ich_b ik2 ivr isf pd vdd vss
.param ib_a=10u ib_b=10u ich_a=6u ich_b=6u ik2=10u ivr=10u isf=10u
.param own=20u leak=5p knee=0.4 supply_slope=0 rref=50k
* outputs scale with the current into iref, 10 uA giving each its nominal value
Rref iref vss {rref}
Bon on 0 V = (v(pd) < v(vdd) / 2) * v(iref) / ({rref} * 10u) * (1 + {supply_slope} * (v(vdd) - 3.3))
Bib_a vdd ib_a I = {ib_a} * v(on) * max(min((v(vdd) - v(ib_a)) / {knee}, 1), 0)
Bib_b vdd ib_b I = {ib_b} * v(on) * max(min((v(vdd) - v(ib_b)) / {knee}, 1), 0)
Bich_a vdd ich_a I = {ich_a} * v(on) * max(min((v(vdd) - v(ich_a)) / {knee}, 1), 0)
Bich_b vdd ich_b I = {ich_b} * v(on) * max(min((v(vdd) - v(ich_b)) / {knee}, 1), 0)
Bik2 vdd ik2 I = {ik2} * v(on) * max(min((v(vdd) - v(ik2)) / {knee}, 1), 0)
Bivr vdd ivr I = {ivr} * v(on) * max(min((v(vdd) - v(ivr)) / {knee}, 1), 0)
Bisf vdd isf I = {isf} * v(on) * max(min((v(vdd) - v(isf)) / {knee}, 1), 0)
Bown vdd vss I = {own} * (v(pd) < v(vdd) / 2)
Ileak vdd vss {leak}
.ends
