* K1 input selector of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: {{ generated.command }}
* sizes: {{ generated.sizes }}
* template: {{ generated.template }}
.subckt input_selector la lb voff dir swap inp inn vdd vss
* dir high: the pulse on la is positive. swap high: lb is measured
XMSWN swapb swap vss vss sg13_hv_nmos w={{ mos.mln.w }}u l={{ mos.mln.l }}u ng={{ mos.mln.ng }} m={{ mos.mln.m }}
XMSWP swapb swap vdd vdd sg13_hv_pmos w={{ mos.mlp.w }}u l={{ mos.mlp.l }}u ng={{ mos.mlp.ng }} m={{ mos.mlp.m }}
XMDIN dirb dir vss vss sg13_hv_nmos w={{ mos.mln.w }}u l={{ mos.mln.l }}u ng={{ mos.mln.ng }} m={{ mos.mln.m }}
XMDIP dirb dir vdd vdd sg13_hv_pmos w={{ mos.mlp.w }}u l={{ mos.mlp.l }}u ng={{ mos.mlp.ng }} m={{ mos.mlp.m }}
* positive pulse on the measured line: dir xor swap
XMXAN posx swapb dir vss sg13_hv_nmos w={{ mos.mln.w }}u l={{ mos.mln.l }}u ng={{ mos.mln.ng }} m={{ mos.mln.m }}
XMXAP posx swap dir vdd sg13_hv_pmos w={{ mos.mlp.w }}u l={{ mos.mlp.l }}u ng={{ mos.mlp.ng }} m={{ mos.mlp.m }}
XMXBN posx swap dirb vss sg13_hv_nmos w={{ mos.mln.w }}u l={{ mos.mln.l }}u ng={{ mos.mln.ng }} m={{ mos.mln.m }}
XMXBP posx swapb dirb vdd sg13_hv_pmos w={{ mos.mlp.w }}u l={{ mos.mlp.l }}u ng={{ mos.mlp.ng }} m={{ mos.mlp.m }}
XMPBN posb posx vss vss sg13_hv_nmos w={{ mos.mln.w }}u l={{ mos.mln.l }}u ng={{ mos.mln.ng }} m={{ mos.mln.m }}
XMPBP posb posx vdd vdd sg13_hv_pmos w={{ mos.mlp.w }}u l={{ mos.mlp.l }}u ng={{ mos.mlp.ng }} m={{ mos.mlp.m }}
XMPSN pos posb vss vss sg13_hv_nmos w={{ mos.mln.w }}u l={{ mos.mln.l }}u ng={{ mos.mln.ng }} m={{ mos.mln.m }}
XMPSP pos posb vdd vdd sg13_hv_pmos w={{ mos.mlp.w }}u l={{ mos.mlp.l }}u ng={{ mos.mlp.ng }} m={{ mos.mlp.m }}
* line select
XMLAN line swapb la vss sg13_hv_nmos w={{ mos.mtn.w }}u l={{ mos.mtn.l }}u ng={{ mos.mtn.ng }} m={{ mos.mtn.m }}
XMLAP line swap la vdd sg13_hv_pmos w={{ mos.mtp.w }}u l={{ mos.mtp.l }}u ng={{ mos.mtp.ng }} m={{ mos.mtp.m }}
XMLBN line swap lb vss sg13_hv_nmos w={{ mos.mtn.w }}u l={{ mos.mtn.l }}u ng={{ mos.mtn.ng }} m={{ mos.mtn.m }}
XMLBP line swapb lb vdd sg13_hv_pmos w={{ mos.mtp.w }}u l={{ mos.mtp.l }}u ng={{ mos.mtp.ng }} m={{ mos.mtp.m }}
* polarity: the line to inp and voff to inn for a positive pulse, the other way round for a negative one
XMPIN inp pos line vss sg13_hv_nmos w={{ mos.mtn.w }}u l={{ mos.mtn.l }}u ng={{ mos.mtn.ng }} m={{ mos.mtn.m }}
XMPIP inp posb line vdd sg13_hv_pmos w={{ mos.mtp.w }}u l={{ mos.mtp.l }}u ng={{ mos.mtp.ng }} m={{ mos.mtp.m }}
XMPON inn pos voff vss sg13_hv_nmos w={{ mos.mtn.w }}u l={{ mos.mtn.l }}u ng={{ mos.mtn.ng }} m={{ mos.mtn.m }}
XMPOP inn posb voff vdd sg13_hv_pmos w={{ mos.mtp.w }}u l={{ mos.mtp.l }}u ng={{ mos.mtp.ng }} m={{ mos.mtp.m }}
XMNIN inn posb line vss sg13_hv_nmos w={{ mos.mtn.w }}u l={{ mos.mtn.l }}u ng={{ mos.mtn.ng }} m={{ mos.mtn.m }}
XMNIP inn pos line vdd sg13_hv_pmos w={{ mos.mtp.w }}u l={{ mos.mtp.l }}u ng={{ mos.mtp.ng }} m={{ mos.mtp.m }}
XMNON inp posb voff vss sg13_hv_nmos w={{ mos.mtn.w }}u l={{ mos.mtn.l }}u ng={{ mos.mtn.ng }} m={{ mos.mtn.m }}
XMNOP inp pos voff vdd sg13_hv_pmos w={{ mos.mtp.w }}u l={{ mos.mtp.l }}u ng={{ mos.mtp.ng }} m={{ mos.mtp.m }}
.ends
