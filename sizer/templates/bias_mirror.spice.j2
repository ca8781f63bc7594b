* bias mirror of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: {{ generated.command }}
* sizes: {{ generated.sizes }}
* template: {{ generated.template }}
{% for line in generated.derived %}* derived {{ line }}
{% endfor -%}
.subckt bias_mirror iref ib_a ib_b ich_a ich_b ik2 ivr isf pd vdd vss
* nmos reference, cascode biased by the drop across rn
XRN iref vbn vss rppd w={{ res.rn.w }}u l={{ res.rn.l }}u b={{ res.rn.b }}
XMNC vbn iref nr vss sg13_hv_nmos w={{ mos.mnc.w }}u l={{ mos.mnc.l }}u ng={{ mos.mnc.ng }} m={{ mos.mnc.m }}
XMNR nr vbn vss vss sg13_hv_nmos w={{ mos.mnr.w }}u l={{ mos.mnr.l }}u ng={{ mos.mnr.ng }} m={{ mos.mnr.m }}
* nmos copies into the pmos reference and the pmos cascode bias
XMNAC vbp iref na vss sg13_hv_nmos w={{ mos.mnac.w }}u l={{ mos.mnac.l }}u ng={{ mos.mnac.ng }} m={{ mos.mnac.m }}
XMNA na vbn vss vss sg13_hv_nmos w={{ mos.mna.w }}u l={{ mos.mna.l }}u ng={{ mos.mna.ng }} m={{ mos.mna.m }}
XMNBC vcp iref nb vss sg13_hv_nmos w={{ mos.mnbc.w }}u l={{ mos.mnbc.l }}u ng={{ mos.mnbc.ng }} m={{ mos.mnbc.m }}
XMNB nb vbn vss vss sg13_hv_nmos w={{ mos.mnb.w }}u l={{ mos.mnb.l }}u ng={{ mos.mnb.ng }} m={{ mos.mnb.m }}
* pmos reference and its cascode bias, W4/L4 = W8/(4 L8)
XMPR pr vbp vdd vdd sg13_hv_pmos w={{ mos.mpr.w }}u l={{ mos.mpr.l }}u ng={{ mos.mpr.ng }} m={{ mos.mpr.m }}
XMPRC vbp vcp pr vdd sg13_hv_pmos w={{ mos.mprc.w }}u l={{ mos.mprc.l }}u ng={{ mos.mprc.ng }} m={{ mos.mprc.m }}
XMPCB vcp vcp vdd vdd sg13_hv_pmos w={{ mos.mpcb.w }}u l={{ mos.mpcb.l }}u ng={{ mos.mpcb.ng }} m={{ mos.mpcb.m }}
* outputs
{% for pin, name in [("ib_a", "mpk1"), ("ib_b", "mpk1"), ("ich_a", "mpch"), ("ich_b", "mpch"), ("ik2", "mpk2"), ("ivr", "mpvr"), ("isf", "mpsf")] -%}
XMP{{ pin | upper }} p{{ pin }} vbp vdd vdd sg13_hv_pmos w={{ mos[name].w }}u l={{ mos[name].l }}u ng={{ mos[name].ng }} m={{ mos[name].m }}
XMP{{ pin | upper }}C {{ pin }} vcp p{{ pin }} vdd sg13_hv_pmos w={{ mos[name ~ "c"].w }}u l={{ mos[name ~ "c"].l }}u ng={{ mos[name ~ "c"].ng }} m={{ mos[name ~ "c"].m }}
{% endfor -%}
* power-down: every mirror gate to its rail
XMPDN pdb pd vss vss sg13_hv_nmos w={{ mos.mpdn.w }}u l={{ mos.mpdn.l }}u ng={{ mos.mpdn.ng }} m={{ mos.mpdn.m }}
XMPDP pdb pd vdd vdd sg13_hv_pmos w={{ mos.mpdp.w }}u l={{ mos.mpdp.l }}u ng={{ mos.mpdp.ng }} m={{ mos.mpdp.m }}
XMKN1 vbn pd vss vss sg13_hv_nmos w={{ mos.mkn.w }}u l={{ mos.mkn.l }}u ng={{ mos.mkn.ng }} m={{ mos.mkn.m }}
XMKN2 iref pd vss vss sg13_hv_nmos w={{ mos.mkn.w }}u l={{ mos.mkn.l }}u ng={{ mos.mkn.ng }} m={{ mos.mkn.m }}
XMKP1 vbp pdb vdd vdd sg13_hv_pmos w={{ mos.mkp.w }}u l={{ mos.mkp.l }}u ng={{ mos.mkp.ng }} m={{ mos.mkp.m }}
XMKP2 vcp pdb vdd vdd sg13_hv_pmos w={{ mos.mkp.w }}u l={{ mos.mkp.l }}u ng={{ mos.mkp.ng }} m={{ mos.mkp.m }}
.ends
