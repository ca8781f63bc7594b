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
Vcanh canh 0 PWL(0n 1.5 100n 1.5 110n 2.5 500n 2.5 510n 1.5 900n 1.5 910n 2.5 1300n 2.5 1310n 1.5
+ 1700n 1.5 1725n 2.5 2100n 2.5 2125n 1.5 2500n 1.5 2525n 2.5 2900n 2.5 2925n 1.5
+ 3300n 1.5 3350n 2.5 3700n 2.5 3750n 1.5 4100n 1.5 4150n 2.5 4500n 2.5 4550n 1.5
+ 4900n 1.5 5000n 2.5 5300n 2.5 5400n 1.5 5700n 1.5 5800n 2.5 6100n 2.5 6200n 1.5)
Vcanl canl 0 PWL(0n 1.5 100n 1.5 110n 0.5 500n 0.5 510n 1.5 900n 1.5 910n 0.5 1300n 0.5 1310n 1.5
+ 1700n 1.5 1725n 0.5 2100n 0.5 2125n 1.5 2500n 1.5 2525n 0.5 2900n 0.5 2925n 1.5
+ 3300n 1.5 3350n 0.5 3700n 0.5 3750n 1.5 4100n 1.5 4150n 0.5 4500n 0.5 4550n 1.5
+ 4900n 1.5 5000n 0.5 5300n 0.5 5400n 1.5 5700n 1.5 5800n 0.5 6100n 0.5 6200n 1.5)
Vdir dir 0 PULSE({vdd} 0 400n 1n 1n 399n 800n)
Vdirb dirb 0 PULSE(0 {vdd} 400n 1n 1n 399n 800n)
Vswap swap 0 PULSE(0 {vdd} 800n 1n 1n 799n 1600n)

.control
set num_threads=1
* a tighter tolerance in place of a small maximum step: with reltol 1e-4 and 1 ns steps the
* width differences agree within 0.01 ns with a run of 0.1 ns steps, at a seventh of its time
option reltol=1e-4
save v(out_a) v(out_b) v(chf) v(clf) v(voff) v(vdd)
tran 0.5n 6.4u 0 1n

let slot = 400n
let lead = 100n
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
if reached lt 6.4u
  echo pulse: the transient stopped at $&reached s
  let complete = 0
end

* widths and fall delays of both paths, and the pulse heights, slot by slot. a pulse must rise
* and fall inside its own slot
let width_a = vector(16)
let width_b = vector(16)
let delay_a = vector(16)
let delay_b = vector(16)
let height_h = vector(16)
let height_l = vector(16)
let k = 0
while k < 16
  set index = $&k
  let group = floor(k / 4)
  set group = $&group
  let start = k * slot
  let stop = start + slot
  let edge_end = start + lead + edges[$group]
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
  let delay_a[$index] = (fall_a - edge_end) * 1e9
  let delay_b[$index] = (fall_b - edge_end) * 1e9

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
  let k = k + 1
end

if complete eq 1
  * slot s of a group: path a sees canh in slots 0 and 1, canl in 2 and 3, path b the opposite.
  * the difference canh - canl through one path pairs slot 0 with 2 (dominant) and 1 with 3
  let group = 0
  let edge_sum = 0
  let edge_squares = 0
  foreach edge 10 25 50 100
    set group = $&group
    let base = 4 * group
    let edge_sum = edge_sum + edges[$group] * 1e9
    let edge_squares = edge_squares + (edges[$group] * 1e9)^2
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
    let value = width_a[base + 1] - width_a[base + 3]
    echo width_diff_{$edge}_ns = $&value
    let value = width_b[base + 2] - width_b[base]
    echo width_diff_{$edge}_ns = $&value
    let value = width_b[base + 3] - width_b[base + 1]
    echo width_diff_{$edge}_ns = $&value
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
