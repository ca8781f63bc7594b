* behavioural stand-in for k1 in the front-end benches: a comparator with a threshold, a pure output delay and a mute window
.subckt k1 inp inn flip out ibias pd vdd vss
.param threshold=50m delay=1n sharpness=10m mute_from=1 mute_to=1 stop_at=1
.param voff=1.6 inn_shift=0 inn_delay=0
* out is held low from mute_from to mute_to, so that a pulse can be left out, and the transient
* stops at stop_at, where Bstop takes the root of a negative number
Bmute mute 0 V = (time < {mute_from} || time > {mute_to})
* a pulse on inn, with inp at voff, trips inn_shift above the threshold and leaves inn_delay later.
* the common mode picks the path smoothly, so that the resting inputs at voff give no step
Bside side 0 V = 0.5 + 0.5 * tanh((v(inp) + v(inn) - 2 * {voff}) / 1m)
Bcore_inp core_inp 0 V = v(vdd) * (0.5 + 0.5 * tanh((v(inp) - v(inn) - {threshold}) / {sharpness})) * v(mute) * v(side)
Bcore_inn core_inn 0 V = v(vdd) * (0.5 + 0.5 * tanh((v(inp) - v(inn) - {threshold} - {inn_shift}) / {sharpness})) * v(mute) * (1 - v(side))
* a matched lossless line delays a core without changing its shape. rel and abs above their default
* of 1 set fewer breakpoints: with the defaults about one pulse run in ten stopped on a timestep too small
Tdelay_inp core_inp 0 late_inp 0 z0=1k td={delay} rel=10 abs=10
Rmatch_inp late_inp 0 1k
Tdelay_inn core_inn 0 late_inn 0 z0=1k td={delay + inn_delay} rel=10 abs=10
Rmatch_inn late_inn 0 1k
Bout out 0 V = v(late_inp) + v(late_inn)
Rbias ibias vss 100k
* a tail node for the benches that watch K1's tail
Rtail t1 vss 1k
Bstop stop 0 V = sqrt({stop_at} - time)
Rstop stop 0 1k
.ends
