K1 offset and threshold, dc trip points in both polarities and both threshold states
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../netlist/k1.spice

.param vdd=3.3 voff=1.6 ibias=10u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Ibias vdd ibias {ibias}
Xdut inp inn flip out ibias pd vdd vss k1

* each dc sweep of s visits up to four windows in turn, so that every point but the first starts
* from the solution of the point before it. segment 0 drives inn and segment 1 drives inp with flip low, segment 2 drives inp
* and segment 3 drives inn with flip high. a segment steps its input over evenly spaced points from
* the window centre minus the half width to the centre plus the half width. s below the first
* segment repeats that segment's first point.
Vsweep s 0 0
Vstart start 0 0
Vwidth width 0 0.4
Vpoints points 0 81
Vcentre0 centre0 0 {voff}
Vcentre1 centre1 0 {voff}
Vcentre2 centre2 0 {voff}
Vcentre3 centre3 0 {voff}
Bsegment segment 0 V = max(floor(v(s)), v(start))
Bindex index 0 V = max(floor((v(s) - v(segment)) * v(points)), 0)
Bcentre centre 0 V = v(segment) < 0.5 ? v(centre0) : v(segment) < 1.5 ? v(centre1) : v(segment) < 2.5 ? v(centre2) : v(centre3)
Bdrive drive 0 V = v(centre) - v(width) + 2 * v(width) * v(index) / (v(points) - 1)
Binp inp 0 V = v(segment) > 0.5 && v(segment) < 2.5 ? v(drive) : {voff}
Binn inn 0 V = v(segment) < 0.5 || v(segment) > 2.5 ? v(drive) : {voff}
Bflip flip 0 V = v(segment) > 1.5 ? v(vdd) : 0

.control
* every restart of this circuit fails its first plain newton attempt, so go straight to gmin stepping
option noopiter

* the coarse sweep over the full range looks for the inp trip points alone, in 10 mV steps. the
* inn trip point of each flip state lies close to the mirror of the inp one, so the second sweep
* has all four windows, 15 mV wide each side in 0.5 mV steps. the last has a 20 uV step.
* every sweep starts with its first point twice, because meas finds no edge between the first
* two points of a sweep
set complete = 1
foreach level 1 2 3
  if $level = 1
    set width = 0.4
    set count = 81
    set from = 1
    set to = 3
  end
  if $level = 2
    set width = 15m
    set count = 61
    set from = 0
    set to = 4
  end
  if $level = 3
    set width = 0.64m
    set count = 65
    set from = 0
    set to = 4
  end
  let first = $from - 0.5 / $count
  let last = $to - 0.25 / $count
  let step = 1 / $count
  let expected = ($to - $from) * $count + 1
  set first = $&first
  set last = $&last
  set step = $&step
  set expected = $&expected
  alter vstart dc = $from
  alter vwidth dc = $width
  alter vpoints dc = $count
  dc vsweep $first $last $step

  * a sweep that stopped early leaves no figure
  let reached = length(v(s))
  if reached lt $expected
    echo offset: the sweep of level $level stopped after $&reached of $expected points
    set complete = 0
    break
  end

  * out is low at the start of every inp window and high at the start of every inn window, so
  * the edges come in a fixed order: fall in segment 0, rise in 1, fall between 1 and 2, rise
  * in 2 and fall in 3. an edge found in another segment, or none, means that a window missed
  * its trip
  let inside = 0
  if $level = 1
    let middle = ($count + 1) / 2
    let supply = v(vdd)[middle]
    let common = v(inn)[middle]
    let half = supply / 2
    let supply_ua = -i(vdd)[middle] * 1e6
    set common = $&common
    set half = $&half
    set supply_ua = $&supply_ua
    meas dc edge_a when v(out)=$half rise=1
    meas dc edge_c when v(out)=$half rise=2
    let inside = (floor(edge_a) eq 1) * (floor(edge_c) eq 2)
  else
    meas dc edge_b when v(out)=$half fall=1
    meas dc edge_a when v(out)=$half rise=1
    meas dc edge_c when v(out)=$half rise=2
    meas dc edge_d when v(out)=$half fall=3
    let inside = (floor(edge_b) eq 0) * (floor(edge_a) eq 1) * (floor(edge_c) eq 2) * (floor(edge_d) eq 3)
  end
  if inside eq 0
    echo offset: a trip point of level $level lies outside its window
    set complete = 0
    break
  end

  meas dc trip_a find v(inp) at=$&edge_a
  meas dc trip_c find v(inp) at=$&edge_c
  if $level = 1
    let trip_b = 2 * $common - trip_a
    let trip_d = 2 * $common - trip_c
  else
    meas dc trip_b find v(inn) at=$&edge_b
    meas dc trip_d find v(inn) at=$&edge_d
  end
  alter vcentre0 dc = $&trip_b
  alter vcentre1 dc = $&trip_a
  alter vcentre2 dc = $&trip_c
  alter vcentre3 dc = $&trip_d
end

if $complete = 1
  let supply_ua = $supply_ua
  let vd_a = trip_a - $common
  let vd_b = $common - trip_b
  let vd_c = trip_c - $common
  let vd_d = $common - trip_d
  let vos_mv = 1000 * (vd_a + vd_b + vd_c + vd_d) / 4
  let threshold_mv = 1000 * (vd_a + vd_b - vd_c - vd_d) / 4
  let polarity_mv = 1000 * (vd_a - vd_b + vd_c - vd_d) / 4
  print supply_ua vos_mv threshold_mv polarity_mv
end
.endc
.end
