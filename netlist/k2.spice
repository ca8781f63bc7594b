* clocked comparator K2 of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: python -m sizer netlist --sizes design/sizes.toml --cell k2 --template sizer/templates/k2.spice.j2 --out netlist/k2.spice
* sizes: design/sizes.toml
* template: sizer/templates/k2.spice.j2
* offset storage: 0.35 pF, 0.1 pF and 0.1 pF on each side
* derived cap.cs1: 15.22 um square for 0.35 pF at cap_typ (349.9 fF)
* derived cap.cs2: 8.11 um square for 0.1 pF at cap_typ (100.0 fF)
* derived cap.cs3: 8.11 um square for 0.1 pF at cap_typ (100.0 fF)
* derived offset storage: 726 um2 of cap_cmim, two of each capacitor
.subckt k2 inp inn az latch hsr ik2 pd vdd vss

* bias: ik2 into an nmos diode, mirrored into the pmos reference
XMBN ik2 ik2 vss vss sg13_hv_nmos w=1u l=4u ng=1 m=5
XMBR vbp ik2 vss vss sg13_hv_nmos w=1u l=4u ng=1 m=2
XMBP vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=2

* power-down: mirror gates to their rails
XMNPD pdb pd vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPPD pdb pd vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMPDN ik2 pd vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPDP vbp pdb vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1

* control buffers
XMNAZ1 azn az vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPAZ1 azn az vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNAZ2 azi azn vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPAZ2 azi azn vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNLA1 latn latch vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPLA1 latn latch vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNLA2 lt latn vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPLA2 lt latn vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNLA3 ltb lt vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPLA3 ltb lt vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1

* common level of the inputs during auto-zero, from a scaled replica of one side of stage 1
XMTR vcm vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XMLR vcm vdd vss vss sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMCV vdd vcm vdd vdd sg13_hv_pmos w=5u l=5u ng=1 m=1
XMIA inp azi vcm vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMIB inn azi vcm vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1

* three stages, each a pmos pair in a well of its own tied to its sources, loads in the linear
* region, diode clamps across the outputs, and an auto-zero switch from each drain to its own gate.
* the common part of the switch charge is rejected by the next pair, so the switches have no
* dummies, whose own mismatch would add to the offset

* stage 1
XC1A g1a inp cap_cmim w=15.22u l=15.22u
XC1B g1b inn cap_cmim w=15.22u l=15.22u
XMT1 s1 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=2
XMP1A o1a g1a s1 s1 sg13_hv_pmos w=12u l=1u ng=1 m=1
XMP1B o1b g1b s1 s1 sg13_hv_pmos w=12u l=1u ng=1 m=1
XML1A o1a vdd vss vss sg13_hv_nmos w=0.3u l=16u ng=1 m=1
XML1B o1b vdd vss vss sg13_hv_nmos w=0.3u l=16u ng=1 m=1
XMK1A o1a o1a o1b vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMK1B o1b o1b o1a vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMS1A o1a azi g1a vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMS1B o1b azi g1b vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1

* stage 2
XC2A g2a o1a cap_cmim w=8.11u l=8.11u
XC2B g2b o1b cap_cmim w=8.11u l=8.11u
XMT2 s2 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=2
XMP2A o2a g2a s2 s2 sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMP2B o2b g2b s2 s2 sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XML2A o2a vdd vss vss sg13_hv_nmos w=0.3u l=16u ng=1 m=1
XML2B o2b vdd vss vss sg13_hv_nmos w=0.3u l=16u ng=1 m=1
XMK2A o2a o2a o2b vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMK2B o2b o2b o2a vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMS2A o2a azi g2a vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMS2B o2b azi g2b vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1

* stage 3
XC3A g3a o2a cap_cmim w=8.11u l=8.11u
XC3B g3b o2b cap_cmim w=8.11u l=8.11u
XMT3 s3 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=2
XMP3A o3a g3a s3 s3 sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMP3B o3b g3b s3 s3 sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XML3A o3a vdd vss vss sg13_hv_nmos w=0.3u l=16u ng=1 m=1
XML3B o3b vdd vss vss sg13_hv_nmos w=0.3u l=16u ng=1 m=1
XMK3A o3a o3a o3b vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMK3B o3b o3b o3a vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMS3A o3a azi g3a vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMS3B o3b azi g3b vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1

* output stage: a pmos pair into linear loads while latch is low, a cross-coupled latch while
* it is high. switches cut the pair and its loads off the latch, because the pmos would carry
* current from the high node to the low one through the shared source, and the long loads would
* dump their channel charge into the latch nodes as it starts. the tail current is steered to vss
* while the latch holds, so that the mirror gate vbp sees no step
XMT4 t4 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=2
XME4 s4 lt t4 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMF4 vss ltb t4 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMP4A d4a o3a s4 s4 sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMP4B d4b o3b s4 s4 sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMW4A la ltb d4a vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMW4B lb ltb d4b vss sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XML4A d4a vdd vss vss sg13_hv_nmos w=0.3u l=16u ng=1 m=1
XML4B d4b vdd vss vss sg13_hv_nmos w=0.3u l=16u ng=1 m=1
XMXNA la lb xn vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMXNB lb la xn vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMEN xn en vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMXPA la lb xp vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMXPB lb la xp vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMEP xp enb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* the latch is off during az and its nodes are pulled to vss, so that the next comparison starts
* from equal nodes and not from the last decision. it is armed while latch is low and disarmed
* by az, so that after an auto-zero that no comparison follows it does not decide from equal
* nodes. hsr is held by the NOR latch meanwhile
XMNA1 armedb ltb vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMNA2 armedb armed vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPA1 na ltb vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMPA2 armedb armed na vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNB1 armed azi vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMNB2 armed armedb vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPB1 nb azi vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMPB2 armed armedb nb vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNE1 enb lt ne1 vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMNE2 ne1 armed ne2 vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMNE3 ne2 azn vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPE1 enb lt vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMPE2 enb armed vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMPE3 enb azn vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNEN en enb vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPEN en enb vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMZA la azi vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMZB lb azi vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1

* hsr: NOR latch, set by lb and reset by la or pd. la and lb reach it through two inverters each,
* because the gate load of a NOR input depends on the state of the latch, and a latch node that
* saw the last decision would tip the next one. they reach it only while the latch is on, because
* the output stage may swing past the gate threshold while it amplifies
XMNBA1 lan la vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPBA1 lan la vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNBA2 las lan vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPBA2 las lan vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNBB1 lbn lb vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPBB1 lbn lb vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNBB2 lbs lbn vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPBB2 lbs lbn vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMQN1 q las qn1 vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMQN2 qn1 en vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMQN3 q pd vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMQN4 q qb vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMQP1 qp1 las vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMQP2 qp1 en vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMQP3 qp2 pd qp1 vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMQP4 q qb qp2 vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMRN1 qb lbs rn1 vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMRN2 rn1 en vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMRN3 qb vss vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMRN4 qb q vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMRP1 rp1 lbs vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMRP2 rp1 en vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMRP3 rp2 vss rp1 vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMRP4 qb q rp2 vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNH1 qn q vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPH1 qn q vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XMNH2 hsr qn vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMPH2 hsr qn vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
.ends
