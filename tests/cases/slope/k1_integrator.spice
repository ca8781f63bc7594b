* behavioural stand-in for k1 that trips once its overdrive has integrated to a fixed area (in V s),
* and then switches out after a fixed delay. a ramp of slope s then gives fixed + sqrt(2 area / s)
* in both directions, and a step of overdrive v gives fixed + area / v
.subckt k1 inp inn flip out ibias pd vdd vss
.param threshold=50m area=20p fixed=5n stop_at=1 hold_from=1
Bdrive drive 0 V = v(inp) - v(inn) - threshold
* x is the overdrive integrated over 1 ns, held between 0 and twice the area by turning the current
* off smoothly within 10 uV of either end. 1 GOhm keeps a dc path, so the dc trip point lies
* area / 1 ms above the threshold
Bintegral 0 x I = 1m * (max(v(drive), 0) * (0.5 - 0.5 * tanh((v(x) - 2 * area / 1n) / 10u))
+ + min(v(drive), 0) * (0.5 + 0.5 * tanh(v(x) / 10u)))
Cintegral x 0 1p
Rintegral x 0 1G
* out is held high from hold_from on. a dc sweep sets time to its swept value, which is never
* below 1 ms here
Bhold hold 0 V = time < 1m && time > {hold_from}
Bcore core 0 V = v(vdd) * max(0.5 + 0.5 * tanh((v(x) - area / 1n) / 1m), v(hold))
Tdelay core 0 late 0 z0=1k td={fixed} rel=10 abs=10
Rmatch late 0 1k
Bout out 0 V = v(late)
Rbias ibias vss 100k
* a transient stops at stop_at, where Bstop takes the root of a negative number
Bstop stop 0 V = sqrt({stop_at} - (time < 1m ? time : 0))
Rstop stop 0 1k
.ends
