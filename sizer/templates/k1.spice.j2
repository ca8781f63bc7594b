* K1 comparator of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: {{ generated.command }}
* sizes: {{ generated.sizes }}
* template: {{ generated.template }}
* bias current into ibias: {{ bias.ibias }} uA
.subckt k1 inp inn flip out ibias pd vdd vss
* bias
XMBC vbn ibias nb0 sub sg13_hv_nmos w={{ mos.mbc.w }}u l={{ mos.mbc.l }}u ng={{ mos.mbc.ng }} m={{ mos.mbc.m }}
XMBB nb0 vbn vss sub sg13_hv_nmos w={{ mos.mbb.w }}u l={{ mos.mbb.l }}u ng={{ mos.mbb.ng }} m={{ mos.mbb.m }}
XRC ibias vbn sub rppd w={{ res.rc.w }}u l={{ res.rc.l }}u b={{ res.rc.b }}
XMCD vss ibias vss sub sg13_hv_nmos w={{ mos.mcd.w }}u l={{ mos.mcd.l }}u ng={{ mos.mcd.ng }} m={{ mos.mcd.m }}
XMNP1 np0 vbn vss sub sg13_hv_nmos w={{ mos.mnp1.w }}u l={{ mos.mnp1.l }}u ng={{ mos.mnp1.ng }} m={{ mos.mnp1.m }}
XMNP2 vcp ibias np0 sub sg13_hv_nmos w={{ mos.mnp2.w }}u l={{ mos.mnp2.l }}u ng={{ mos.mnp2.ng }} m={{ mos.mnp2.m }}
XRP vbp vcp sub rppd w={{ res.rp.w }}u l={{ res.rp.l }}u b={{ res.rp.b }}
XMPC vbp vcp pp0 nwell sg13_hv_pmos w={{ mos.mpc.w }}u l={{ mos.mpc.l }}u ng={{ mos.mpc.ng }} m={{ mos.mpc.m }}
XMPB pp0 vbp vdd nwell sg13_hv_pmos w={{ mos.mpb.w }}u l={{ mos.mpb.l }}u ng={{ mos.mpb.ng }} m={{ mos.mpb.m }}
* first stage
XM1 x1 inp t1 sub sg13_hv_nmos w={{ mos.m1.w }}u l={{ mos.m1.l }}u ng={{ mos.m1.ng }} m={{ mos.m1.m }}
XM2 x2 inn t1 sub sg13_hv_nmos w={{ mos.m2.w }}u l={{ mos.m2.l }}u ng={{ mos.m2.ng }} m={{ mos.m2.m }}
XMD vss vss vss sub sg13_hv_nmos w={{ mos.md.w }}u l={{ mos.md.l }}u ng={{ mos.md.ng }} m={{ mos.md.m }}
XM3 t1 ibias t0 sub sg13_hv_nmos w={{ mos.m3.w }}u l={{ mos.m3.l }}u ng={{ mos.m3.ng }} m={{ mos.m3.m }}
XM4 t0 vbn vss sub sg13_hv_nmos w={{ mos.m4.w }}u l={{ mos.m4.l }}u ng={{ mos.m4.ng }} m={{ mos.m4.m }}
XR1 vdd x1 sub rppd w={{ res.r1.w }}u l={{ res.r1.l }}u b={{ res.r1.b }}
XR2 vdd x2 sub rppd w={{ res.r2.w }}u l={{ res.r2.l }}u b={{ res.r2.b }}
XMOS os vbn vss sub sg13_hv_nmos w={{ mos.mos.w }}u l={{ mos.mos.l }}u ng={{ mos.mos.ng }} m={{ mos.mos.m }}
XMS1 x2 flipb os sub sg13_hv_nmos w={{ mos.ms1.w }}u l={{ mos.ms1.l }}u ng={{ mos.ms1.ng }} m={{ mos.ms1.m }}
XMS2 x1 flip os sub sg13_hv_nmos w={{ mos.ms2.w }}u l={{ mos.ms2.l }}u ng={{ mos.ms2.ng }} m={{ mos.ms2.m }}
XMFN flipb flip vss sub sg13_hv_nmos w={{ mos.mfn.w }}u l={{ mos.mfn.l }}u ng={{ mos.mfn.ng }} m={{ mos.mfn.m }}
XMFP flipb flip vdd nwell sg13_hv_pmos w={{ mos.mfp.w }}u l={{ mos.mfp.l }}u ng={{ mos.mfp.ng }} m={{ mos.mfp.m }}
* second stage
XM5 f1 x2 t2 sub sg13_hv_nmos w={{ mos.m5.w }}u l={{ mos.m5.l }}u ng={{ mos.m5.ng }} m={{ mos.m5.m }}
XM6 f2 x1 t2 sub sg13_hv_nmos w={{ mos.m6.w }}u l={{ mos.m6.l }}u ng={{ mos.m6.ng }} m={{ mos.m6.m }}
XM7 t2 ibias t3 sub sg13_hv_nmos w={{ mos.m7.w }}u l={{ mos.m7.l }}u ng={{ mos.m7.ng }} m={{ mos.m7.m }}
XM8 t3 vbn vss sub sg13_hv_nmos w={{ mos.m8.w }}u l={{ mos.m8.l }}u ng={{ mos.m8.ng }} m={{ mos.m8.m }}
XM9 f1 vbp vdd nwell sg13_hv_pmos w={{ mos.m9.w }}u l={{ mos.m9.l }}u ng={{ mos.m9.ng }} m={{ mos.m9.m }}
XM10 f2 vbp vdd nwell sg13_hv_pmos w={{ mos.m10.w }}u l={{ mos.m10.l }}u ng={{ mos.m10.ng }} m={{ mos.m10.m }}
XM11 m1 vcp f1 nwell sg13_hv_pmos w={{ mos.m11.w }}u l={{ mos.m11.l }}u ng={{ mos.m11.ng }} m={{ mos.m11.m }}
XM12 o2 vcp f2 nwell sg13_hv_pmos w={{ mos.m12.w }}u l={{ mos.m12.l }}u ng={{ mos.m12.ng }} m={{ mos.m12.m }}
XM13 m1b m1 vss sub sg13_hv_nmos w={{ mos.m13.w }}u l={{ mos.m13.l }}u ng={{ mos.m13.ng }} m={{ mos.m13.m }}
XM14 o2b m1 vss sub sg13_hv_nmos w={{ mos.m14.w }}u l={{ mos.m14.l }}u ng={{ mos.m14.ng }} m={{ mos.m14.m }}
XM15 m1 ibias m1b sub sg13_hv_nmos w={{ mos.m15.w }}u l={{ mos.m15.l }}u ng={{ mos.m15.ng }} m={{ mos.m15.m }}
XM16 o2 ibias o2b sub sg13_hv_nmos w={{ mos.m16.w }}u l={{ mos.m16.l }}u ng={{ mos.m16.ng }} m={{ mos.m16.m }}
* output
XMO1N o3 o2 vss sub sg13_hv_nmos w={{ mos.mo1n.w }}u l={{ mos.mo1n.l }}u ng={{ mos.mo1n.ng }} m={{ mos.mo1n.m }}
XMO1P o3 o2 vdd nwell sg13_hv_pmos w={{ mos.mo1p.w }}u l={{ mos.mo1p.l }}u ng={{ mos.mo1p.ng }} m={{ mos.mo1p.m }}
XMO2N out o3 vss sub sg13_hv_nmos w={{ mos.mo2n.w }}u l={{ mos.mo2n.l }}u ng={{ mos.mo2n.ng }} m={{ mos.mo2n.m }}
XMO2P out o3 vdd nwell sg13_hv_pmos w={{ mos.mo2p.w }}u l={{ mos.mo2p.l }}u ng={{ mos.mo2p.ng }} m={{ mos.mo2p.m }}
* power-down
XMPDN pdb pd vss sub sg13_hv_nmos w={{ mos.mpdn.w }}u l={{ mos.mpdn.l }}u ng={{ mos.mpdn.ng }} m={{ mos.mpdn.m }}
XMPDP pdb pd vdd nwell sg13_hv_pmos w={{ mos.mpdp.w }}u l={{ mos.mpdp.l }}u ng={{ mos.mpdp.ng }} m={{ mos.mpdp.m }}
XMK1 vbn pd vss sub sg13_hv_nmos w={{ mos.mk1.w }}u l={{ mos.mk1.l }}u ng={{ mos.mk1.ng }} m={{ mos.mk1.m }}
XMK2 ibias pd vss sub sg13_hv_nmos w={{ mos.mk2.w }}u l={{ mos.mk2.l }}u ng={{ mos.mk2.ng }} m={{ mos.mk2.m }}
XMK3 vbp pdb vdd nwell sg13_hv_pmos w={{ mos.mk3.w }}u l={{ mos.mk3.l }}u ng={{ mos.mk3.ng }} m={{ mos.mk3.m }}
XMK4 vcp pdb vdd nwell sg13_hv_pmos w={{ mos.mk4.w }}u l={{ mos.mk4.l }}u ng={{ mos.mk4.ng }} m={{ mos.mk4.m }}
XMK5 o2 pd vss sub sg13_hv_nmos w={{ mos.mk5.w }}u l={{ mos.mk5.l }}u ng={{ mos.mk5.ng }} m={{ mos.mk5.m }}
* substrate and well ties
XRING vss sub ptap1 w={{ tap.ring.w }}u l={{ tap.ring.l }}u
XLOWER vss sub ptap1 w={{ tap.lower.w }}u l={{ tap.lower.l }}u
XMIDDLE vss sub ptap1 w={{ tap.middle.w }}u l={{ tap.middle.l }}u
XUPPER vss sub ptap1 w={{ tap.upper.w }}u l={{ tap.upper.l }}u
XLEFT vss sub ptap1 w={{ tap.left.w }}u l={{ tap.left.l }}u
XWELL vdd nwell ntap1 w={{ tap.well.w }}u l={{ tap.well.l }}u
.ends
