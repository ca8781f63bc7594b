* small latch for the logic capacitance tests: three inverters and a bias device that holds its state
.subckt delay_latch a d vdd vss
{%- macro inverter(name, input, output) %}
XMN{{ name }} {{ output }} {{ input }} vss vss sg13_hv_nmos w={{ mos.mn.w }}u l={{ mos.mn.l }}u ng={{ mos.mn.ng }} m={{ mos.mn.m }}
XMP{{ name }} {{ output }} {{ input }} vdd vdd sg13_hv_pmos w={{ mos.mp.w }}u l={{ mos.mp.l }}u ng={{ mos.mp.ng }} m={{ mos.mp.m }}
{%- endmacro %}
{{- inverter("1", "a", "b") }}
{{- inverter("2", "b", "c") }}
{{- inverter("3", "c", "d") }}
XMW d vss vss vss sg13_hv_nmos w={{ mos.mw.w }}u l={{ mos.mw.l }}u ng={{ mos.mw.ng }} m={{ mos.mw.m }}
.ends
