Rise-time error of the detector through K2: bisection on the canh rise time over the hsr decision of a pair
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/k1.spice
.include ../netlist/bias_mirror.spice
.include ../netlist/reference.spice
.include ../netlist/differentiator.spice
.include ../netlist/input_selector.spice
.include ../netlist/charge.spice
.include ../netlist/k2.spice
.include ../netlist/delay_latch.spice
.include ../netlist/detector.spice

.param vdd=3.3
.param edge=50n
* canh rise time above edge, per transition type, set by the search
.param late_rd=0 late_dr=0
.csparam supply={vdd}
.csparam edge={edge}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref 0 iref 10u

Xdut canh canl iref pd dir swap az cmp latch clear arm hsr htd seen vdd vss detector

* one pair of four bits of 1 us from 4 us, the bus edge 60 ns into the bit: recessive to
* dominant with swap low, dominant to recessive, then the same two with swap high. the rd pair is
* compared in the third bit and the dr pair in the fourth, and the run ends 60 ns after the last
* latch
Vcanh canh 0 PWL(0 1.5 4060n 1.5 {4060n+edge+late_rd} 2.5 5060n 2.5 {5060n+edge+late_dr} 1.5 6060n 1.5
+ {6060n+edge+late_rd} 2.5 7060n 2.5 {7060n+edge+late_dr} 1.5)
Vcanl canl 0 PWL(0 1.5 4060n 1.5 {4060n+edge} 0.5 5060n 0.5 {5060n+edge} 1.5 6060n 1.5 {6060n+edge}
+ 0.5 7060n 0.5 {7060n+edge} 1.5)

* start-up clears the rd pair with dir high and then the dr pair with dir low. the pair starts at
* 4 us because the detector settles for about 3 us after t = 0
Vdir dir 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 3825n 0 3825.5n {vdd} 4825n {vdd} 4825.5n 0 5825n 0 5825.5n
+ {vdd} 6825n {vdd} 6825.5n 0)
Vswap swap 0 PWL(0 0 5825n 0 5825.5n {vdd})
Vclear clear 0 PWL(0 {vdd} 200n {vdd} 200.5n 0 6350n 0 6350.5n {vdd} 6800n {vdd} 6800.5n 0)
Varm arm 0 PWL(0 {vdd} 3900n {vdd} 3900.5n 0 4850n 0 4850.5n {vdd} 4900n {vdd} 4900.5n 0 5850n 0
+ 5850.5n {vdd} 5900n {vdd} 5900.5n 0 6850n 0 6850.5n {vdd} 6900n {vdd} 6900.5n 0)

* K2 starts at unity gain with az high and latch low, and latch stays low up to the first compare
Vaz az 0 PWL(0 {vdd} 4249n {vdd} 4249.5n 0 5050n 0 5050.5n {vdd} 5249n {vdd} 5249.5n 0 6050n 0 6050.5n
+ {vdd} 6249n {vdd} 6249.5n 0 7050n 0 7050.5n {vdd} 7249n {vdd} 7249.5n 0)
Vcmp cmp 0 PWL(0 0 6250n 0 6250.5n {vdd} 6300n {vdd} 6300.5n 0 7250n 0 7250.5n {vdd} 7300n {vdd}
+ 7300.5n 0)
Vlatch latch 0 PWL(0 0 6300n 0 6300.5n {vdd} 7250n {vdd} 7250.5n 0 7300n 0 7300.5n {vdd})

.control
set num_threads=1
let complete = 1
* the search takes up to 0.8 ns off the canh edge
if not ((edge ge 10n) and (edge le 100n))
  echo risetime_search: the edge of $&edge s lies outside 10 to 100 ns
  let complete = 0
end

