Accumulated pair: the front end, both K1 and the charge circuit for two transitions of each type with equal edges and with canh 1 ns slower
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/k1.spice
.include ../netlist/bias_mirror.spice
.include ../netlist/reference.spice
.include ../netlist/differentiator.spice
.include ../netlist/input_selector.spice
.include ../netlist/charge.spice

.param vdd=3.3

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vcmp cmp 0 0
Iref 0 iref 10u

* K2 is stood in for by a source at its input voltage, and by the load of its input capacitors
Vik2 ik2 0 1.3
Ccaph caph 0 200f
Ccapl capl 0 200f
Rcaph caph 0 1g
Rcapl capl 0 1g

Xbias iref ib_a ib_b ich_a ich_b ik2 ivr voff pd vdd vss bias_mirror
Xreference ivr voff vss reference
Xdifferentiator canh canl chf clf voff vdd vss differentiator
Xselect_a chf clf voff dir swap inp_a inn_a vdd vss input_selector
Xselect_b clf chf voff dirb swap inp_b inn_b vdd vss input_selector
Xk1_a inp_a inn_a vss out_a ib_a pd vdd vss k1
Xk1_b inp_b inn_b vss out_b ib_b pd vdd vss k1
* both pairs start cleared: the charge circuit alone is held in power-down for the first 20 ns,
* because its capacitors have no dc path while clear is low
Vpd_charge pd_charge 0 PWL(0 {vdd} 20n {vdd} 21n 0)
Xcharge ich_a ich_b out_a out_b dir swap clear cmp pd_charge caph capl vdd vss charge
Bdirb dirb 0 V = {vdd} - v(dir)

