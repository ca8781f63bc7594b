* delay latch of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: python -m sizer netlist --sizes design/sizes.toml --cell delay_latch --template sizer/templates/delay_latch.spice.j2 --out netlist/delay_latch.spice
* sizes: design/sizes.toml
* template: sizer/templates/delay_latch.spice.j2
.subckt delay_latch out_a out_b swap arm pd htd seen vdd vss

* input buffers, one load on each K1 output
XMNIA outn_a out_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPIA outn_a out_a vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNIB outn_b out_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPIB outn_b out_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNIS swapb swap vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPIS swapb swap vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* swap undone: with swap low path a measures canh
XMNHA hn swapb outn_a vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPHA hn swap outn_a vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNHB hn swap outn_b vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPHB hn swapb outn_b vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNLA ln swap outn_a vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPLA ln swapb outn_a vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNLB ln swapb outn_b vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPLB ln swap outn_b vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNRH h hn vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPRH h hn vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNRL l ln vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPRL l ln vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* arbiter: qh falls when canh's pulse starts first, ql when canl's does, both high while neither
* pulse is on. h and l drive nothing else, and qh and ql carry equal loads, because any imbalance
* moves the decision point
XMNAHA qh h ah_n vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMNAHB ah_n ql vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMPAHA qh h vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMPAHB qh ql vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNALA ql l al_n vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMNALB al_n qh vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMPALA ql l vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMPALB ql qh vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNQH qhn qh vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPQH qhn qh vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNQL qln ql vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPQL qln ql vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* clock: the later of the two pulse starts, delayed until the arbiter has settled
XMNCH hc hn vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPCH hc hn vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNCL lc ln vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPCL lc ln vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNCKA ck1 hc ck_n vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMNCKB ck_n lc vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMPCKA ck1 hc vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMPCKB ck1 lc vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNCK2 ck2 ck1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPCK2 ck2 ck1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNCK3 ck3 ck2 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPCK3 ck3 ck2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNCK4 ck ck3 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPCK4 ck ck3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNCK5 ckb ck vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPCK5 ckb ck vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* flip-flop, master open while ck is low. htd = qh: canh late. pd clears the slave
XMNM1 qhn ckb m1 vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPM1 qhn ck m1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNM2 m2 m1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPM2 m2 m1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNM3 m3 m2 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPM3 m3 m2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNM4 m3 ck m1 vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPM4 m3 ckb m1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNS1 m2 ck s1 vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPS1 m2 ckb s1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNS2 s2 s1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPS2 s2 s1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNS3A s3 s2 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMNS3B s3 pd vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPS3A s3 s2 s3_p vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMPS3B s3_p pd vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMNS4 s3 ckb s1 vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPS4 s3 ck s1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNO1 htd s2 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPO1 htd s2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* fired latches: set by the level of a K1 output, held low while arm is high, so that a pulse that
* outlasts arm still sets its latch when arm falls
XMNFA1A fired_a arm vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMNFA1B fired_a firedb_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPFA1A fired_a arm fa1_p vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMPFA1B fa1_p firedb_a vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMNFA2A firedb_a out_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMNFA2B firedb_a fired_a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPFA2A firedb_a out_a fa2_p vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMPFA2B fa2_p fired_a vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMNFB1A fired_b arm vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMNFB1B fired_b firedb_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPFB1A fired_b arm fb1_p vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMPFB1B fb1_p firedb_b vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMNFB2A firedb_b out_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMNFB2B firedb_b fired_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPFB2A firedb_b out_b fb2_p vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMPFB2B fb2_p fired_b vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMNSNA seenb fired_a sn_n vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMNSNB sn_n fired_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMPSNA seenb fired_a vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMPSNB seenb fired_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNSO seen seenb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMPSO seen seenb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends
