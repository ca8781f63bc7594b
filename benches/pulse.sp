Front end pulses: differentiator heights and K1 pulse widths for 10 to 100 ns edges through both paths
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/k1.spice
.include ../netlist/bias_mirror.spice
.include ../netlist/reference.spice
.include ../netlist/differentiator.spice
.include ../netlist/input_selector.spice

.param vdd=3.3

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref 0 iref 10u

* charge circuit and K2 are stood in for by sources at their input voltages
Vich_a ich_a 0 1.5
Vich_b ich_b 0 1.5
Vik2 ik2 0 1.3

Xbias iref ib_a ib_b ich_a ich_b ik2 ivr voff pd vdd vss bias_mirror
Xreference ivr voff vss reference
Xdifferentiator canh canl chf clf voff vdd vss differentiator
Xselect_a chf clf voff dir swap inp_a inn_a vdd vss input_selector
Xselect_b clf chf voff dirb swap inp_b inn_b vdd vss input_selector
Xk1_a inp_a inn_a vss out_a ib_a pd vdd vss k1
Xk1_b inp_b inn_b vss out_b ib_b pd vdd vss k1
Cout_a out_a 0 50f
Cout_b out_b 0 50f

* four slots of 400 ns for each edge of 10, 25, 50 and 100 ns: dir and swap are set at the start of
* a slot and the edge begins 100 ns later. slot 0 is dominant with swap low, slot 1 recessive,
* slot 2 dominant with swap high and slot 3 recessive. path a measures canh with swap low
*
* slots 16 to 23 repeat a dominant and a recessive slot with edges 1 ns slower (11, 26, 51 and
* 101 ns) for the width slopes. each pair gives one slope for every path and polarity, so it costs
* half of a full repeat, but the slope of a path comes from one line only: canh in path a and canl
* in path b at 11 and 51 ns, the other way round at 26 and 101 ns
Vcanh canh 0 PWL(0n 1.5 100n 1.5 110n 2.5 500n 2.5 510n 1.5 900n 1.5 910n 2.5 1300n 2.5 1310n 1.5
+ 1700n 1.5 1725n 2.5 2100n 2.5 2125n 1.5 2500n 1.5 2525n 2.5 2900n 2.5 2925n 1.5
+ 3300n 1.5 3350n 2.5 3700n 2.5 3750n 1.5 4100n 1.5 4150n 2.5 4500n 2.5 4550n 1.5
+ 4900n 1.5 5000n 2.5 5300n 2.5 5400n 1.5 5700n 1.5 5800n 2.5 6100n 2.5 6200n 1.5
+ 6500n 1.5 6511n 2.5 6900n 2.5 6911n 1.5 7300n 1.5 7326n 2.5 7700n 2.5 7726n 1.5
+ 8100n 1.5 8151n 2.5 8500n 2.5 8551n 1.5 8900n 1.5 9001n 2.5 9300n 2.5 9401n 1.5)
Vcanl canl 0 PWL(0n 1.5 100n 1.5 110n 0.5 500n 0.5 510n 1.5 900n 1.5 910n 0.5 1300n 0.5 1310n 1.5
+ 1700n 1.5 1725n 0.5 2100n 0.5 2125n 1.5 2500n 1.5 2525n 0.5 2900n 0.5 2925n 1.5
+ 3300n 1.5 3350n 0.5 3700n 0.5 3750n 1.5 4100n 1.5 4150n 0.5 4500n 0.5 4550n 1.5
+ 4900n 1.5 5000n 0.5 5300n 0.5 5400n 1.5 5700n 1.5 5800n 0.5 6100n 0.5 6200n 1.5
+ 6500n 1.5 6511n 0.5 6900n 0.5 6911n 1.5 7300n 1.5 7326n 0.5 7700n 0.5 7726n 1.5
+ 8100n 1.5 8151n 0.5 8500n 0.5 8551n 1.5 8900n 1.5 9001n 0.5 9300n 0.5 9401n 1.5)
Vdir dir 0 PULSE({vdd} 0 400n 1n 1n 399n 800n)
Vdirb dirb 0 PULSE(0 {vdd} 400n 1n 1n 399n 800n)
Vswap swap 0 PULSE(0 {vdd} 800n 1n 1n 799n 1600n)

.control
set num_threads=1
* timing figures within 0.011 ns of a run of reltol 1e-5 and 0.1 ns steps at tt and ff_hot
option reltol=5e-5
save v(out_a) v(out_b) v(chf) v(clf) v(voff) v(vdd)
tran 0.5n 9.6u 0 1n

