* charge circuit of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: python -m sizer netlist --sizes design/sizes.toml --cell charge --template sizer/templates/charge.spice.j2 --out netlist/charge.spice
* sizes: design/sizes.toml
* template: sizer/templates/charge.spice.j2
* charge capacitors: 1 pF
* derived cap.ch_rd: 25.765 um square for 1 pF at cap_typ (999.9 fF)
* derived cap.cl_rd: 25.765 um square for 1 pF at cap_typ (999.9 fF)
* derived cap.ch_dr: 25.765 um square for 1 pF at cap_typ (999.9 fF)
* derived cap.cl_dr: 25.765 um square for 1 pF at cap_typ (999.9 fF)
* derived mos.mkd: w = 0.3 um, l = 0.6 um, half of mos.mk (W2 = W1/2, L2 = L1)
.subckt charge ich_a ich_b out_a out_b dir swap clear cmp pd caph capl vdd vss

* control inverters
XMNSW swapb swap vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPSW swapb swap vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNDIR dirb dir vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPDIR dirb dir vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNCMP cmpb cmp vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPCMP cmpb cmp vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNOA outb_a out_a vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPOA outb_a out_a vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNOB outb_b out_b vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPOB outb_b out_b vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1

* steering pairs: out high steers ich into q, out low into a diode near the middle of the
* capacitor range. ich stays at the source-gate voltage of the conducting switch in both states
* until the capacitor comes within a saturation voltage of it. the wells are at vdd, because a
* well at ich would be forward biased by a capacitor above it
XMSCA q_a outb_a ich_a vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMSDA dump_a out_a ich_a vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMDA dump_a dump_a vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XMSCB q_b outb_b ich_b vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMSDB dump_b out_b ich_b vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMDB dump_b dump_b vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1

* line select: path a measures canh with swap low
XMNAH q_a swapb line_h vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPAH q_a swap line_h vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNAL q_a swap line_l vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPAL q_a swapb line_l vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNBL q_b swapb line_l vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPBL q_b swap line_l vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNBH q_b swap line_h vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPBH q_b swapb line_h vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1

* pair select: dir high is recessive to dominant
XMNHRD line_h dir ch_rd vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPHRD line_h dirb ch_rd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNLRD line_l dir cl_rd vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPLRD line_l dirb cl_rd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNHDR line_h dirb ch_dr vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPHDR line_h dir ch_dr vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNLDR line_l dirb cl_dr vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPLDR line_l dir cl_dr vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1

* to K2
XMNCH line_h cmp caph vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPCH line_h cmpb caph vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNCL line_l cmp capl vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPCL line_l cmpb capl vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
* clr_rd = clear dir + pd. the dummies follow the switches through one more inverter,
* so that they take up their charge only after the switches have opened
XMNARD clrb_rd clear k_rd vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMNBRD k_rd dir vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMNCRD clrb_rd pd vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPARD j_rd clear vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMPBRD j_rd dir vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMPCRD clrb_rd pd j_rd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNKRD clr_rd clrb_rd vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPKRD clr_rd clrb_rd vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNJRD dummy_rd clr_rd vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPJRD dummy_rd clr_rd vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
* clr_dr = clear dirb + pd. the dummies follow the switches through one more inverter,
* so that they take up their charge only after the switches have opened
XMNADR clrb_dr clear k_dr vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMNBDR k_dr dirb vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMNCDR clrb_dr pd vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPADR j_dr clear vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMPBDR j_dr dirb vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMPCDR clrb_dr pd j_dr vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNKDR clr_dr clrb_dr vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPKDR clr_dr clrb_dr vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNJDR dummy_dr clr_dr vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPJDR dummy_dr clr_dr vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1

* discharge switches, each with a dummy of half its width driven in antiphase
XMKCH_RD ch_rd clr_rd vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMKDCH_RD ch_rd dummy_rd ch_rd vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMKCL_RD cl_rd clr_rd vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMKDCL_RD cl_rd dummy_rd cl_rd vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMKCH_DR ch_dr clr_dr vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMKDCH_DR ch_dr dummy_dr ch_dr vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMKCL_DR cl_dr clr_dr vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMKDCL_DR cl_dr dummy_dr cl_dr vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1

* charge capacitors, bottom plates at vss
XCH_RD ch_rd vss cap_cmim w=25.765u l=25.765u
XCL_RD cl_rd vss cap_cmim w=25.765u l=25.765u
XCH_DR ch_dr vss cap_cmim w=25.765u l=25.765u
XCL_DR cl_dr vss cap_cmim w=25.765u l=25.765u
.ends
