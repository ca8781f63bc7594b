* charge circuit of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: {{ generated.command }}
* sizes: {{ generated.sizes }}
* template: {{ generated.template }}
* charge capacitors: {{ design.capacitance_pf }} pF
{% for line in generated.derived %}* derived {{ line }}
{% endfor -%}
.subckt charge ich_a ich_b out_a out_b dir swap clear cmp pd caph capl vdd vss
{%- macro inverter(name, input, output) %}
XMN{{ name }} {{ output }} {{ input }} vss vss sg13_hv_nmos w={{ mos.mln.w }}u l={{ mos.mln.l }}u ng={{ mos.mln.ng }} m={{ mos.mln.m }}
XMP{{ name }} {{ output }} {{ input }} vdd vdd sg13_hv_pmos w={{ mos.mlp.w }}u l={{ mos.mlp.l }}u ng={{ mos.mlp.ng }} m={{ mos.mlp.m }}
{%- endmacro %}
{%- macro gate(name, a, b, on, onb) %}
XMN{{ name }} {{ a }} {{ on }} {{ b }} vss sg13_hv_nmos w={{ mos.mtn.w }}u l={{ mos.mtn.l }}u ng={{ mos.mtn.ng }} m={{ mos.mtn.m }}
XMP{{ name }} {{ a }} {{ onb }} {{ b }} vdd sg13_hv_pmos w={{ mos.mtp.w }}u l={{ mos.mtp.l }}u ng={{ mos.mtp.ng }} m={{ mos.mtp.m }}
{%- endmacro %}
{%- macro clear_gate(pair, select) %}
* clr_{{ pair }} = clear {{ select }} + pd. the dummies follow the switches through one more inverter,
* so that they take up their charge only after the switches have opened
XMNA{{ pair | upper }} clrb_{{ pair }} clear k_{{ pair }} vss sg13_hv_nmos w={{ mos.mln.w }}u l={{ mos.mln.l }}u ng={{ mos.mln.ng }} m={{ mos.mln.m }}
XMNB{{ pair | upper }} k_{{ pair }} {{ select }} vss vss sg13_hv_nmos w={{ mos.mln.w }}u l={{ mos.mln.l }}u ng={{ mos.mln.ng }} m={{ mos.mln.m }}
XMNC{{ pair | upper }} clrb_{{ pair }} pd vss vss sg13_hv_nmos w={{ mos.mln.w }}u l={{ mos.mln.l }}u ng={{ mos.mln.ng }} m={{ mos.mln.m }}
XMPA{{ pair | upper }} j_{{ pair }} clear vdd vdd sg13_hv_pmos w={{ mos.mlp.w }}u l={{ mos.mlp.l }}u ng={{ mos.mlp.ng }} m={{ mos.mlp.m }}
XMPB{{ pair | upper }} j_{{ pair }} {{ select }} vdd vdd sg13_hv_pmos w={{ mos.mlp.w }}u l={{ mos.mlp.l }}u ng={{ mos.mlp.ng }} m={{ mos.mlp.m }}
XMPC{{ pair | upper }} clrb_{{ pair }} pd j_{{ pair }} vdd sg13_hv_pmos w={{ mos.mlp.w }}u l={{ mos.mlp.l }}u ng={{ mos.mlp.ng }} m={{ mos.mlp.m }}
{{- inverter("K" ~ pair | upper, "clrb_" ~ pair, "clr_" ~ pair) }}
{{- inverter("J" ~ pair | upper, "clr_" ~ pair, "dummy_" ~ pair) }}
{%- endmacro %}
{%- macro discharge(cap, pair) %}
XMK{{ cap | upper }} {{ cap }} clr_{{ pair }} vss vss sg13_hv_nmos w={{ mos.mk.w }}u l={{ mos.mk.l }}u ng={{ mos.mk.ng }} m={{ mos.mk.m }}
XMKD{{ cap | upper }} {{ cap }} dummy_{{ pair }} {{ cap }} vss sg13_hv_nmos w={{ mos.mkd.w }}u l={{ mos.mkd.l }}u ng={{ mos.mkd.ng }} m={{ mos.mkd.m }}
{%- endmacro %}

* control inverters
{{- inverter("SW", "swap", "swapb") }}
{{- inverter("DIR", "dir", "dirb") }}
{{- inverter("CMP", "cmp", "cmpb") }}
{{- inverter("OA", "out_a", "outb_a") }}
{{- inverter("OB", "out_b", "outb_b") }}

* steering pairs: out high steers ich into q, out low into a diode near the middle of the
* capacitor range. ich stays at the source-gate voltage of the conducting switch in both states
* until the capacitor comes within a saturation voltage of it. the wells are at vdd, because a
* well at ich would be forward biased by a capacitor above it
{%- for path in ("a", "b") %}
XMSC{{ path | upper }} q_{{ path }} outb_{{ path }} ich_{{ path }} vdd sg13_hv_pmos w={{ mos.ms.w }}u l={{ mos.ms.l }}u ng={{ mos.ms.ng }} m={{ mos.ms.m }}
XMSD{{ path | upper }} dump_{{ path }} out_{{ path }} ich_{{ path }} vdd sg13_hv_pmos w={{ mos.ms.w }}u l={{ mos.ms.l }}u ng={{ mos.ms.ng }} m={{ mos.ms.m }}
XMD{{ path | upper }} dump_{{ path }} dump_{{ path }} vss vss sg13_hv_nmos w={{ mos.md.w }}u l={{ mos.md.l }}u ng={{ mos.md.ng }} m={{ mos.md.m }}
{%- endfor %}

* line select: path a measures canh with swap low
{{- gate("AH", "q_a", "line_h", "swapb", "swap") }}
{{- gate("AL", "q_a", "line_l", "swap", "swapb") }}
{{- gate("BL", "q_b", "line_l", "swapb", "swap") }}
{{- gate("BH", "q_b", "line_h", "swap", "swapb") }}

* pair select: dir high is recessive to dominant
{{- gate("HRD", "line_h", "ch_rd", "dir", "dirb") }}
{{- gate("LRD", "line_l", "cl_rd", "dir", "dirb") }}
{{- gate("HDR", "line_h", "ch_dr", "dirb", "dir") }}
{{- gate("LDR", "line_l", "cl_dr", "dirb", "dir") }}

* to K2
{{- gate("CH", "line_h", "caph", "cmp", "cmpb") }}
{{- gate("CL", "line_l", "capl", "cmp", "cmpb") }}

{{- clear_gate("rd", "dir") }}
{{- clear_gate("dr", "dirb") }}

* discharge switches, each with a dummy of half its width driven in antiphase
{{- discharge("ch_rd", "rd") }}
{{- discharge("cl_rd", "rd") }}
{{- discharge("ch_dr", "dr") }}
{{- discharge("cl_dr", "dr") }}

* charge capacitors, bottom plates at vss
XCH_RD ch_rd vss cap_cmim w={{ cap.ch_rd.w }}u l={{ cap.ch_rd.l }}u
XCL_RD cl_rd vss cap_cmim w={{ cap.cl_rd.w }}u l={{ cap.cl_rd.l }}u
XCH_DR ch_dr vss cap_cmim w={{ cap.ch_dr.w }}u l={{ cap.ch_dr.l }}u
XCL_DR cl_dr vss cap_cmim w={{ cap.cl_dr.w }}u l={{ cap.cl_dr.l }}u
.ends
