Line capacitance of CANH and CANL at 1 MHz, with the input selectors in each state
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

* recessive lines, each driven in turn
Vcanh canh 0 dc 1.5 ac 0
Vcanl canl 0 dc 1.5 ac 0
Vdir dir 0 0
Vdirb dirb 0 {vdd}
Vswap swap 0 0
Ivoff 0 voff dc 0 ac 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
foreach state 0 1 2 3
  if $state = 0
    alter vdir dc = 0
    alter vdirb dc = $supply
    alter vswap dc = 0
  end
  if $state = 1
    alter vdir dc = $supply
    alter vdirb dc = 0
  end
  if $state = 2
    alter vswap dc = $supply
  end
  if $state = 3
    alter vdir dc = 0
    alter vdirb dc = $supply
  end
  alter vcanh ac = 1
  alter vcanl ac = 0
  ac lin 1 1meg 1meg
  let line_pf = -imag(i(vcanh)) / (2 * pi * 1e6) * 1e12
  print line_pf
  alter vcanh ac = 0
  alter vcanl ac = 1
  ac lin 1 1meg 1meg
  let line_pf = -imag(i(vcanl)) / (2 * pi * 1e6) * 1e12
  print line_pf
end

* impedance of voff at 1 MHz, for the hand calculation of the line capacitance
alter vcanl ac = 0
alter ivoff ac = 1
ac lin 1 1meg 1meg
let voff_kohm = abs(v(voff)) / 1e3
print voff_kohm
.endc
.end
