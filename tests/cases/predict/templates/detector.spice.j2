* small detector for the logic capacitance tests: an inverter of its own and two latches
.subckt detector a d vdd vss
XMN b a vss vss sg13_hv_nmos w={{ mos.mn.w }}u l={{ mos.mn.l }}u ng={{ mos.mn.ng }} m={{ mos.mn.m }}
XMP b a vdd vdd sg13_hv_pmos w={{ mos.mp.w }}u l={{ mos.mp.l }}u ng={{ mos.mp.ng }} m={{ mos.mp.m }}
Xfirst b c vdd vss delay_latch
Xsecond c d vdd vss delay_latch
.ends
