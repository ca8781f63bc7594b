Bias mirror: output currents at VDD 3.0 and 3.6 V into the voltages of their loads, and the current in power-down
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../netlist/bias_mirror.spice

.param vdd=3.3

* highest voltage that each load puts on its output: K1's ibias pin, a charge capacitor at the
* end of a 100 ns pair plus its steering switch, K2's bias input, the voff resistor and voff
.param v_k1=1.5 v_charge=1.6 v_k2=1.5 v_ivr=0.9 v_isf=1.9

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref 0 iref_source 10u
Viref iref_source iref 0
Vib_a ib_a 0 {v_k1}
Vib_b ib_b 0 {v_k1}
Vich_a ich_a 0 {v_charge}
Vich_b ich_b 0 {v_charge}
Vik2 ik2 0 {v_k2}
Vivr ivr 0 {v_ivr}
Visf isf 0 {v_isf}
Xdut iref ib_a ib_b ich_a ich_b ik2 ivr isf pd vdd vss bias_mirror

.control
set num_threads=1
op
let own_ua = (-i(vdd) - i(vib_a) - i(vib_b) - i(vich_a) - i(vich_b) - i(vik2) - i(vivr) - i(visf) + i(viref)) * 1e6
print own_ua

foreach supply 3.0 3.6
  alter vdd dc = $supply
  op
  let ib_ua = i(vib_a) * 1e6
  print ib_ua
  let ib_ua = i(vib_b) * 1e6
  print ib_ua
  let ich_ua = i(vich_a) * 1e6
  print ich_ua
  let ich_ua = i(vich_b) * 1e6
  print ich_ua
  let ik2_ua = i(vik2) * 1e6
  print ik2_ua
  let ivr_ua = i(vivr) * 1e6
  print ivr_ua
  let isf_ua = i(visf) * 1e6
  print isf_ua
end

* headroom at 3.0 V: how far ib_a can rise above its load's voltage before its current falls by 1%
alter vdd dc = 3.0
op
let nominal = i(vib_a)
let limit = 0.99 * nominal
set limit = $&limit
dc vib_a 0.5 3.0 5m
meas dc edge find v(ib_a) when i(vib_a)=$limit fall=1
let headroom_v = edge - 1.5
print headroom_v

* power-down: the outside reference is switched off with pd
alter vdd dc = 3.6
alter vpd dc = 3.6
alter iref dc = 0
op
let pd_pa = (-i(vdd) + i(viref)) * 1e12
let pd_iref_pa = i(viref) * 1e12
print pd_pa pd_iref_pa
.endc
.end
