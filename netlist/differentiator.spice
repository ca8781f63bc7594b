* CANH and CANL differentiators of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: python -m sizer netlist --sizes design/sizes.toml --cell differentiator --template sizer/templates/differentiator.spice.j2 --out netlist/differentiator.spice
* sizes: design/sizes.toml
* template: sizer/templates/differentiator.spice.j2
* tau 16 ns, capacitance 1 pF
* derived R = tau / C = 16 ns / 1 pF = 16 kOhm, corner frequency 9.95 MHz
* derived cap.ch: 25.765 um square for 1 pF at cap_typ (999.9 fF)
* derived cap.cl: 25.765 um square for 1 pF at cap_typ (999.9 fF)
* derived res.rh: l = 184.985 um for 16 kOhm at w 3 um, b 0, rsh 260 Ohm at res_typ (16.000 kOhm)
* derived res.rl: l = 184.985 um for 16 kOhm at w 3 um, b 0, rsh 260 Ohm at res_typ (16.000 kOhm)
.subckt differentiator canh canl chf clf voff vdd vss
* the bottom plate goes to the line, so its substrate capacitance never loads the filter node
XCH chf canh cap_cmim w=25.765u l=25.765u
XCL clf canl cap_cmim w=25.765u l=25.765u
XRH chf voff vss rppd w=3u l=184.985u b=0
XRL clf voff vss rppd w=3u l=184.985u b=0
* clamps, off within the rails
XMCHN chf vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMCHP chf vdd vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMCLN clf vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMCLP clf vdd vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends
