Charge circuit: charge per ns of pulse width, steering edge error, top of the range, voltage left by clear with and without the dummies, and hold drift
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/charge.spice
.include ../netlist/bias_mirror.spice

.param vdd=3.3
.param w_short=30n w_long=90n w_top=165n w_hold_a=140n w_hold_b=130n
.csparam width_short={w_short} width_long={w_long}

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref 0 iref 10u

* the other bias outputs into the voltages of their loads
Vib_a ib_a 0 1.5
Vib_b ib_b 0 1.5
Vik2 ik2 0 1.5
Vivr ivr 0 0.9
Visf isf 0 1.9
* the bias mirror runs from the start, because its operating point with pd asserted converges only
* by ngspice's transient fallback
Vpd_bias pd_bias 0 0
Xbias iref ib_a ib_b ich_a ich_b ik2 ivr isf pd_bias vdd vss bias_mirror
Xdut ich_a ich_b out_a out_b dir swap clear cmp pd caph capl vdd vss charge

* K2 inputs, 250 fF each for its input capacitors and the gates behind them, and 1 GOhm for the
* operating point. cmp stays low, so the charge nodes see only the open cmp switches
Ccaph caph 0 250f
Ccapl capl 0 250f
Rcaph caph 0 1g
Rcapl capl 0 1g
Vcmp cmp 0 0

* slots of 400 ns, K1 pulses 100 ns into a slot, times at half swing with 1 ns edges
*   slot 0: pd until 200 ns, both pairs cleared
*   slots 1, 2: dir low, swap low, short and long pulse: path a into ch_dr, path b into cl_dr
*   slot 3: clear of the dr pair
*   slots 4, 5: dir high, swap high, short and long pulse: path a into cl_rd, path b into ch_rd
*   slot 6: clear of the rd pair
*   slots 7, 8: dir high, swap low, two equal pulses of each path fill the rd pair to the top of
*   its range. the swap stays low, so that a mismatch of the path currents is no loss
*   slot 9: dir low, swap low, unequal pulses into the dr pair, held from 4.0 us with dir high
Vpd pd 0 PWL(0 {vdd} 200n {vdd} 201n 0)
Vdir dir 0 PWL(0 0 1600n 0 1601n {vdd} 3600n {vdd} 3601n 0 4000n 0 4001n {vdd})
Vswap swap 0 PWL(0 0 1600n 0 1601n {vdd} 2800n {vdd} 2801n 0)
Vclear clear 0 PWL(0 0 1300n 0 1301n {vdd} 1500n {vdd} 1501n 0 2500n 0 2501n {vdd} 2700n {vdd} 2701n 0)
Vout_a out_a 0 PWL(0 0
+ {500n - 0.5n} 0 {500n + 0.5n} {vdd} {500n + w_short - 0.5n} {vdd} {500n + w_short + 0.5n} 0
+ {900n - 0.5n} 0 {900n + 0.5n} {vdd} {900n + w_long - 0.5n} {vdd} {900n + w_long + 0.5n} 0
+ {1700n - 0.5n} 0 {1700n + 0.5n} {vdd} {1700n + w_short - 0.5n} {vdd} {1700n + w_short + 0.5n} 0
+ {2100n - 0.5n} 0 {2100n + 0.5n} {vdd} {2100n + w_long - 0.5n} {vdd} {2100n + w_long + 0.5n} 0
+ {2900n - 0.5n} 0 {2900n + 0.5n} {vdd} {2900n + w_top - 0.5n} {vdd} {2900n + w_top + 0.5n} 0
+ {3300n - 0.5n} 0 {3300n + 0.5n} {vdd} {3300n + w_top - 0.5n} {vdd} {3300n + w_top + 0.5n} 0
+ {3700n - 0.5n} 0 {3700n + 0.5n} {vdd} {3700n + w_hold_a - 0.5n} {vdd} {3700n + w_hold_a + 0.5n} 0)
Vout_b out_b 0 PWL(0 0
+ {500n - 0.5n} 0 {500n + 0.5n} {vdd} {500n + w_short - 0.5n} {vdd} {500n + w_short + 0.5n} 0
+ {900n - 0.5n} 0 {900n + 0.5n} {vdd} {900n + w_long - 0.5n} {vdd} {900n + w_long + 0.5n} 0
+ {1700n - 0.5n} 0 {1700n + 0.5n} {vdd} {1700n + w_short - 0.5n} {vdd} {1700n + w_short + 0.5n} 0
+ {2100n - 0.5n} 0 {2100n + 0.5n} {vdd} {2100n + w_long - 0.5n} {vdd} {2100n + w_long + 0.5n} 0
+ {2900n - 0.5n} 0 {2900n + 0.5n} {vdd} {2900n + w_top - 0.5n} {vdd} {2900n + w_top + 0.5n} 0
+ {3300n - 0.5n} 0 {3300n + 0.5n} {vdd} {3300n + w_top - 0.5n} {vdd} {3300n + w_top + 0.5n} 0
+ {3700n - 0.5n} 0 {3700n + 0.5n} {vdd} {3700n + w_hold_b - 0.5n} {vdd} {3700n + w_hold_b + 0.5n} 0)

* the dummy gates are held at vss through 1 Ohm in the run without the dummies, and hang on
* 1 TOhm otherwise. the dummies stay in the cell, off, with their junctions and overlaps
Rdummy_rd xdut.dummy_rd 0 1e12
Rdummy_dr xdut.dummy_dr 0 1e12

.control
set num_threads=1
* figures within 1.1 ps and 0.02 mV of a run at reltol 1e-6 and 0.5 ns maximum step, at tt and
* ss_cold
option reltol=1e-5
save v(xdut.ch_rd) v(xdut.cl_rd) v(xdut.ch_dr) v(xdut.cl_dr)
set complete = 1

* voltage left after clear without the dummies, kept in variables because every tran opens a
* plot of its own
alter rdummy_rd = 1
alter rdummy_dr = 1
tran 0.1n 2.8u 0 10n
let reached = time[length(time) - 1]
if reached lt 2.8u
  echo charge: the transient without the dummies stopped at $&reached s
  set complete = 0
end
let k = 0
foreach name ch_dr cl_dr ch_rd cl_rd
  if k lt 2
    set at = 1580n
  else
    set at = 2780n
  end
  let value = 1
  meas tran value find v(xdut.$name) at=$at
  if not (abs(value) lt 50m)
    echo charge: $name is not cleared without the dummies
    set complete = 0
  end
  let value = value * 1e3
  set entry = $&k
  set bare_$entry = $&value
  let k = k + 1
end
destroy all

alter rdummy_rd = 1e12
alter rdummy_dr = 1e12
tran 0.1n 24.1u 0 10n
let reached = time[length(time) - 1]
if reached lt 24.1u
  echo charge: the transient stopped at $&reached s
  set complete = 0
end

* charge steps of the short and the long pulse on each capacitor
let slope = vector(4)
let edge_error = vector(4)
let k = 0
foreach name ch_dr cl_dr cl_rd ch_rd
  if k lt 2
    set before = 480n
    set middle = 780n
    set after = 1180n
  else
    set before = 1680n
    set middle = 1980n
    set after = 2380n
  end
  let start = -1
  let first = -1
  let last = -1
  meas tran start find v(xdut.$name) at=$before
  meas tran first find v(xdut.$name) at=$middle
  meas tran last find v(xdut.$name) at=$after
  let step_short = first - start
  let step_long = last - first

  * a step out of proportion to its width is a lost or clipped pulse, not an edge error
  let ratio = (step_short / width_short) / (step_long / width_long)
  if not ((step_short gt 0) and (step_long gt step_short) and (ratio gt 0.75) and (ratio lt 1.25))
    echo charge: the charge of $name does not follow the pulse width
    set complete = 0
  end
  set entry = $&k
  let slope[$entry] = (step_long - step_short) / (width_long - width_short) * 1e-6
  let edge_error[$entry] = (step_short / (slope[$entry] * 1e6) - width_short) * 1e12
  let k = k + 1
