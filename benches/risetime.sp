Rise-time error of the detector: pairs with equal edges, with canh 1 ns slower and with dominant swings 5% apart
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
.csparam supply={vdd}
.csparam edge={edge}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref 0 iref 10u

Xdut canh canl iref pd dir swap az cmp latch clear arm hsr htd seen vdd vss detector

* twelve bits of 1 us from 4 us, three pairs of four: equal edges, canh 1 ns slower on both
* transition types, and canh swinging 1.05 V against 1.00 V of canl with equal edges. the bus edge
* starts 60 ns into the bit. a pair is recessive to dominant with swap low, dominant to recessive,
* then the same two with swap high. the rd pair is compared and cleared in its third bit and the dr
* pair in its fourth
Vcanh canh 0 PWL(0 1.5 4060n 1.5 {4060n+edge} 2.5 5060n 2.5 {5060n+edge} 1.5 6060n 1.5 {6060n+edge}
+ 2.5 7060n 2.5 {7060n+edge} 1.5 8060n 1.5 {8060n+edge+1n} 2.5 9060n 2.5 {9060n+edge+1n} 1.5 10060n
+ 1.5 {10060n+edge+1n} 2.5 11060n 2.5 {11060n+edge+1n} 1.5 12060n 1.5 {12060n+edge} 2.55 13060n 2.55
+ {13060n+edge} 1.5 14060n 1.5 {14060n+edge} 2.55 15060n 2.55 {15060n+edge} 1.5)
Vcanl canl 0 PWL(0 1.5 4060n 1.5 {4060n+edge} 0.5 5060n 0.5 {5060n+edge} 1.5 6060n 1.5 {6060n+edge}
+ 0.5 7060n 0.5 {7060n+edge} 1.5 8060n 1.5 {8060n+edge} 0.5 9060n 0.5 {9060n+edge} 1.5 10060n 1.5
+ {10060n+edge} 0.5 11060n 0.5 {11060n+edge} 1.5 12060n 1.5 {12060n+edge} 0.5 13060n 0.5 {13060n+edge} 1.5
+ 14060n 1.5 {14060n+edge} 0.5 15060n 0.5 {15060n+edge} 1.5)

* start-up clears the rd pair with dir high and then the dr pair with dir low. the first bit starts
* at 4 us because the detector settles for about 3 us after t = 0: a pair read at 1 us was 3.3 mV
* off the same pair read later. dir and swap change at 825 ns of the bit before their transition,
* and arm runs from 850 to 900 ns
Vdir dir 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 3825n 0 3825.5n {vdd} 4825n {vdd} 4825.5n 0 5825n 0 5825.5n
+ {vdd} 6825n {vdd} 6825.5n 0 7825n 0 7825.5n {vdd} 8825n {vdd} 8825.5n 0 9825n 0 9825.5n {vdd}
+ 10825n {vdd} 10825.5n 0 11825n 0 11825.5n {vdd} 12825n {vdd} 12825.5n 0 13825n 0 13825.5n {vdd} 14825n
+ {vdd} 14825.5n 0)
Vswap swap 0 PWL(0 0 5825n 0 5825.5n {vdd} 7825n {vdd} 7825.5n 0 9825n 0 9825.5n {vdd} 11825n {vdd}
+ 11825.5n 0 13825n 0 13825.5n {vdd})
Vclear clear 0 PWL(0 {vdd} 200n {vdd} 200.5n 0 6350n 0 6350.5n {vdd} 6800n {vdd} 6800.5n 0 7350n 0
+ 7350.5n {vdd} 7800n {vdd} 7800.5n 0 10350n 0 10350.5n {vdd} 10800n {vdd} 10800.5n 0 11350n 0 11350.5n
+ {vdd} 11800n {vdd} 11800.5n 0 14350n 0 14350.5n {vdd} 14800n {vdd} 14800.5n 0)
Varm arm 0 PWL(0 {vdd} 3900n {vdd} 3900.5n 0 4850n 0 4850.5n {vdd} 4900n {vdd} 4900.5n 0 5850n 0
+ 5850.5n {vdd} 5900n {vdd} 5900.5n 0 6850n 0 6850.5n {vdd} 6900n {vdd} 6900.5n 0 7850n 0 7850.5n
+ {vdd} 7900n {vdd} 7900.5n 0 8850n 0 8850.5n {vdd} 8900n {vdd} 8900.5n 0 9850n 0 9850.5n {vdd}
+ 9900n {vdd} 9900.5n 0 10850n 0 10850.5n {vdd} 10900n {vdd} 10900.5n 0 11850n 0 11850.5n {vdd} 11900n
+ {vdd} 11900.5n 0 12850n 0 12850.5n {vdd} 12900n {vdd} 12900.5n 0 13850n 0 13850.5n {vdd} 13900n {vdd}
+ 13900.5n 0 14850n 0 14850.5n {vdd} 14900n {vdd} 14900.5n 0)

