K1 delay for 20 mV of overdrive around the trip point, flip low, signal on inp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../netlist/k1.spice

.param vdd=3.3 voff=1.6

Vdd vdd 0 {vdd}
Vss vss 0 0
Vinp inp 0 PULSE({voff} {voff} 20n 0.1n 0.1n 200n 400n)
Vinn inn 0 {voff}
Vflip flip 0 0
Vpd pd 0 0
Ibias vdd ibias 10u
Cload out 0 50f
Xdut inp inn flip out ibias pd vdd vss k1

.control
op
let supply = v(vdd)
let common = v(inn)
let half = supply / 2
let lo = common - 0.4
let hi = common + 0.4
set half = $&half
set lo = $&lo
set hi = $&hi

* trip point
dc vinp $lo $hi 2m
meas dc coarse find v(inp) when v(out)=$half cross=1
let window_lo = coarse - 1.5m
let window_hi = coarse + 1.5m
set window_lo = $&window_lo
set window_hi = $&window_hi
dc vinp $window_lo $window_hi 20u
meas dc trip find v(inp) when v(out)=$half cross=1

* steps of 20 mV overdrive either side
let step_lo = trip - 20m
let step_hi = trip + 20m
let wave = vector(7)
let wave[0] = step_lo
let wave[1] = step_hi
let wave[2] = 20n
let wave[3] = 0.1n
let wave[4] = 0.1n
let wave[5] = 200n
let wave[6] = 400n
alter @vinp[pulse] = wave
tran 0.1n 400n 0 0.1n
meas tran rise_at when v(out)=$half rise=1
meas tran fall_at when v(out)=$half fall=1
let rise_ns = (rise_at - 20.05n) * 1e9
let fall_ns = (fall_at - 220.15n) * 1e9
print rise_ns fall_ns
.endc
.end
