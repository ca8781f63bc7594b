K2 decision sense: caph 1 mV below capl, then 1 mV above, at a common mode of 1 V
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/k2.spice

.param vdd=3.3

Vpd pd 0 0
Iik2 0 ik2 10u
Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut inp inn az latch hsr ik2 pd vdd vss k2

Ch caph 0 1p
Cl capl 0 1p
.model bench_switch sw vt=0.5 vh=0 ron=2k roff=1e12
Sset_h caph seth set 0 bench_switch
Sset_l capl setl set 0 bench_switch
Scmp_h caph inp cmp 0 bench_switch
Scmp_l capl inn cmp 0 bench_switch
Vseth seth 0 PWL(0 0.9995 500n 0.9995 500.5n 1.0005)
Vsetl setl 0 PWL(0 1.0005 500n 1.0005 500.5n 0.9995)

* two slots of 500 ns timed as in the k2 bench
Vaz azc 0 PWL(0 1 249n 1 249.5n 0 550n 0 550.5n 1 749n 1 749.5n 0)
Baz az 0 V = v(vdd) * v(azc)
Vset set 0 PWL(0 1 240n 1 240.5n 0 500n 0 500.5n 1 740n 1 740.5n 0)
Vcmp cmp 0 PWL(0 0 250n 0 250.5n 1 300n 1 300.5n 0 750n 0 750.5n 1 800n 1 800.5n 0)
Vlatch latchc 0 PWL(0 0 300n 0 300.5n 1 750n 1 750.5n 0 800n 0 800.5n 1)
Blatch latch 0 V = v(vdd) * v(latchc)

.control
set num_threads=1
option reltol=1e-4
save v(hsr)
tran 0.1n 860n 0 2n
let reached = time[length(time) - 1]
if reached lt 859n
  echo sense: the transient stopped at $&reached s
else
  let below = -1
  let above = -1
  meas tran below find v(hsr) at=350n
  meas tran above find v(hsr) at=850n
  echo hsr_below_v = $&below
  echo hsr_above_v = $&above
end
.endc
.end
