* behavioural stand-in for k1 in the front-end benches: a comparator with a threshold, a pure output delay and a mute window
.subckt k1 inp inn flip out ibias pd vdd vss
.param threshold=50m delay=1n sharpness=10m mute_from=1 mute_to=1 stop_at=1
* out is held low from mute_from to mute_to, so that a pulse can be left out, and the transient
* stops at stop_at, where Bstop takes the root of a negative number
Bcore core 0 V = v(vdd) * (0.5 + 0.5 * tanh((v(inp) - v(inn) - {threshold}) / {sharpness})) * (time < {mute_from} || time > {mute_to})
* a matched lossless line delays core without changing its shape. rel and abs above their default
* of 1 set fewer breakpoints: with the defaults about one pulse run in ten stopped on a timestep too small
Tdelay core 0 late 0 z0=1k td={delay} rel=10 abs=10
Rmatch late 0 1k
Bout out 0 V = v(late)
Rbias ibias vss 100k
Bstop stop 0 V = sqrt({stop_at} - time)
Rstop stop 0 1k
.ends