end

* the rd pair filled by two equal pulses of one path to the top of its range
let top_loss = vector(2)
let top_end = vector(2)
let k = 0
foreach name ch_rd cl_rd
  let start = -1
  let first = -1
  let last = -1
  meas tran start find v(xdut.$name) at=2880n
  meas tran first find v(xdut.$name) at=3180n
  meas tran last find v(xdut.$name) at=3580n
  let step_first = first - start
  let step_last = last - first
  if not ((step_first gt 0) and (step_last gt step_first / 2) and (step_first gt step_last / 2))
    echo charge: a pulse of the top pair into $name is missing
    set complete = 0
  end
  set entry = $&k
  let top_loss[$entry] = (1 - step_last / step_first) * 100
  let top_end[$entry] = last
  let k = k + 1
end

* the dr pair held for 20 us while the rd pair is selected
let hold_start = vector(2)
let hold_end = vector(2)
let k = 0
foreach name ch_dr cl_dr
  let start = -1
  let stop = -1
  meas tran start find v(xdut.$name) at=4080n
  meas tran stop find v(xdut.$name) at=24080n
  if not (start gt 0.2)
    echo charge: $name holds no charge
    set complete = 0
  end
  set entry = $&k
  let hold_start[$entry] = start
  let hold_end[$entry] = stop
  let k = k + 1
end

* voltage left after clear with the dummies, and without them from the first run
let left = vector(4)
let bare = vector(4)
let bare[0] = $bare_0
let bare[1] = $bare_1
let bare[2] = $bare_2
let bare[3] = $bare_3
let k = 0
foreach name ch_dr cl_dr ch_rd cl_rd
  if k lt 2
    set at = 1580n
  else
    set at = 2780n
  end
  let value = 1
  meas tran value find v(xdut.$name) at=$at
  if not (abs(value) lt 50m)
    echo charge: $name is not cleared
    set complete = 0
  end
  set entry = $&k
  let left[$entry] = value * 1e3
  let k = k + 1
end

if $complete eq 1
  let value = mean(slope)
  echo slope_mv_ns = $&value
  let k = 0
  while k lt 4
    set entry = $&k
    let value = slope[$entry]
    echo capacitor_slope_mv_ns = $&value
    let value = edge_error[$entry]
    echo edge_error_ps = $&value
    let k = k + 1
  end
  let k = 0
  while k lt 2
    set entry = $&k
    let value = top_loss[$entry]
    echo top_loss_pct = $&value
    let value = top_end[$entry]
    echo top_end_v = $&value
    let value = (hold_start[$entry] - hold_end[$entry]) * 1e3
    echo hold_drop_mv = $&value
    let k = k + 1
  end
  let value = ((hold_end[0] - hold_end[1]) - (hold_start[0] - hold_start[1])) * 1e3
  echo hold_change_mv = $&value
  let k = 0
  while k lt 4
    set entry = $&k
    let value = left[$entry]
    echo clear_left_mv = $&value
    let value = bare[$entry]
    echo clear_left_without_dummy_mv = $&value
    let k = k + 1
  end
  let value = left[0] - left[1]
  echo clear_difference_mv = $&value
  let value = left[2] - left[3]
  echo clear_difference_mv = $&value
  let value = bare[0] - bare[1]
  echo clear_difference_without_dummy_mv = $&value
  let value = bare[2] - bare[3]
  echo clear_difference_without_dummy_mv = $&value
end

* cpu seconds of this ngspice run, printed for the ci log
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = os.getppid(); pid = pid if open('/proc/%d/comm' % pid).read().strip() == 'ngspice' else int(stat(pid)[1]); fields = stat(pid); print(); print('cpu_s', '=', round((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
