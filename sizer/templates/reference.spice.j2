* voff reference of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: {{ generated.command }}
* sizes: {{ generated.sizes }}
* template: {{ generated.template }}
* decoupling: {{ design.decoupling_pf }} pF
{% for line in generated.derived %}* derived {{ line }}
{% endfor -%}
.subckt reference ivr voff vss
XRR ivr vss vss rppd w={{ res.rr.w }}u l={{ res.rr.l }}u b={{ res.rr.b }}
* follower in a well of its own, tied to its source
XMSF vss ivr voff voff sg13_hv_pmos w={{ mos.msf.w }}u l={{ mos.msf.l }}u ng={{ mos.msf.ng }} m={{ mos.msf.m }}
XCV voff vss cap_cmim w={{ cap.cv.w }}u l={{ cap.cv.l }}u
.ends
