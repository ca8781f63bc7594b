K1 offset and threshold, dc trip points in both polarities and both threshold states
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../netlist/k1.spice

.param vdd=3.3 voff=1.6

Vdd vdd 0 {vdd}
Vss vss 0 0
Vinp inp 0 {voff}
Vinn inn 0 {voff}
Vflip flip 0 0
Vpd pd 0 0
Ibias vdd ibias 10u
Xdut inp inn flip out ibias pd vdd vss k1

.control
op
let supply_ua = -i(vdd) * 1e6
print supply_ua
let supply = v(vdd)
let common = v(inn)
let half = supply / 2
let lo = common - 0.4
let hi = common + 0.4
set supply = $&supply
set common = $&common
set half = $&half
set lo = $&lo
set hi = $&hi

* flip low, signal on inp
alter vinn dc = $common
dc vinp $lo $hi 2m
meas dc coarse_a find v(inp) when v(out)=$half cross=1
let window_lo = coarse_a - 1.5m
let window_hi = coarse_a + 1.5m
set window_lo = $&window_lo
set window_hi = $&window_hi
dc vinp $window_lo $window_hi 20u
meas dc trip_a find v(inp) when v(out)=$half cross=1
let vd_a = trip_a - $common
set vd_a = $&vd_a

* flip low, signal on inn
alter vinp dc = $common
dc vinn $lo $hi 2m
meas dc coarse_b find v(inn) when v(out)=$half cross=1
let window_lo = coarse_b - 1.5m
let window_hi = coarse_b + 1.5m
set window_lo = $&window_lo
set window_hi = $&window_hi
dc vinn $window_lo $window_hi 20u
meas dc trip_b find v(inn) when v(out)=$half cross=1
let vd_b = $common - trip_b
set vd_b = $&vd_b

* flip high, signal on inp
alter vflip dc = $supply
alter vinn dc = $common
dc vinp $lo $hi 2m
meas dc coarse_c find v(inp) when v(out)=$half cross=1
let window_lo = coarse_c - 1.5m
let window_hi = coarse_c + 1.5m
set window_lo = $&window_lo
set window_hi = $&window_hi
dc vinp $window_lo $window_hi 20u
meas dc trip_c find v(inp) when v(out)=$half cross=1
let vd_c = trip_c - $common
set vd_c = $&vd_c

* flip high, signal on inn
alter vinp dc = $common
dc vinn $lo $hi 2m
meas dc coarse_d find v(inn) when v(out)=$half cross=1
let window_lo = coarse_d - 1.5m
let window_hi = coarse_d + 1.5m
set window_lo = $&window_lo
set window_hi = $&window_hi
dc vinn $window_lo $window_hi 20u
meas dc trip_d find v(inn) when v(out)=$half cross=1
let vd_d = $common - trip_d
set vd_d = $&vd_d

let vos_mv = 1000 * ($vd_a + $vd_b + $vd_c + $vd_d) / 4
let threshold_mv = 1000 * ($vd_a + $vd_b - $vd_c - $vd_d) / 4
let polarity_mv = 1000 * ($vd_a - $vd_b + $vd_c - $vd_d) / 4
print vos_mv threshold_mv polarity_mv
.endc
.end
