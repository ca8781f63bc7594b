* bias mirror of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: python -m sizer netlist --sizes design/sizes.toml --cell bias_mirror --template sizer/templates/bias_mirror.spice.j2 --out netlist/bias_mirror.spice
* sizes: design/sizes.toml
* template: sizer/templates/bias_mirror.spice.j2
* derived mos.mpcb: l = 1.6 um from W4/L4 = W8/(4 L8) with W8/L8 of mos.mpr (10/2)
.subckt bias_mirror iref ib_a ib_b ich_a ich_b ik2 ivr isf pd vdd vss
* nmos reference, cascode biased by the drop across rn
XRN iref vbn vss rppd w=0.5u l=68u b=0
XMNC vbn iref nr vss sg13_hv_nmos w=1u l=2u ng=1 m=5
XMNR nr vbn vss vss sg13_hv_nmos w=1u l=2u ng=1 m=5
* nmos copies into the pmos reference and the pmos cascode bias
XMNAC vbp iref na vss sg13_hv_nmos w=1u l=2u ng=1 m=5
XMNA na vbn vss vss sg13_hv_nmos w=1u l=2u ng=1 m=5
XMNBC vcp iref nb vss sg13_hv_nmos w=1u l=2u ng=1 m=5
XMNB nb vbn vss vss sg13_hv_nmos w=1u l=2u ng=1 m=5
* pmos reference and its cascode bias, W4/L4 = W8/(4 L8)
XMPR pr vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=5
XMPRC vbp vcp pr vdd sg13_hv_pmos w=2u l=2u ng=1 m=5
XMPCB vcp vcp vdd vdd sg13_hv_pmos w=2u l=1.6u ng=1 m=1
* outputs
XMPIB_A pib_a vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=5
XMPIB_AC ib_a vcp pib_a vdd sg13_hv_pmos w=2u l=2u ng=1 m=5
XMPIB_B pib_b vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=5
XMPIB_BC ib_b vcp pib_b vdd sg13_hv_pmos w=2u l=2u ng=1 m=5
XMPICH_A pich_a vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=3
XMPICH_AC ich_a vcp pich_a vdd sg13_hv_pmos w=2u l=2u ng=1 m=3
XMPICH_B pich_b vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=3
XMPICH_BC ich_b vcp pich_b vdd sg13_hv_pmos w=2u l=2u ng=1 m=3
XMPIK2 pik2 vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=5
XMPIK2C ik2 vcp pik2 vdd sg13_hv_pmos w=2u l=2u ng=1 m=5
XMPIVR pivr vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=5
XMPIVRC ivr vcp pivr vdd sg13_hv_pmos w=2u l=2u ng=1 m=5
XMPISF pisf vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=5
XMPISFC isf vcp pisf vdd sg13_hv_pmos w=2u l=2u ng=1 m=5
* power-down: every mirror gate to its rail
XMPDN pdb pd vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMPDP pdb pd vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XMKN1 vbn pd vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMKN2 iref pd vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMKP1 vbp pdb vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XMKP2 vcp pdb vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
.ends
