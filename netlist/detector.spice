* slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: python -m sizer netlist --sizes design/sizes.toml --cell detector --template sizer/templates/detector.spice.j2 --out netlist/detector.spice
* sizes: design/sizes.toml
* template: sizer/templates/detector.spice.j2
.subckt detector canh canl iref pd dir swap az cmp latch clear arm hsr htd seen vdd vss
Xbias iref ib_a ib_b ich_a ich_b ik2 ivr voff pd vdd vss bias_mirror
Xreference ivr voff vss reference
Xdifferentiator canh canl chf clf voff vdd vss differentiator

* path b sees the other line, whose pulse has the other sign
XMDN dirb dir vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMDP dirb dir vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
Xselect_a chf clf voff dir swap inp_a inn_a vdd vss input_selector
Xselect_b clf chf voff dirb swap inp_b inn_b vdd vss input_selector
Xk1_a inp_a inn_a vss out_a ib_a pd vdd vss k1
Xk1_b inp_b inn_b vss out_b ib_b pd vdd vss k1

Xcharge ich_a ich_b out_a out_b dir swap clear cmp pd caph capl vdd vss charge
Xk2 caph capl az latch hsr ik2 pd vdd vss k2
Xdelay out_a out_b swap arm pd htd seen vdd vss delay_latch
.ends
