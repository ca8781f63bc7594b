* K1 comparator of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: python -m sizer netlist --sizes design/sizes.toml --template sizer/templates/k1.spice.j2 --out netlist/k1.spice
* sizes: design/sizes.toml
* template: sizer/templates/k1.spice.j2
* bias current into ibias: 10 uA
.subckt k1 inp inn flip out ibias pd vdd vss
* bias
XMBC vbn ibias nb0 sub sg13_hv_nmos w=2u l=1u ng=1 m=1
XMBB nb0 vbn vss sub sg13_hv_nmos w=2u l=2u ng=1 m=1
XRC ibias vbn sub rppd w=0.5u l=24u b=1
XMCD vss ibias vss sub sg13_hv_nmos w=10u l=5u ng=2 m=2
XMNP1 np0 vbn vss sub sg13_hv_nmos w=2u l=2u ng=1 m=1
XMNP2 vcp ibias np0 sub sg13_hv_nmos w=2u l=1u ng=1 m=1
XRP vbp vcp sub rppd w=0.5u l=24u b=1
XMPC vbp vcp pp0 nwell sg13_hv_pmos w=4u l=1u ng=1 m=1
XMPB pp0 vbp vdd nwell sg13_hv_pmos w=4u l=2u ng=1 m=1
* first stage
XM1 x1 inp t1 sub sg13_hv_nmos w=10u l=4u ng=1 m=2
XM2 x2 inn t1 sub sg13_hv_nmos w=10u l=4u ng=1 m=2
XMD vss vss vss sub sg13_hv_nmos w=10u l=4u ng=1 m=2
XM3 t1 ibias t0 sub sg13_hv_nmos w=4u l=1u ng=1 m=1
XM4 t0 vbn vss sub sg13_hv_nmos w=4u l=2u ng=2 m=1
XR1 vdd x1 sub rppd w=0.5u l=58u b=1
XR2 vdd x2 sub rppd w=0.5u l=58u b=1
XMOS os vbn vss sub sg13_hv_nmos w=0.56u l=2u ng=1 m=1
XMS1 x2 flipb os sub sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMS2 x1 flip os sub sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMFN flipb flip vss sub sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMFP flipb flip vdd nwell sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
* second stage
XM5 f1 x2 t2 sub sg13_hv_nmos w=12u l=2u ng=2 m=1
XM6 f2 x1 t2 sub sg13_hv_nmos w=12u l=2u ng=2 m=1
XM7 t2 ibias t3 sub sg13_hv_nmos w=2u l=1u ng=1 m=1
XM8 t3 vbn vss sub sg13_hv_nmos w=2u l=2u ng=1 m=1
XM9 f1 vbp vdd nwell sg13_hv_pmos w=12u l=4u ng=2 m=1
XM10 f2 vbp vdd nwell sg13_hv_pmos w=12u l=4u ng=2 m=1
XM11 m1 vcp f1 nwell sg13_hv_pmos w=8u l=1u ng=1 m=1
XM12 o2 vcp f2 nwell sg13_hv_pmos w=8u l=1u ng=1 m=1
XM13 m1b m1 vss sub sg13_hv_nmos w=5u l=5u ng=1 m=1
XM14 o2b m1 vss sub sg13_hv_nmos w=5u l=5u ng=1 m=1
XM15 m1 ibias m1b sub sg13_hv_nmos w=4u l=1u ng=1 m=1
XM16 o2 ibias o2b sub sg13_hv_nmos w=4u l=1u ng=1 m=1
* output
XMO1N o3 o2 vss sub sg13_hv_nmos w=0.8u l=0.6u ng=1 m=1
XMO1P o3 o2 vdd nwell sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMO2N out o3 vss sub sg13_hv_nmos w=2.7u l=0.6u ng=1 m=1
XMO2P out o3 vdd nwell sg13_hv_pmos w=4.4u l=0.5u ng=1 m=1
* power-down
XMPDN pdb pd vss sub sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPDP pdb pd vdd nwell sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMK1 vbn pd vss sub sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMK2 ibias pd vss sub sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMK3 vbp pdb vdd nwell sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
XMK4 vcp pdb vdd nwell sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
XMK5 o2 pd vss sub sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
* substrate and well ties
XRING vss sub ptap1 w=87.42u l=0.94u
XLOWER vss sub ptap1 w=0.78u l=6u
XMIDDLE vss sub ptap1 w=0.78u l=5u
XUPPER vss sub ptap1 w=0.78u l=5u
XLEFT vss sub ptap1 w=0.78u l=5u
XWELL vdd nwell ntap1 w=0.78u l=8u
.ends