* K2 starts at unity gain with az high and latch low, and latch stays low up to the first compare
Vaz az 0 PWL(0 {vdd} 4249n {vdd} 4249.5n 0 5050n 0 5050.5n {vdd} 5249n {vdd} 5249.5n 0 6050n 0 6050.5n
+ {vdd} 6249n {vdd} 6249.5n 0 7050n 0 7050.5n {vdd} 7249n {vdd} 7249.5n 0 8050n 0 8050.5n {vdd}
+ 8249n {vdd} 8249.5n 0 9050n 0 9050.5n {vdd} 9249n {vdd} 9249.5n 0 10050n 0 10050.5n {vdd} 10249n
+ {vdd} 10249.5n 0 11050n 0 11050.5n {vdd} 11249n {vdd} 11249.5n 0 12050n 0 12050.5n {vdd} 12249n {vdd}
+ 12249.5n 0 13050n 0 13050.5n {vdd} 13249n {vdd} 13249.5n 0 14050n 0 14050.5n {vdd} 14249n {vdd}
+ 14249.5n 0 15050n 0 15050.5n {vdd} 15249n {vdd} 15249.5n 0)
Vcmp cmp 0 PWL(0 0 6250n 0 6250.5n {vdd} 6300n {vdd} 6300.5n 0 7250n 0 7250.5n {vdd} 7300n {vdd}
+ 7300.5n 0 10250n 0 10250.5n {vdd} 10300n {vdd} 10300.5n 0 11250n 0 11250.5n {vdd} 11300n {vdd} 11300.5n 0
+ 14250n 0 14250.5n {vdd} 14300n {vdd} 14300.5n 0 15250n 0 15250.5n {vdd} 15300n {vdd} 15300.5n 0)
Vlatch latch 0 PWL(0 0 6300n 0 6300.5n {vdd} 7250n {vdd} 7250.5n 0 7300n 0 7300.5n {vdd} 10250n {vdd}
+ 10250.5n 0 10300n 0 10300.5n {vdd} 11250n {vdd} 11250.5n 0 11300n 0 11300.5n {vdd} 14250n {vdd} 14250.5n
+ 0 14300n 0 14300.5n {vdd} 15250n {vdd} 15250.5n 0 15300n 0 15300.5n {vdd})

.control
set num_threads=1
let first = 4u
let bit = 1u
let stop = 15.4u
let complete = 1

* the bits hold edges of up to 100 ns, and a value without its unit reads as seconds
if not ((edge ge 1n) and (edge le 100n))
  echo risetime: the edge of $&edge s lies outside 1 to 100 ns
  let complete = 0
end

if complete eq 1
  save v(xdut.xcharge.ch_rd) v(xdut.xcharge.cl_rd) v(xdut.xcharge.ch_dr) v(xdut.xcharge.cl_dr)
  save v(xdut.out_a) v(xdut.out_b) v(hsr)
  * the dr pair and the K2 coupling capacitors float at the operating point, which then fails
  * without a shunt. 1 TOhm moves a 1 pF capacitor by 12 uV per volt over the run
  option rshunt=1e12
  * 34 transitions of this detector at reltol 1e-5 read within 0.003 ns of each other with a tmax
  * of 1, 2, 5 and 10 ns, and within 0.02 ns of reltol 1e-6 with 0.25 ns steps. klu read the same
  * as the default solver
* transient settings
  option reltol=1e-5 klu
  tran 0.5n 15.4u 0 5n

  let reached = time[length(time) - 1]
  if reached lt stop - 1n
    echo risetime: the transient stopped at $&reached s
    let complete = 0
  end
end

* the capacitors just before each bus edge (60 ns) and at the end of its slot (249 ns, before cmp):
* rd_h, rd_l, dr_h, dr_l in columns, a row per bit. the K1 outputs at the end of the slot
if complete eq 1
  let before = vector(48)
  let after = vector(48)
  let outputs = vector(24)
  let k = 0
  while k < 12
    foreach column 0 1
      let at = first + k * bit + 55n
      if $column eq 1
        let at = first + k * bit + 249n
      end
      meas tran rd_h find v(xdut.xcharge.ch_rd) at=$&at
      meas tran rd_l find v(xdut.xcharge.cl_rd) at=$&at
      meas tran dr_h find v(xdut.xcharge.ch_dr) at=$&at
      meas tran dr_l find v(xdut.xcharge.cl_dr) at=$&at
      let row = vector(4)
      let row[0] = rd_h
      let row[1] = rd_l
      let row[2] = dr_h
      let row[3] = dr_l
      let base = 4 * k
      let entry = 0
      while entry < 4
        if $column eq 0
          let before[base + entry] = row[entry]
        else
          let after[base + entry] = row[entry]
        end
        let entry = entry + 1
      end
    end
    meas tran out_a find v(xdut.out_a) at=$&at
    meas tran out_b find v(xdut.out_b) at=$&at
    let outputs[2 * k] = out_a
    let outputs[2 * k + 1] = out_b
    let k = k + 1
  end