* eight cases of 1.5 us from 200 ns: edges of 10, 25, 50 and 100 ns, each first with equal edges and
* then with canh 1 ns slower. a case has four slots of 330 ns with the edge 50 ns into the slot:
* recessive to dominant with swap low, dominant to recessive, the same two with swap high. both
* pairs are then cleared, the recessive-to-dominant pair first. dir is high for recessive to
* dominant, and path a measures canh with swap low
Vcanh canh 0 PWL(0n 1.5 250n 1.5 260n 2.5 580n 2.5 590n 1.5 910n 1.5 920n 2.5 1240n 2.5
+ 1250n 1.5 1750n 1.5 1761n 2.5 2080n 2.5 2091n 1.5 2410n 1.5 2421n 2.5 2740n 2.5
+ 2751n 1.5 3250n 1.5 3275n 2.5 3580n 2.5 3605n 1.5 3910n 1.5 3935n 2.5 4240n 2.5
+ 4265n 1.5 4750n 1.5 4776n 2.5 5080n 2.5 5106n 1.5 5410n 1.5 5436n 2.5 5740n 2.5
+ 5766n 1.5 6250n 1.5 6300n 2.5 6580n 2.5 6630n 1.5 6910n 1.5 6960n 2.5 7240n 2.5
+ 7290n 1.5 7750n 1.5 7801n 2.5 8080n 2.5 8131n 1.5 8410n 1.5 8461n 2.5 8740n 2.5
+ 8791n 1.5 9250n 1.5 9350n 2.5 9580n 2.5 9680n 1.5 9910n 1.5 10010n 2.5 10240n 2.5
+ 10340n 1.5 10750n 1.5 10851n 2.5 11080n 2.5 11181n 1.5 11410n 1.5 11511n 2.5 11740n 2.5
+ 11841n 1.5)
Vcanl canl 0 PWL(0n 1.5 250n 1.5 260n 0.5 580n 0.5 590n 1.5 910n 1.5 920n 0.5 1240n 0.5
+ 1250n 1.5 1750n 1.5 1760n 0.5 2080n 0.5 2090n 1.5 2410n 1.5 2420n 0.5 2740n 0.5
+ 2750n 1.5 3250n 1.5 3275n 0.5 3580n 0.5 3605n 1.5 3910n 1.5 3935n 0.5 4240n 0.5
+ 4265n 1.5 4750n 1.5 4775n 0.5 5080n 0.5 5105n 1.5 5410n 1.5 5435n 0.5 5740n 0.5
+ 5765n 1.5 6250n 1.5 6300n 0.5 6580n 0.5 6630n 1.5 6910n 1.5 6960n 0.5 7240n 0.5
+ 7290n 1.5 7750n 1.5 7800n 0.5 8080n 0.5 8130n 1.5 8410n 1.5 8460n 0.5 8740n 0.5
+ 8790n 1.5 9250n 1.5 9350n 0.5 9580n 0.5 9680n 1.5 9910n 1.5 10010n 0.5 10240n 0.5
+ 10340n 1.5 10750n 1.5 10850n 0.5 11080n 0.5 11180n 1.5 11410n 1.5 11510n 0.5 11740n 0.5
+ 11840n 1.5)
Vdir dir 0 PWL(0n {vdd} 530n {vdd} 531n 0 860n 0 861n {vdd} 1190n {vdd} 1191n 0 1520n 0
+ 1521n {vdd} 1610n {vdd} 1611n 0 1700n 0 1701n {vdd} 2030n {vdd} 2031n 0 2360n 0
+ 2361n {vdd} 2690n {vdd} 2691n 0 3020n 0 3021n {vdd} 3110n {vdd} 3111n 0 3200n 0
+ 3201n {vdd} 3530n {vdd} 3531n 0 3860n 0 3861n {vdd} 4190n {vdd} 4191n 0 4520n 0
+ 4521n {vdd} 4610n {vdd} 4611n 0 4700n 0 4701n {vdd} 5030n {vdd} 5031n 0 5360n 0
+ 5361n {vdd} 5690n {vdd} 5691n 0 6020n 0 6021n {vdd} 6110n {vdd} 6111n 0 6200n 0
+ 6201n {vdd} 6530n {vdd} 6531n 0 6860n 0 6861n {vdd} 7190n {vdd} 7191n 0 7520n 0
+ 7521n {vdd} 7610n {vdd} 7611n 0 7700n 0 7701n {vdd} 8030n {vdd} 8031n 0 8360n 0
+ 8361n {vdd} 8690n {vdd} 8691n 0 9020n 0 9021n {vdd} 9110n {vdd} 9111n 0 9200n 0
+ 9201n {vdd} 9530n {vdd} 9531n 0 9860n 0 9861n {vdd} 10190n {vdd} 10191n 0 10520n 0
+ 10521n {vdd} 10610n {vdd} 10611n 0 10700n 0 10701n {vdd} 11030n {vdd} 11031n 0 11360n 0
+ 11361n {vdd} 11690n {vdd} 11691n 0 12020n 0 12021n {vdd} 12110n {vdd} 12111n 0)
Vswap swap 0 PWL(0n 0 860n 0 861n {vdd} 1520n {vdd} 1521n 0 2360n 0 2361n {vdd} 3020n {vdd}
+ 3021n 0 3860n 0 3861n {vdd} 4520n {vdd} 4521n 0 5360n 0 5361n {vdd} 6020n {vdd}
+ 6021n 0 6860n 0 6861n {vdd} 7520n {vdd} 7521n 0 8360n 0 8361n {vdd} 9020n {vdd}
+ 9021n 0 9860n 0 9861n {vdd} 10520n {vdd} 10521n 0 11360n 0 11361n {vdd} 12020n {vdd}
+ 12021n 0)
Vclear clear 0 PWL(0n 0 1540n 0 1541n {vdd} 1600n {vdd} 1601n 0 1630n 0 1631n {vdd} 1690n {vdd}
+ 1691n 0 3040n 0 3041n {vdd} 3100n {vdd} 3101n 0 3130n 0 3131n {vdd} 3190n {vdd}
+ 3191n 0 4540n 0 4541n {vdd} 4600n {vdd} 4601n 0 4630n 0 4631n {vdd} 4690n {vdd}
+ 4691n 0 6040n 0 6041n {vdd} 6100n {vdd} 6101n 0 6130n 0 6131n {vdd} 6190n {vdd}
+ 6191n 0 7540n 0 7541n {vdd} 7600n {vdd} 7601n 0 7630n 0 7631n {vdd} 7690n {vdd}
+ 7691n 0 9040n 0 9041n {vdd} 9100n {vdd} 9101n 0 9130n 0 9131n {vdd} 9190n {vdd}
+ 9191n 0 10540n 0 10541n {vdd} 10600n {vdd} 10601n 0 10630n 0 10631n {vdd} 10690n {vdd}
+ 10691n 0 12040n 0 12041n {vdd} 12100n {vdd} 12101n 0 12130n 0 12131n {vdd} 12190n {vdd}
+ 12191n 0)

.control
set num_threads=1
* pair differences within 0.016 ns of a run with 0.1 ns steps at tt, where reltol 2e-5 was 0.026 ns off
option reltol=1e-5
save v(xcharge.ch_rd) v(xcharge.cl_rd) v(xcharge.ch_dr) v(xcharge.cl_dr)
tran 0.5n 12.2u 0 1n

let first = 200n
let case_length = 1500n
let slot = 330n
let complete = 1
let reached = time[length(time) - 1]
if reached lt 12.2u
  echo pair: the transient stopped at $&reached s
  let complete = 0
end

