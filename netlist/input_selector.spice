* K1 input selector of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: python -m sizer netlist --sizes design/sizes.toml --cell input_selector --template sizer/templates/input_selector.spice.j2 --out netlist/input_selector.spice
* sizes: design/sizes.toml
* template: sizer/templates/input_selector.spice.j2
.subckt input_selector la lb voff dir swap inp inn vdd vss
* dir high: the pulse on la is positive. swap high: lb is measured
XMSWN swapb swap vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMSWP swapb swap vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XMDIN dirb dir vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMDIP dirb dir vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
* positive pulse on the measured line: dir xor swap
XMXAN posx swapb dir vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMXAP posx swap dir vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XMXBN posx swap dirb vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMXBP posx swapb dirb vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XMPBN posb posx vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMPBP posb posx vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
XMPSN pos posb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMPSP pos posb vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 m=1
* line select
XMLAN line swapb la vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMLAP line swap la vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMLBN line swap lb vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMLBP line swapb lb vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
* polarity: the line to inp and voff to inn for a positive pulse, the other way round for a negative one
XMPIN inp pos line vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMPIP inp posb line vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMPON inn pos voff vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMPOP inn posb voff vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMNIN inn posb line vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMNIP inn pos line vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMNON inp posb voff vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMNOP inp pos voff vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
.ends
