* clocked comparator K2 of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: {{ generated.command }}
* sizes: {{ generated.sizes }}
* template: {{ generated.template }}
* offset storage: {{ design.stage1_pf }} pF, {{ design.stage2_pf }} pF and {{ design.stage3_pf }} pF on each side
{% for line in generated.derived %}* derived {{ line }}
{% endfor -%}
.subckt k2 inp inn az latch hsr ik2 pd vdd vss
{%- macro nmos(name, d, g, s, size) %}
XM{{ name }} {{ d }} {{ g }} {{ s }} vss sg13_hv_nmos w={{ mos[size].w }}u l={{ mos[size].l }}u ng={{ mos[size].ng }} m={{ mos[size].m }}
{%- endmacro %}
{%- macro pmos(name, d, g, s, b, size) %}
XM{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_hv_pmos w={{ mos[size].w }}u l={{ mos[size].l }}u ng={{ mos[size].ng }} m={{ mos[size].m }}
{%- endmacro %}
{%- macro inverter(name, input, output) %}
{{- nmos("N" ~ name, output, input, "vss", "mln") }}
{{- pmos("P" ~ name, output, input, "vdd", "vdd", "mlp") }}
{%- endmacro %}
{%- macro stage(n, left_a, left_b) %}
* stage {{ n }}
XC{{ n }}A g{{ n }}a {{ left_a }} cap_cmim w={{ cap["cs" ~ n].w }}u l={{ cap["cs" ~ n].l }}u
XC{{ n }}B g{{ n }}b {{ left_b }} cap_cmim w={{ cap["cs" ~ n].w }}u l={{ cap["cs" ~ n].l }}u
{{- pmos("T" ~ n, "s" ~ n, "vbp", "vdd", "vdd", "mt" ~ n) }}
{{- pmos("P" ~ n ~ "A", "o" ~ n ~ "a", "g" ~ n ~ "a", "s" ~ n, "s" ~ n, "mp" ~ n) }}
{{- pmos("P" ~ n ~ "B", "o" ~ n ~ "b", "g" ~ n ~ "b", "s" ~ n, "s" ~ n, "mp" ~ n) }}
{{- nmos("L" ~ n ~ "A", "o" ~ n ~ "a", "vdd", "vss", "ml" ~ n) }}
{{- nmos("L" ~ n ~ "B", "o" ~ n ~ "b", "vdd", "vss", "ml" ~ n) }}
{{- nmos("K" ~ n ~ "A", "o" ~ n ~ "a", "o" ~ n ~ "a", "o" ~ n ~ "b", "mc") }}
{{- nmos("K" ~ n ~ "B", "o" ~ n ~ "b", "o" ~ n ~ "b", "o" ~ n ~ "a", "mc") }}
{{- nmos("S" ~ n ~ "A", "o" ~ n ~ "a", "azi", "g" ~ n ~ "a", "ms") }}
{{- nmos("S" ~ n ~ "B", "o" ~ n ~ "b", "azi", "g" ~ n ~ "b", "ms") }}
{%- endmacro %}

* bias: ik2 into an nmos diode, mirrored into the pmos reference
{{- nmos("BN", "ik2", "ik2", "vss", "mbn") }}
{{- nmos("BR", "vbp", "ik2", "vss", "mbr") }}
{{- pmos("BP", "vbp", "vbp", "vdd", "vdd", "mbp") }}

* power-down: mirror gates to their rails
{{- inverter("PD", "pd", "pdb") }}
{{- nmos("PDN", "ik2", "pd", "vss", "mpdn") }}
{{- pmos("PDP", "vbp", "pdb", "vdd", "vdd", "mpdp") }}

* control buffers
{{- inverter("AZ1", "az", "azn") }}
{{- inverter("AZ2", "azn", "azi") }}
{{- inverter("LA1", "latch", "latn") }}
{{- inverter("LA2", "latn", "lt") }}
{{- inverter("LA3", "lt", "ltb") }}

* common level of the inputs during auto-zero, from a scaled replica of one side of stage 1
{{- pmos("TR", "vcm", "vbp", "vdd", "vdd", "mtr") }}
{{- nmos("LR", "vcm", "vdd", "vss", "mlr") }}
{{- pmos("CV", "vdd", "vcm", "vdd", "vdd", "mcv") }}
{{- nmos("IA", "inp", "azi", "vcm", "ms") }}
{{- nmos("IB", "inn", "azi", "vcm", "ms") }}

* three stages, each a pmos pair in a well of its own tied to its sources, loads in the linear
* region, diode clamps across the outputs, and an auto-zero switch from each drain to its own gate.
* the common part of the switch charge is rejected by the next pair, so the switches have no
* dummies, whose own mismatch would add to the offset
{{ stage(1, "inp", "inn") }}
{{ stage(2, "o1a", "o1b") }}
{{ stage(3, "o2a", "o2b") }}

* output stage: a pmos pair into linear loads while latch is low, a cross-coupled latch while
* it is high. switches cut the pair and its loads off the latch, because the pmos would carry
* current from the high node to the low one through the shared source, and the long loads would
* dump their channel charge into the latch nodes as it starts. the tail current is steered to vss
* while the latch holds, so that the mirror gate vbp sees no step
{{- pmos("T4", "t4", "vbp", "vdd", "vdd", "mt4") }}
{{- pmos("E4", "s4", "lt", "t4", "vdd", "me4") }}
{{- pmos("F4", "vss", "ltb", "t4", "vdd", "me4") }}
{{- pmos("P4A", "d4a", "o3a", "s4", "s4", "mp4") }}
{{- pmos("P4B", "d4b", "o3b", "s4", "s4", "mp4") }}
{{- nmos("W4A", "la", "ltb", "d4a", "mw4") }}
{{- nmos("W4B", "lb", "ltb", "d4b", "mw4") }}
{{- nmos("L4A", "d4a", "vdd", "vss", "ml4") }}
{{- nmos("L4B", "d4b", "vdd", "vss", "ml4") }}
{{- nmos("XNA", "la", "lb", "xn", "mxn") }}
{{- nmos("XNB", "lb", "la", "xn", "mxn") }}
{{- nmos("EN", "xn", "en", "vss", "men") }}
{{- pmos("XPA", "la", "lb", "xp", "vdd", "mxp") }}
{{- pmos("XPB", "lb", "la", "xp", "vdd", "mxp") }}
{{- pmos("EP", "xp", "enb", "vdd", "vdd", "mep") }}

* the latch is off during az and its nodes are pulled to vss, so that the next comparison starts
* from equal nodes and not from the last decision. it is armed while latch is low and disarmed
* by az, so that after an auto-zero that no comparison follows it does not decide from equal
* nodes. hsr is held by the NOR latch meanwhile
{{- nmos("NA1", "armedb", "ltb", "vss", "mln") }}
{{- nmos("NA2", "armedb", "armed", "vss", "mln") }}
{{- pmos("PA1", "na", "ltb", "vdd", "vdd", "mlp") }}
{{- pmos("PA2", "armedb", "armed", "na", "vdd", "mlp") }}
{{- nmos("NB1", "armed", "azi", "vss", "mln") }}
{{- nmos("NB2", "armed", "armedb", "vss", "mln") }}
{{- pmos("PB1", "nb", "azi", "vdd", "vdd", "mlp") }}
{{- pmos("PB2", "armed", "armedb", "nb", "vdd", "mlp") }}
{{- nmos("NE1", "enb", "lt", "ne1", "mln") }}
{{- nmos("NE2", "ne1", "armed", "ne2", "mln") }}
{{- nmos("NE3", "ne2", "azn", "vss", "mln") }}
{{- pmos("PE1", "enb", "lt", "vdd", "vdd", "mlp") }}
{{- pmos("PE2", "enb", "armed", "vdd", "vdd", "mlp") }}
{{- pmos("PE3", "enb", "azn", "vdd", "vdd", "mlp") }}
{{- inverter("EN", "enb", "en") }}
{{- nmos("ZA", "la", "azi", "vss", "mln") }}
{{- nmos("ZB", "lb", "azi", "vss", "mln") }}

* hsr: NOR latch, set by lb and reset by la or pd. la and lb reach it through two inverters each,
* because the gate load of a NOR input depends on the state of the latch, and a latch node that
* saw the last decision would tip the next one. they reach it only while the latch is on, because
* the output stage may swing past the gate threshold while it amplifies
{{- inverter("BA1", "la", "lan") }}
{{- inverter("BA2", "lan", "las") }}
{{- inverter("BB1", "lb", "lbn") }}
{{- inverter("BB2", "lbn", "lbs") }}
{{- nmos("QN1", "q", "las", "qn1", "mln") }}
{{- nmos("QN2", "qn1", "en", "vss", "mln") }}
{{- nmos("QN3", "q", "pd", "vss", "mln") }}
{{- nmos("QN4", "q", "qb", "vss", "mln") }}
{{- pmos("QP1", "qp1", "las", "vdd", "vdd", "mlp") }}
{{- pmos("QP2", "qp1", "en", "vdd", "vdd", "mlp") }}
{{- pmos("QP3", "qp2", "pd", "qp1", "vdd", "mlp") }}
{{- pmos("QP4", "q", "qb", "qp2", "vdd", "mlp") }}
{{- nmos("RN1", "qb", "lbs", "rn1", "mln") }}
{{- nmos("RN2", "rn1", "en", "vss", "mln") }}
{{- nmos("RN3", "qb", "vss", "vss", "mln") }}
{{- nmos("RN4", "qb", "q", "vss", "mln") }}
{{- pmos("RP1", "rp1", "lbs", "vdd", "vdd", "mlp") }}
{{- pmos("RP2", "rp1", "en", "vdd", "vdd", "mlp") }}
{{- pmos("RP3", "rp2", "vss", "rp1", "vdd", "mlp") }}
{{- pmos("RP4", "qb", "q", "rp2", "vdd", "mlp") }}
{{- inverter("H1", "q", "qn") }}
{{- inverter("H2", "qn", "hsr") }}
.ends
