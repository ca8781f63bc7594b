* delay latch of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: {{ generated.command }}
* sizes: {{ generated.sizes }}
* template: {{ generated.template }}
.subckt delay_latch out_a out_b swap arm pd htd seen vdd vss
{%- macro nmos(name, d, g, s, size) %}
XM{{ name }} {{ d }} {{ g }} {{ s }} vss sg13_hv_nmos w={{ mos[size].w }}u l={{ mos[size].l }}u ng={{ mos[size].ng }} m={{ mos[size].m }}
{%- endmacro %}
{%- macro pmos(name, d, g, s, size) %}
XM{{ name }} {{ d }} {{ g }} {{ s }} vdd sg13_hv_pmos w={{ mos[size].w }}u l={{ mos[size].l }}u ng={{ mos[size].ng }} m={{ mos[size].m }}
{%- endmacro %}
{%- macro inverter(name, input, output) %}
{{- nmos("N" ~ name, output, input, "vss", "mn") }}
{{- pmos("P" ~ name, output, input, "vdd", "mp") }}
{%- endmacro %}
{%- macro nand(name, a, b, output) %}
{{- nmos("N" ~ name ~ "A", output, a, name|lower ~ "_n", "mns") }}
{{- nmos("N" ~ name ~ "B", name|lower ~ "_n", b, "vss", "mns") }}
{{- pmos("P" ~ name ~ "A", output, a, "vdd", "mp") }}
{{- pmos("P" ~ name ~ "B", output, b, "vdd", "mp") }}
{%- endmacro %}
{%- macro nor(name, a, b, output) %}
{{- nmos("N" ~ name ~ "A", output, a, "vss", "mn") }}
{{- nmos("N" ~ name ~ "B", output, b, "vss", "mn") }}
{{- pmos("P" ~ name ~ "A", output, a, name|lower ~ "_p", "mps") }}
{{- pmos("P" ~ name ~ "B", name|lower ~ "_p", b, "vdd", "mps") }}
{%- endmacro %}
{%- macro gate(name, a, b, clock, clockb) %}
{{- nmos("N" ~ name, a, clock, b, "mtn") }}
{{- pmos("P" ~ name, a, clockb, b, "mtp") }}
{%- endmacro %}

* input buffers, one load on each K1 output
{{- inverter("IA", "out_a", "outn_a") }}
{{- inverter("IB", "out_b", "outn_b") }}
{{- inverter("IS", "swap", "swapb") }}

* swap undone: with swap low path a measures canh
{{- gate("HA", "hn", "outn_a", "swapb", "swap") }}
{{- gate("HB", "hn", "outn_b", "swap", "swapb") }}
{{- gate("LA", "ln", "outn_a", "swap", "swapb") }}
{{- gate("LB", "ln", "outn_b", "swapb", "swap") }}
{{- inverter("RH", "hn", "h") }}
{{- inverter("RL", "ln", "l") }}

* arbiter: qh falls when canh's pulse starts first, ql when canl's does, both high while neither
* pulse is on. h and l drive nothing else, and qh and ql carry equal loads, because any imbalance
* moves the decision point
{{- nand("AH", "h", "ql", "qh") }}
{{- nand("AL", "l", "qh", "ql") }}
{{- inverter("QH", "qh", "qhn") }}
{{- inverter("QL", "ql", "qln") }}

* clock: the later of the two pulse starts, delayed until the arbiter has settled
{{- inverter("CH", "hn", "hc") }}
{{- inverter("CL", "ln", "lc") }}
{{- nand("CK", "hc", "lc", "ck1") }}
{{- inverter("CK2", "ck1", "ck2") }}
{{- inverter("CK3", "ck2", "ck3") }}
{{- inverter("CK4", "ck3", "ck") }}
{{- inverter("CK5", "ck", "ckb") }}

* flip-flop, master open while ck is low. htd = qh: canh late. pd clears the slave
{{- gate("M1", "qhn", "m1", "ckb", "ck") }}
{{- inverter("M2", "m1", "m2") }}
{{- inverter("M3", "m2", "m3") }}
{{- gate("M4", "m3", "m1", "ck", "ckb") }}
{{- gate("S1", "m2", "s1", "ck", "ckb") }}
{{- inverter("S2", "s1", "s2") }}
{{- nor("S3", "s2", "pd", "s3") }}
{{- gate("S4", "s3", "s1", "ckb", "ck") }}
{{- inverter("O1", "s2", "htd") }}

* fired latches: set by the level of a K1 output, held low while arm is high, so that a pulse that
* outlasts arm still sets its latch when arm falls
{{- nor("FA1", "arm", "firedb_a", "fired_a") }}
{{- nor("FA2", "out_a", "fired_a", "firedb_a") }}
{{- nor("FB1", "arm", "firedb_b", "fired_b") }}
{{- nor("FB2", "out_b", "fired_b", "firedb_b") }}
{{- nand("SN", "fired_a", "fired_b", "seenb") }}
{{- inverter("SO", "seenb", "seen") }}
.ends
