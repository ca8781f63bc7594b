Bus step: CANH steps 5 V up and back, then 5 V down and back, in 10 ns; highest and lowest K1 gate voltage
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

* a ground shift of the far node moves one line by 5 V. path a measures canh (dir high, swap low)
Vcanh canh 0 PWL(0 1.5 100n 1.5 110n 6.5 600n 6.5 610n 1.5 1100n 1.5 1110n -3.5 1600n -3.5 1610n 1.5)
Vcanl canl 0 1.5
Vdir dir 0 {vdd}
Vdirb dirb 0 0
Vswap swap 0 0

.control
set num_threads=1
save v(inp_a) v(inn_a) v(inp_b) v(inn_b) v(chf) v(voff) v(vdd)
tran 0.1n 2.1u 0 0.5n

* extremes of a transient that stopped early would miss the later steps
let reached = time[length(time) - 1]
if reached lt 2.1u
  echo bus_step: the transient stopped at $&reached s
  quit 1
end

let supply = v(vdd)[0]
let highest = vecmax(v(inp_a))
let lowest = vecmin(v(inp_a))
foreach node inn_a inp_b inn_b
  let top = vecmax(v($node))
  let bottom = vecmin(v($node))
  if top gt highest
    let highest = top
  end
  if bottom lt lowest
    let lowest = bottom
  end
end
let gate_max_v = highest
let gate_min_v = lowest
let gate_over_vdd_v = highest - supply
let gate_under_vss_v = -lowest
let chf_max_v = vecmax(v(chf))
let chf_min_v = vecmin(v(chf))
let voff_min_v = vecmin(v(voff))
let voff_max_v = vecmax(v(voff))
print gate_max_v gate_min_v gate_over_vdd_v gate_under_vss_v chf_max_v chf_min_v voff_min_v voff_max_v
.endc
.end
