K1 alone behind ideal differentiators: positive pulse on inp against negative pulse on inn, filter node loaded by K1 and buffered
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../netlist/k1.spice

.param vdd=3.3 voff=1.6

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Voff voff 0 {voff}

* one line rises while the other falls, 1 V in 10, 25, 50 and 100 ns, one edge a 400 ns slot. the
* lines climb in steps instead of returning, because only the edge reaches the filter node
Vrise rise 0 PWL(0n 0 100n 0 110n 1 500n 1 525n 2 900n 2 950n 3 1300n 3 1400n 4 1600n 4)
Vfall fall 0 PWL(0n 4 100n 4 110n 3 500n 3 525n 2 900n 2 950n 1 1300n 1 1400n 0 1600n 0)

* 16 kOhm and 1 pF, the differentiator without its clamps, selectors or parasitics
Cpos rise pos 1p
Rpos pos voff 16k
Cneg fall neg 1p
Rneg neg voff 16k
Cpos_b rise pos_b 1p
Rpos_b pos_b voff 16k
Cneg_b fall neg_b 1p
Rneg_b neg_b voff 16k
Epos pos_buffered 0 pos_b 0 1
Eneg neg_buffered 0 neg_b 0 1

* each K1 has its own reference, as each path has
Ipl vdd ib_pl 10u
Inl vdd ib_nl 10u
Ipb vdd ib_pb 10u
Inb vdd ib_nb 10u
Xpos_loaded pos voff vss out_pl ib_pl pd vdd vss k1
Xneg_loaded voff neg vss out_nl ib_nl pd vdd vss k1
Xpos_buffered pos_buffered voff vss out_pb ib_pb pd vdd vss k1
Xneg_buffered voff neg_buffered vss out_nb ib_nb pd vdd vss k1
Cpl out_pl 0 50f
Cnl out_nl 0 50f
Cpb out_pb 0 50f
Cnb out_nb 0 50f

.control
set num_threads=1
option reltol=1e-4
save v(out_pl) v(out_nl) v(out_pb) v(out_nb) v(vdd) v(ib_pl) v(ib_nl) v(xpos_loaded.t1) v(xneg_loaded.t1)
tran 0.5n 1.6u 0 1n

let half = v(vdd)[0] / 2
set half = $&half
let reached = time[length(time) - 1]
let complete = 1
if reached lt 1.6u
  echo k1_polarity: the transient stopped at $&reached s
  let complete = 0
end

* rising and falling output crossings of each K1 in each slot, the slot start if none
let rises = vector(16)
let falls = vector(16)
let slot = 0
while slot < 4
  let start = slot * 400n
  let stop = start + 400n
  set start = $&start
  let output = 0
  foreach node out_pl out_nl out_pb out_nb
    let up = -1
    let down = -1
    meas tran up when v($node)=$half rise=1 td=$start
    meas tran down when v($node)=$half fall=1 td=$&up
    if up lt start or down le up or down gt stop
      echo k1_polarity: $node has no pulse inside slot $&slot
      let complete = 0
    end
    let rises[4 * slot + output] = up
    let falls[4 * slot + output] = down
    let output = output + 1
  end
  let slot = slot + 1
end

if complete eq 1
  let slot = 0
  foreach edge 10 25 50 100
    set slot = $&slot
    let base = 4 * slot
    let value = ((falls[base] - rises[base]) - (falls[base + 1] - rises[base + 1])) * 1e9
    echo width_diff_loaded_{$edge}_ns = $&value
    let value = ((falls[base + 2] - rises[base + 2]) - (falls[base + 3] - rises[base + 3])) * 1e9
    echo width_diff_buffered_{$edge}_ns = $&value
    let value = (rises[base] - rises[base + 1]) * 1e9
    echo lead_diff_loaded_{$edge}_ns = $&value
    let value = (rises[base + 2] - rises[base + 3]) * 1e9
    echo lead_diff_buffered_{$edge}_ns = $&value

    * excursions of ibias and of the tail from their value at the start of the slot
    let start = slot * 400n
    let stop = start + 400n
    set start = $&start
    set stop = $&stop
    meas tran rest_p find v(ib_pl) at=$start
    meas tran rest_n find v(ib_nl) at=$start
    meas tran peak_p max v(ib_pl) from=$start to=$stop
    meas tran peak_n max v(ib_nl) from=$start to=$stop
    meas tran tail_p find v(xpos_loaded.t1) at=$start
    meas tran tail_n find v(xneg_loaded.t1) at=$start
    meas tran high_p max v(xpos_loaded.t1) from=$start to=$stop
    meas tran low_n min v(xneg_loaded.t1) from=$start to=$stop
    let value = (peak_p - rest_p) * 1e3
    echo ibias_rise_positive_{$edge}_mv = $&value
    let value = (peak_n - rest_n) * 1e3
    echo ibias_rise_negative_{$edge}_mv = $&value
    let value = (high_p - tail_p) * 1e3
    echo tail_rise_positive_{$edge}_mv = $&value
    let value = (low_n - tail_n) * 1e3
    echo tail_fall_negative_{$edge}_mv = $&value
    let slot = slot + 1
  end
end
.endc
.end