let slot = 400n
let lead = 100n
let edge_step = 1n
let edges = vector(4)
let edges[0] = 10n
let edges[1] = 25n
let edges[2] = 50n
let edges[3] = 100n
let half = v(vdd)[0] / 2
set half = $&half
let hch = v(chf) - v(voff)
let hcl = v(clf) - v(voff)
let complete = 1
let reached = time[length(time) - 1]
if reached lt 9.6u
  echo pulse: the transient stopped at $&reached s
  let complete = 0
end

* widths of both paths slot by slot, and the fall delays, rising edges and pulse heights of the
* base slots. a pulse must rise and fall inside its own slot
let width_a = vector(24)
let width_b = vector(24)
let delay_a = vector(16)
let delay_b = vector(16)
let lead_diff = vector(16)
let height_h = vector(16)
let height_l = vector(16)
let k = 0
while k < 24
  set index = $&k
  let start = k * slot
  let stop = start + slot
  if k < 16
    let group = floor(k / 4)
    set group = $&group
    let edge_end = start + lead + edges[$group]
  else
    let group = floor((k - 16) / 2)
    set group = $&group
    let edge_end = start + lead + edges[$group] + edge_step
  end
  set start = $&start
  set stop = $&stop
  * a measure that finds nothing keeps the value of the slot before, so each one starts below
  * its slot and a value left there means no edge
  let rise_a = -1
  let rise_b = -1
  let fall_a = -1
  let fall_b = -1
  meas tran rise_a when v(out_a)=$half rise=1 td=$start
  meas tran rise_b when v(out_b)=$half rise=1 td=$start
  meas tran fall_a when v(out_a)=$half fall=1 td=$&rise_a
  meas tran fall_b when v(out_b)=$half fall=1 td=$&rise_b
  if rise_a lt $start or fall_a le rise_a or fall_a gt stop
    echo pulse: path a has no pulse inside slot $index
    let complete = 0
  end
  if rise_b lt $start or fall_b le rise_b or fall_b gt stop
    echo pulse: path b has no pulse inside slot $index
    let complete = 0
  end
  let width_a[$index] = (fall_a - rise_a) * 1e9
  let width_b[$index] = (fall_b - rise_b) * 1e9

  if k < 16
    let delay_a[$index] = (fall_a - edge_end) * 1e9
    let delay_b[$index] = (fall_b - edge_end) * 1e9

    * the measures hold seven digits, so the times are subtracted here and never printed
    if k % 4 lt 2
      let lead_diff[$index] = (rise_a - rise_b) * 1e9
    else
      let lead_diff[$index] = (rise_b - rise_a) * 1e9
    end

    * canh rises in even slots and falls in odd ones, canl the other way round
    meas tran top_h max hch from=$start to=$stop
    meas tran top_l max hcl from=$start to=$stop
    meas tran bottom_h min hch from=$start to=$stop
    meas tran bottom_l min hcl from=$start to=$stop
    if k % 2 eq 0
      let height_h[$index] = top_h * 1e3
      let height_l[$index] = -bottom_l * 1e3
    else
      let height_h[$index] = -bottom_h * 1e3
      let height_l[$index] = top_l * 1e3
    end
  end
  let k = k + 1
end

* width slopes, four per edge: path a positive, path a negative, path b positive, path b negative.
* a slower slot is held against the base slot of its own kind, and path a has its positive pulse
* in slot kinds 0 and 3
let width_slope = vector(16)
let k = 16
while k < 24
  set index = $&k
  let kind = k % 4
  let group = floor((k - 16) / 2)
  let base = 4 * group + kind
  set base = $&base
  let slope_a = (width_a[$index] - width_a[$base]) / (edge_step * 1e9)
  let slope_b = (width_b[$index] - width_b[$base]) / (edge_step * 1e9)
  if (kind eq 0) or (kind eq 3)
    let entry_a = 4 * group
    let entry_b = 4 * group + 3
  else
    let entry_a = 4 * group + 1
    let entry_b = 4 * group + 2
  end
  set entry_a = $&entry_a
  set entry_b = $&entry_b
  let width_slope[$entry_a] = slope_a
  let width_slope[$entry_b] = slope_b

  * a nan fails both comparisons
  if not ((slope_a gt 0) and (slope_a lt 1e300))
    echo pulse: the width of path a does not grow from slot $base to slot $index
    let complete = 0
  end
  if not ((slope_b gt 0) and (slope_b lt 1e300))
    echo pulse: the width of path b does not grow from slot $base to slot $index
    let complete = 0
  end
  let k = k + 1
end

