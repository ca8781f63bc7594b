* voff reference of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: python -m sizer netlist --sizes design/sizes.toml --cell reference --template sizer/templates/reference.spice.j2 --out netlist/reference.spice
* sizes: design/sizes.toml
* template: sizer/templates/reference.spice.j2
* decoupling: 2 pF
* derived cap.cv: 36.46 um square for 2 pF at cap_typ (1999.8 fF)
.subckt reference ivr voff vss
XRR ivr vss vss rppd w=1u l=268u b=0
* follower in a well of its own, tied to its source
XMSF vss ivr voff voff sg13_hv_pmos w=20u l=2u ng=2 m=1
XCV voff vss cap_cmim w=36.46u l=36.46u
.ends