* bisection on x = canh rise time - canl rise time, in ns, over -0.8 to 0.8 ns for both types at
* once: five runs leave a bracket of 0.05 ns. hsr high (canh holds less, so canh reads faster)
* moves the lower end up. an end that no run has moved was never tried, so the search fails unless
* both ends of each type have moved. search_ns compares with -error_ns of the risetime bench
let low_rd = -0.8
let high_rd = 0.8
let low_dr = -0.8
let high_dr = 0.8
let moved_low_rd = 0
let moved_high_rd = 0
let moved_low_dr = 0
let moved_high_dr = 0
let run = 0
while run < 5
  if complete eq 0
    break
  end
  let middle_rd = (low_rd + high_rd) / 2
  let middle_dr = (low_dr + high_dr) / 2
  let late = middle_rd * 1n
  alterparam late_rd = $&late
  let late = middle_dr * 1n
  alterparam late_dr = $&late
  reset

  * reset drops the save list and the options, so both are given for every run. the dr pair and
  * the K2 coupling capacitors float at the operating point, which then fails without a shunt
  save v(xdut.xcharge.ch_rd) v(xdut.xcharge.cl_rd) v(xdut.xcharge.ch_dr) v(xdut.xcharge.cl_dr) v(hsr)
  option rshunt=1e12
  * 34 transitions of this detector at reltol 1e-5 read within 0.003 ns of each other with a tmax
  * of 1, 2, 5 and 10 ns, and within 0.02 ns of reltol 1e-6 with 0.25 ns steps. klu read the same
  * as the default solver
* transient settings
  option reltol=1e-5 klu
  tran 0.5n 7.36u 0 5n

  let reached = time[length(time) - 1]
  if reached lt 7.36u - 1n
    echo risetime_search: the transient stopped at $&reached s
    let complete = 0
    break
  end

  * every bit charges both capacitors of its own type, and hsr has settled 50 ns after latch
  let k = 0
  while k < 4
    let start_at = 4055n + k * 1u
    let end_at = start_at + 194n
    if k % 2 eq 0
      meas tran h_start find v(xdut.xcharge.ch_rd) at=$&start_at
      meas tran l_start find v(xdut.xcharge.cl_rd) at=$&start_at
      meas tran h_end find v(xdut.xcharge.ch_rd) at=$&end_at
      meas tran l_end find v(xdut.xcharge.cl_rd) at=$&end_at
    else
      meas tran h_start find v(xdut.xcharge.ch_dr) at=$&start_at
      meas tran l_start find v(xdut.xcharge.cl_dr) at=$&start_at
      meas tran h_end find v(xdut.xcharge.ch_dr) at=$&end_at
      meas tran l_end find v(xdut.xcharge.cl_dr) at=$&end_at
    end
    if not ((h_end - h_start gt 0.1) and (l_end - l_start gt 0.1))
      echo risetime_search: a capacitor takes no pulse in bit $&k of run $&run
      let complete = 0
    end
    let k = k + 1
  end
  if complete eq 0
    break
  end
  meas tran hsr_rd find v(hsr) at=6350n
  meas tran hsr_dr find v(hsr) at=7350n
  if not (((hsr_rd gt 0.9 * supply) or (hsr_rd lt 0.1 * supply)) and ((hsr_dr gt 0.9 * supply) or (hsr_dr lt 0.1 * supply)))
    echo risetime_search: hsr has not settled 50 ns after latch in run $&run
    let complete = 0
    break
  end

  if hsr_rd gt 0.5 * supply
    let low_rd = middle_rd
    let moved_low_rd = 1
  else
    let high_rd = middle_rd
    let moved_high_rd = 1
  end
  if hsr_dr gt 0.5 * supply
    let low_dr = middle_dr
    let moved_low_dr = 1
  else
    let high_dr = middle_dr
    let moved_high_dr = 1
  end
  let run = run + 1
end

if complete eq 1
  if not ((moved_low_rd eq 1) and (moved_high_rd eq 1))
    echo risetime_search: hsr does not change from -0.8 to 0.8 ns for recessive to dominant
    let complete = 0
  end
  if not ((moved_low_dr eq 1) and (moved_high_dr eq 1))
    echo risetime_search: hsr does not change from -0.8 to 0.8 ns for dominant to recessive
    let complete = 0
  end
end

if complete eq 1
  let value = (low_rd + high_rd) / 2
  echo search_ns = $&value
  let value = (low_dr + high_dr) / 2
  echo search_ns = $&value
end

* cpu seconds of this ngspice run, printed for the ci log
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = os.getppid(); pid = pid if open('/proc/%d/comm' % pid).read().strip() == 'ngspice' else int(stat(pid)[1]); fields = stat(pid); print(); print('cpu_s', '=', round((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
