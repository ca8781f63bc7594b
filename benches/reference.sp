voff reference: voff at VDD 3.0 and 3.6 V, and its excursion and settling for complementary 10 and 11 ns edges
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/bias_mirror.spice
.include ../netlist/reference.spice
.include ../netlist/differentiator.spice

.param vdd=3.3

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref 0 iref 10u
Vib_a ib_a 0 1.5
Vib_b ib_b 0 1.5
Vich_a ich_a 0 1.6
Vich_b ich_b 0 1.6
Vik2 ik2 0 1.5
Xbias iref ib_a ib_b ich_a ich_b ik2 ivr voff pd vdd vss bias_mirror
Xreference ivr voff vss reference
Xdifferentiator canh canl chf clf voff vdd vss differentiator

* canh takes 10 ns and canl 11 ns, to dominant at 100 ns and back at 600 ns
Vcanh canh 0 PWL(0 1.5 100n 1.5 110n 2.5 600n 2.5 610n 1.5)
Vcanl canl 0 PWL(0 1.5 100n 1.5 111n 0.5 600n 0.5 611n 1.5)

.control
set num_threads=1
save v(voff)
tran 0.05n 1100n 0 0.2n
let reached = time[length(time) - 1]
if reached lt 1100n
  echo reference: the transient stopped at $&reached s
  quit 1
end
let rest = v(voff)[0]
let error = v(voff) - rest
let magnitude = abs(error)

* excursion and the time from the start of each edge until voff stays within 1 mV of rest
foreach start 100n 600n
  let stop = $start + 500n
  set stop = $&stop
  meas tran excursion max magnitude from=$start to=$stop
  let voff_excursion_mv = excursion * 1e3
  let voff_settle_ns = 0

  * a voff that never leaves the 1 mV band has settled at once, and has no crossing to find
  if excursion ge 1m
    meas tran last_out when magnitude=1m fall=last from=$start to=$stop
    let voff_settle_ns = (last_out - $start) * 1e9
  end
  print voff_excursion_mv voff_settle_ns
end

foreach supply 3.0 3.6
  alter vdd dc = $supply
  op
  let voff_v = v(voff)
  print voff_v
end
.endc
.end