* the four capacitors at the start of each case and at the end of each of its slots: rd_h, rd_l,
* dr_h, dr_l in columns, five rows a case
let caps = vector(160)
let k = 0
while k < 8
  let row = 0
  while row < 5
    let at = first + k * case_length + row * slot - 2n
    if row eq 0
      let at = first + k * case_length - 5n
    end
    set at = $&at
    meas tran rd_h find v(xcharge.ch_rd) at=$at
    meas tran rd_l find v(xcharge.cl_rd) at=$at
    meas tran dr_h find v(xcharge.ch_dr) at=$at
    meas tran dr_l find v(xcharge.cl_dr) at=$at
    let base = 20 * k + 4 * row
    let caps[base] = rd_h
    let caps[base + 1] = rd_l
    let caps[base + 2] = dr_h
    let caps[base + 3] = dr_l
    let row = row + 1
  end
  let k = k + 1
end

* each case starts from cleared pairs, and each slot charges both capacitors of its own type and
* leaves the other pair alone
let k = 0
while k < 8
  set case = $&k
  let base = 20 * k
  let column = 0
  while column < 4
    if abs(caps[base + column]) gt 20m
      echo pair: a capacitor is not cleared at the start of case $case
      let complete = 0
    end
    let column = column + 1
  end
  let row = 1
  while row < 5
    set slot_index = $&row
    let now = base + 4 * row
    let before = now - 4
    let charged = 2 * ((row - 1) % 2)
    let idle = 2 - charged
    let gain_h = caps[now + charged] - caps[before + charged]
    let gain_l = caps[now + charged + 1] - caps[before + charged + 1]
    let drift_h = caps[now + idle] - caps[before + idle]
    let drift_l = caps[now + idle + 1] - caps[before + idle + 1]
    if (gain_h lt 0.1) or (gain_l lt 0.1)
      echo pair: a capacitor of slot $slot_index of case $case takes no pulse
      let complete = 0
    end
    if (abs(drift_h) gt 20m) or (abs(drift_l) gt 20m)
      echo pair: the idle pair moves in slot $slot_index of case $case
      let complete = 0
    end
    let row = row + 1
  end
  let k = k + 1
end

* pair differences canh - canl after both swap states, in mV; the slope is the change from the equal
* case to the case with canh 1 ns slower, and the equal case's difference over it is in ns of rise time
if complete eq 1
  let group = 0
  foreach edge 10 25 50 100
    let equal = 20 * (2 * group) + 16
    let slower = 20 * (2 * group + 1) + 16
    let diff_rd = (caps[equal] - caps[equal + 1]) * 1e3
    let diff_dr = (caps[equal + 2] - caps[equal + 3]) * 1e3
    let slope_rd = (caps[slower] - caps[slower + 1]) * 1e3 - diff_rd
    let slope_dr = (caps[slower + 2] - caps[slower + 3]) * 1e3 - diff_dr
    * a nan fails both comparisons
    if not ((slope_rd gt 0) and (slope_rd lt 1e300) and (slope_dr gt 0) and (slope_dr lt 1e300))
      echo pair: the difference does not grow with the canh rise time at $edge ns edges
      let complete = 0
    end
    let group = group + 1
  end
end

if complete eq 1
  let group = 0
  foreach edge 10 25 50 100
    let equal = 20 * (2 * group) + 16
    let slower = 20 * (2 * group + 1) + 16
    let diff_rd = (caps[equal] - caps[equal + 1]) * 1e3
    let diff_dr = (caps[equal + 2] - caps[equal + 3]) * 1e3
    let slope_rd = (caps[slower] - caps[slower + 1]) * 1e3 - diff_rd
    let slope_dr = (caps[slower + 2] - caps[slower + 3]) * 1e3 - diff_dr
    let value = (slope_rd + slope_dr) / 2
    echo slope_{$edge}_mv_ns = $&value
    echo slope_type_{$edge}_mv_ns = $&slope_rd
    echo slope_type_{$edge}_mv_ns = $&slope_dr
    let value = diff_rd / slope_rd
    echo diff_{$edge}_ns = $&value
    let value = diff_dr / slope_dr
    echo diff_{$edge}_ns = $&value
    echo diff_{$edge}_mv = $&diff_rd
    echo diff_{$edge}_mv = $&diff_dr
    let value = caps[slower]
    let column = 1
    while column < 4
      if caps[slower + column] gt value
        let value = caps[slower + column]
      end
      let column = column + 1
    end
    echo top_{$edge}_v = $&value
    let group = group + 1
  end
end

* cpu seconds of this ngspice run, printed for the ci log
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = os.getppid(); pid = pid if open('/proc/%d/comm' % pid).read().strip() == 'ngspice' else int(stat(pid)[1]); fields = stat(pid); print(); print('cpu_s', '=', round((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