if complete eq 1
  * slot s of a group: path a sees canh in slots 0 and 1, canl in 2 and 3, path b the opposite.
  * the difference canh - canl through one path pairs slot 0 with 2 (dominant) and 1 with 3.
  * its rise-time error takes the mean slope of the path's two polarities
  let group = 0
  let edge_sum = 0
  let edge_squares = 0
  foreach edge 10 25 50 100
    set group = $&group
    let base = 4 * group
    let edge_sum = edge_sum + edges[$group] * 1e9
    let edge_squares = edge_squares + (edges[$group] * 1e9)^2
    let slope_a = (width_slope[base] + width_slope[base + 1]) / 2
    let slope_b = (width_slope[base + 2] + width_slope[base + 3]) / 2
    let value = width_a[base]
    echo width_{$edge}_ns = $&value
    let value = width_a[base + 1]
    echo width_{$edge}_ns = $&value
    let value = width_a[base + 2]
    echo width_{$edge}_ns = $&value
    let value = width_a[base + 3]
    echo width_{$edge}_ns = $&value
    let value = width_b[base]
    echo width_{$edge}_ns = $&value
    let value = width_b[base + 1]
    echo width_{$edge}_ns = $&value
    let value = width_b[base + 2]
    echo width_{$edge}_ns = $&value
    let value = width_b[base + 3]
    echo width_{$edge}_ns = $&value
    let value = width_a[base] - width_a[base + 2]
    echo width_diff_{$edge}_ns = $&value
    let value = value / slope_a
    echo risetime_error_{$edge}_ns = $&value
    let value = width_a[base + 1] - width_a[base + 3]
    echo width_diff_{$edge}_ns = $&value
    let value = value / slope_a
    echo risetime_error_{$edge}_ns = $&value
    let value = width_b[base + 2] - width_b[base]
    echo width_diff_{$edge}_ns = $&value
    let value = value / slope_b
    echo risetime_error_{$edge}_ns = $&value
    let value = width_b[base + 3] - width_b[base + 1]
    echo width_diff_{$edge}_ns = $&value
    let value = value / slope_b
    echo risetime_error_{$edge}_ns = $&value
    let value = width_slope[base]
    echo width_slope_{$edge}_ns_per_ns = $&value
    let value = width_slope[base + 1]
    echo width_slope_{$edge}_ns_per_ns = $&value
    let value = width_slope[base + 2]
    echo width_slope_{$edge}_ns_per_ns = $&value
    let value = width_slope[base + 3]
    echo width_slope_{$edge}_ns_per_ns = $&value
    let value = lead_diff[base]
    echo lead_diff_{$edge}_ns = $&value
    let value = lead_diff[base + 1]
    echo lead_diff_{$edge}_ns = $&value
    let value = lead_diff[base + 2]
    echo lead_diff_{$edge}_ns = $&value
    let value = lead_diff[base + 3]
    echo lead_diff_{$edge}_ns = $&value
    let value = height_h[base]
    echo height_h_rise_{$edge}_mv = $&value
    let value = height_h[base + 1]
    echo height_h_fall_{$edge}_mv = $&value
    let value = height_l[base + 1]
    echo height_l_rise_{$edge}_mv = $&value
    let value = height_l[base]
    echo height_l_fall_{$edge}_mv = $&value
    let value = delay_a[base]
    let slot_index = 0
    while slot_index < 4
      set slot_index = $&slot_index
      if delay_a[base + slot_index] gt value
        let value = delay_a[base + slot_index]
      end
      if delay_b[base + slot_index] gt value
        let value = delay_b[base + slot_index]
      end
      let slot_index = slot_index + 1
    end
    echo delay_{$edge}_ns = $&value
    let group = group + 1
  end

  * least-squares slope of width against edge, for each of the eight line, path and dir cases
  let case = 0
  while case < 4
    set case = $&case
    let sum_a = 0
    let sum_b = 0
    let cross_a = 0
    let cross_b = 0
    let group = 0
    while group < 4
      set group = $&group
      let x = edges[$group] * 1e9
      let sum_a = sum_a + width_a[4 * group + case]
      let sum_b = sum_b + width_b[4 * group + case]
      let cross_a = cross_a + x * width_a[4 * group + case]
      let cross_b = cross_b + x * width_b[4 * group + case]
      let group = group + 1
    end
    let value = (4 * cross_a - edge_sum * sum_a) / (4 * edge_squares - edge_sum^2)
    echo slope_ns_per_ns = $&value
    let value = (4 * cross_b - edge_sum * sum_b) / (4 * edge_squares - edge_sum^2)
    echo slope_ns_per_ns = $&value
    let case = case + 1
  end

end
.endc
.end
