* behavioural stand-in for detector in the supply bench: known currents from vdd and into iref
.subckt detector canh canl iref pd dir swap az cmp latch clear arm hsr htd seen vdd vss
.param active=150u compare=0 down=0.5u stop_at=1
* vdd delivers active, and compare more while cmp is high, with pd low, and down with pd asserted.
* the current follows cmp and pd linearly, so that a step never falls between two time points
Bsupply vdd vss I = ({active} + {compare} * v(cmp) / v(vdd)) * (1 - v(pd) / v(vdd)) + {down} * v(pd) / v(vdd)
Riref iref vss 10k
* the transient stops at stop_at, where Bstop takes the root of a negative number
Bstop stop vss V = sqrt({stop_at} - time)
Rstop stop vss 1k
.ends
