* behavioural stand-in for the detector in the decision bench: ideal differentiators and comparators,
* an arbiter with a known offset, hsr from the pulse heights and seen from level-set latches
.subckt detector canh canl iref pd dir swap az cmp latch clear arm hsr htd seen vdd vss
.param offset_rd=0 offset_dr=0 htd_inverted=0 htd_stuck=-1 ignore_path=0 edge_set=0 stop_at=1 settle=0
Riref iref vss 100k

* differentiators into a fixed voff, and a comparator on each pulse whatever its sign. the
* comparators stay off up to settle
Vvoff voff 0 1.6
Cdh canh chf 1p
Rdh chf voff 16k
Cdl canl clf 1p
Rdl clf voff 16k
Bfire_h fire_h 0 V = (time > {settle} ? 1 : 0) * (0.5 + 0.5 * tanh((abs(v(chf) - 1.6) - 50m) / 1m))
Bfire_l fire_l 0 V = (time > {settle} ? 1 : 0) * (0.5 + 0.5 * tanh((abs(v(clf) - 1.6) - 50m) / 1m))

* logic levels as fractions of vdd
Barm_n arm_n 0 V = v(arm) / v(vdd)
Bswap_n swap_n 0 V = v(swap) / v(vdd)
Bdir_n dir_n 0 V = v(dir) / v(vdd)
Blatch_n latch_n 0 V = v(latch) / v(vdd)

* path a measures canh while swap is low
Bout_a out_a 0 V = v(vdd) * (v(fire_h) * (1 - v(swap_n)) + v(fire_l) * v(swap_n))
Bout_b out_b 0 V = v(vdd) * (v(fire_l) * (1 - v(swap_n)) + v(fire_h) * v(swap_n))

* fired latches of the two lines, for the arbiter
Bfired_h 0 fired_h I = 10m * (v(fire_h) * (1 - v(arm_n)) * (1 - v(fired_h)) - v(arm_n) * v(fired_h))
Bfired_l 0 fired_l I = 10m * (v(fire_l) * (1 - v(arm_n)) * (1 - v(fired_l)) - v(arm_n) * v(fired_l))
Cfired_h fired_h 0 1p
Cfired_l fired_l 0 1p

* arbiter: each line stamps the time in ns until it fires. once both have fired, htd follows
* whether canh fired later than canl by more than the offset of the transition type
Bstamp_h 0 stamp_h I = 1m * (1 - v(fired_h)) * (time * 1e9 - v(stamp_h))
Bstamp_l 0 stamp_l I = 1m * (1 - v(fired_l)) * (time * 1e9 - v(stamp_l))
Cstamp_h stamp_h 0 1p
Cstamp_l stamp_l 0 1p
Boffset offset 0 V = {offset_rd} * v(dir_n) + {offset_dr} * (1 - v(dir_n))
Blater later 0 V = (v(stamp_h) - v(stamp_l) > v(offset)) ? 1 : 0
Bstored 0 stored I = 1m * v(fired_h) * v(fired_l) * (abs({htd_inverted} - v(later)) - v(stored))
Cstored stored 0 1p
Rstored stored 0 1g
* htd_inverted reverses the sense, and htd_stuck from 0 to 1 holds htd at that fraction of vdd
Bhtd htd 0 V = v(vdd) * ({htd_stuck} < 0 ? v(stored) : {htd_stuck})

* hsr: the larger pulse (the faster line) since arm, taken while latch is low
Bpeak_h 0 peak_h I = 10m * (max(abs(v(chf) - 1.6) - v(peak_h), 0) - v(arm_n) * v(peak_h))
Bpeak_l 0 peak_l I = 10m * (max(abs(v(clf) - 1.6) - v(peak_l), 0) - v(arm_n) * v(peak_l))
Cpeak_h peak_h 0 1p
Cpeak_l peak_l 0 1p
Bfaster 0 faster I = 1m * (1 - v(latch_n)) * (0.5 + 0.5 * tanh((v(peak_h) - v(peak_l)) / 1m) - v(faster))
Cfaster faster 0 1p
Rfaster faster 0 1g
Bhsr hsr 0 V = v(vdd) * v(faster)

* seen: a latch per path, set by the level of its output and held reset while arm is high.
* with edge_set a latch takes only an output that rises after arm has fallen
Bhigh_a high_a 0 V = 0.5 + 0.5 * tanh((v(out_a) / v(vdd) - 0.5) / 0.02)
Bhigh_b high_b 0 V = 0.5 + 0.5 * tanh((v(out_b) / v(vdd) - 0.5) / 0.02)
Bready_a 0 ready_a I = 10m * ((1 - v(arm_n)) * (1 - tanh(v(out_a) / v(vdd) / 0.02)) * (1 - v(ready_a)) - v(arm_n) * v(ready_a))
Bready_b 0 ready_b I = 10m * ((1 - v(arm_n)) * (1 - tanh(v(out_b) / v(vdd) / 0.02)) * (1 - v(ready_b)) - v(arm_n) * v(ready_b))
Cready_a ready_a 0 1p
Cready_b ready_b 0 1p
Bset_a set_a 0 V = v(high_a) * (1 - v(arm_n)) * ({edge_set} > 0.5 ? v(ready_a) : 1)
Bset_b set_b 0 V = v(high_b) * (1 - v(arm_n)) * ({edge_set} > 0.5 ? v(ready_b) : 1)
Bfired_a 0 fired_a I = 10m * (v(set_a) * (1 - v(fired_a)) - v(arm_n) * v(fired_a))
Bfired_b 0 fired_b I = 10m * (v(set_b) * (1 - v(fired_b)) - v(arm_n) * v(fired_b))
Cfired_a fired_a 0 1p
Cfired_b fired_b 0 1p
* ignore_path 1 leaves path a out of seen, 2 path b
Bseen seen 0 V = v(vdd) * ({ignore_path} == 1 ? v(fired_b) : {ignore_path} == 2 ? v(fired_a) : v(fired_a) * v(fired_b))

* the transient stops at stop_at, where Bstop takes the root of a negative number
Bstop stop 0 V = sqrt({stop_at} - time)
Rstop stop 0 1k
.ends