end

* every pair starts cleared, every bit charges both capacitors of its own type and leaves the other
* pair alone, and no K1 pulse is left at the end of the slot
if complete eq 1
  let k = 0
  while k < 12
    set bit_index = $&k
    let base = 4 * k
    if k % 4 eq 0
      let column = 0
      while column < 4
        if abs(before[base + column]) gt 20m
          echo risetime: a capacitor is not cleared before bit $bit_index
          let complete = 0
        end
        let column = column + 1
      end
    end
    let charged = 2 * (k % 2)
    let idle = 2 - charged
    let gain_h = after[base + charged] - before[base + charged]
    let gain_l = after[base + charged + 1] - before[base + charged + 1]
    let drift_h = after[base + idle] - before[base + idle]
    let drift_l = after[base + idle + 1] - before[base + idle + 1]
    if not ((gain_h gt 0.1) and (gain_l gt 0.1))
      echo risetime: a capacitor takes no pulse in bit $bit_index
      let complete = 0
    end
    if not ((abs(drift_h) lt 20m) and (abs(drift_l) lt 20m))
      echo risetime: the idle pair moves in bit $bit_index
      let complete = 0
    end
    if not ((outputs[2 * k] lt supply / 2) and (outputs[2 * k + 1] lt supply / 2))
      echo risetime: a K1 pulse is still on at 249 ns of bit $bit_index
      let complete = 0
    end
    let k = k + 1
  end
end

* differences canh - canl after both swap states in mV, rd and dr for each pair: equal edges, canh
* slower, unequal swings. error_ns > 0 means that the detector reads canh as the slower line
if complete eq 1
  let difference = vector(6)
  let pair = 0
  while pair < 3
    let rd_row = 4 * (4 * pair + 2)
    let dr_row = 4 * (4 * pair + 3) + 2
    let difference[2 * pair] = (after[rd_row] - after[rd_row + 1]) * 1e3
    let difference[2 * pair + 1] = (after[dr_row] - after[dr_row + 1]) * 1e3
    let pair = pair + 1
  end
  let slope = vector(2)
  let slope[0] = difference[2] - difference[0]
  let slope[1] = difference[3] - difference[1]
  * a nan fails both comparisons
  if not ((slope[0] gt 0) and (slope[0] lt 1e300) and (slope[1] gt 0) and (slope[1] lt 1e300))
    echo risetime: the difference does not grow with the canh rise time
    let complete = 0
  end
end

if complete eq 1
  let value = difference[0] / slope[0]
  echo error_ns = $&value
  let value = difference[1] / slope[1]
  echo error_ns = $&value
  let value = (slope[0] + slope[1]) / 2
  echo slope_mv_ns = $&value
  let value = slope[0]
  echo slope_type_mv_ns = $&value
  let value = slope[1]
  echo slope_type_mv_ns = $&value
  let value = (difference[4] - difference[0]) / slope[0] / 5
  echo swing_ns_pct = $&value
  let value = (difference[5] - difference[1]) / slope[1] / 5
  echo swing_ns_pct = $&value
  let entry = 0
  foreach name diff_mv diff_slower_mv diff_swing_mv
    let value = difference[entry]
    echo $name = $&value
    let value = difference[entry + 1]
    echo $name = $&value
    let entry = entry + 2
  end

  * hsr 50 ns after latch of each compare, for information
  let compare = 2
  foreach name hsr_equal_v hsr_slower_v hsr_swing_v
    foreach shift 0 1
      let at = first + (compare + $shift) * bit + 350n
      meas tran hsr_level find v(hsr) at=$&at
      echo $name = $&hsr_level
    end
    let compare = compare + 4
  end
end

* cpu seconds of this ngspice run, printed for the ci log
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = os.getppid(); pid = pid if open('/proc/%d/comm' % pid).read().strip() == 'ngspice' else int(stat(pid)[1]); fields = stat(pid); print(); print('cpu_s', '=', round((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
