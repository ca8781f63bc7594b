K1 delay for 20 mV of overdrive around the trip point and for input ramps of several slopes, flip low, signal on inp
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
set num_threads=1
save v(out) v(inp) v(vdd) v(inn)
op
let supply = v(vdd)
let common = v(inn)
let half = supply / 2
let lo = common - 0.4
let hi = common + 0.4
set half = $&half
set common = $&common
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
let trip = -1
meas dc trip find v(inp) when v(out)=$half cross=1
set trip = $&trip

* the steps at the default reltol and the ramps at reltol 1e-4 agree within 0.007 ns with a run of
* the extracted K1 at reltol 1e-6 and 0.01 ns steps, at tt and ss_hot. ramps at the default
* reltol and 0.2 ns steps were up to 0.021 ns off
if $trip gt 0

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
  let reached = time[length(time) - 1]
  let rise_at = -1
  let fall_at = -1
  meas tran rise_at when v(out)=$half rise=1
  meas tran fall_at when v(out)=$half fall=1
  if reached lt 400n * (1 - 1e-9)
    echo delay: the transient of the steps stopped at $&reached s
  else
    if (rise_at gt 20.05n) and (fall_at gt 220.15n)
      let rise_ns = (rise_at - 20.05n) * 1e9
      let fall_ns = (fall_at - 220.15n) * 1e9
      print rise_ns fall_ns
    else
      echo delay: the output did not follow the steps
    end
  end

  * ramps in mV/ns from voff up to voff + 0.8 V, and from voff + 0.3 V down to voff. a delay runs
  * from the ramp's crossing of the dc trip point to the output's crossing of half supply, and a
  * ramp whose transient stops early or whose output stays put for 60 ns leaves its figure out
  option reltol=1e-4
  foreach falling 0 1
    if $falling = 0
      set direction = rise
      set slopes = ( 4 8 16 32 64 128 )
    else
      set direction = fall
      set slopes = ( 2 4 8 )
    end
    foreach slope $slopes
      let rate = $slope * 1e6
      let wave = vector(6)
      let wave[0] = 0
      let wave[2] = 20n
      if $falling = 0
        let wave[1] = $common
        let wave[3] = $common
        let wave[4] = 20n + 0.8 / rate
        let wave[5] = $common + 0.8
        let crossing = 20n + ($trip - $common) / rate
      else
        let wave[1] = $common + 0.3
        let wave[3] = $common + 0.3
        let wave[4] = 20n + 0.3 / rate
        let wave[5] = $common
        let crossing = 20n + ($common + 0.3 - $trip) / rate
      end
      let stop = crossing + 60n
      set crossing = $&crossing
      set stop = $&stop
      alter @vinp[pwl] = wave
      tran 0.1n $stop 0 0.1n

      let reached = time[length(time) - 1]
      let crossed = -1
      if $falling = 0
        meas tran crossed when v(out)=$half rise=1
      else
        meas tran crossed when v(out)=$half fall=1
      end
      if reached lt $stop * (1 - 1e-9)
        echo delay: the transient of the $slope mV/ns $direction ramp stopped at $&reached s
      else
        if crossed gt $crossing
          let value = (crossed - $crossing) * 1e9
          echo ramp_{$direction}_{$slope}_ns = $&value
        else
          echo delay: the output did not cross half supply after the $slope mV/ns $direction ramp
        end
      end
    end
  end
end
.endc
.end
