* behavioural stand-in for detector in the risetime benches: ideal differentiators, a comparator on
* the line that each path selects, ideal charge steering and a K2 that decides on caph - capl
.subckt detector canh canl iref pd dir swap az cmp latch clear arm hsr htd seen vdd vss
.param r=16k threshold=50m sharpness=10m offset_a=0 offset_b=0 shift_rd=0 shift_dr=0
.param current=6u clear_left=0 idle_leak=0 lines_swapped=0 k2_offset=0 k2_swing=1
.param mute_from=1 mute_to=1 stop_at=1
Riref iref vss 100k
Vvoff voff vss 1.6
Rhtd htd vss 1meg
Rseen seen vss 1meg

Ch chf canh 1p
Rh chf voff {r}
Cl clf canl 1p
Rl clf voff {r}

* path a measures canh with swap low, and a canh pulse is positive for recessive to dominant.
* shift_rd and shift_dr raise the threshold for canh pulses of that type in both paths
Brd rd 0 V = v(dir) > v(vdd) / 2 ? 1 : 0
Bswapped swapped 0 V = v(swap) > v(vdd) / 2 ? 1 : 0
Bsign sign 0 V = (v(rd) > 0.5) != (v(swapped) > 0.5) ? 1 : -1
Bshift shift 0 V = v(rd) > 0.5 ? {shift_rd} : {shift_dr}
Bpulse_a pulse_a 0 V = v(sign) * (v(swapped) > 0.5 ? v(clf) - v(voff) : v(chf) - v(voff))
Bpulse_b pulse_b 0 V = -v(sign) * (v(swapped) > 0.5 ? v(chf) - v(voff) : v(clf) - v(voff))
Blevel_a level_a 0 V = {threshold} + {offset_a} + (1 - v(swapped)) * v(shift)
Blevel_b level_b 0 V = {threshold} + {offset_b} + v(swapped) * v(shift)

* a soft comparator whose output is exactly zero at rest, because a rest level that depends on the
* threshold would charge the capacitors of one line for the whole bit. path a is held low from
* mute_from to mute_to, and the transient stops at stop_at, where Bstop takes the root of a
* negative number
Bmute mute 0 V = (time < {mute_from} || time > {mute_to})
Bout_a out_a 0 V = v(vdd) * 0.5 * max(tanh((v(pulse_a) - v(level_a)) / {sharpness}) - tanh(-v(level_a) / {sharpness}), 0) * v(mute)
Bout_b out_b 0 V = v(vdd) * 0.5 * max(tanh((v(pulse_b) - v(level_b)) / {sharpness}) - tanh(-v(level_b) / {sharpness}), 0)
Bstop stop 0 V = sqrt({stop_at} - time)
Rstop stop 0 1k

Xcharge out_a out_b dir swap clear cmp pd caph capl vdd vss risetime_charge current={current}
+ clear_left={clear_left} idle_leak={idle_leak} lines_swapped={lines_swapped}

* K2 follows the sign of caph - capl while cmp is high and hands it to hsr while latch is high,
* so hsr changes on the rising edge of latch. hsr is high when caph lies more than k2_offset below
* capl, and its high level is k2_swing times vdd
Bdecision decision 0 V = v(vdd) * (0.5 + 0.5 * tanh((v(capl) - v(caph) - {k2_offset}) / 10u))
Bmaster 0 master I = (v(cmp) > v(vdd) / 2 ? 1 : 0) * (v(decision) - v(master)) / 1k
Cmaster master 0 1p
Rmaster master 0 1t
Bhsr 0 hsr I = (v(latch) > v(vdd) / 2 ? 1 : 0) * ({k2_swing} * v(master) - v(hsr)) / 1k
Chsr hsr 0 1p
Rhsr hsr 0 1t
.ends

* ideal current steering into ideal capacitors, after tests/cases/pair/charge.spice. idle_leak
* charges the pair of the other type while a K1 output is high. caph and capl show the pair of the
* current type while cmp is high and load nothing
.subckt risetime_charge out_a out_b dir swap clear cmp pd caph capl vdd vss
.param current=6u cap=1p clear_left=0 idle_leak=0 lines_swapped=0
Bpath_a path_a 0 V = v(out_a) / v(vdd)
Bpath_b path_b 0 V = v(out_b) / v(vdd)
Brd rd 0 V = v(dir) > v(vdd) / 2 ? 1 : 0
Bswapped swapped 0 V = (v(swap) > v(vdd) / 2) != {lines_swapped} ? 1 : 0
Bclear_rd clear_rd 0 V = (v(clear) > v(vdd) / 2 && v(rd) > 0.5) || v(pd) > v(vdd) / 2 ? 1 : 0
Bclear_dr clear_dr 0 V = (v(clear) > v(vdd) / 2 && v(rd) < 0.5) || v(pd) > v(vdd) / 2 ? 1 : 0
Bbusy busy 0 V = max(v(path_a), v(path_b))
Bline_h line_h 0 V = v(path_a) * (1 - v(swapped)) + v(path_b) * v(swapped)
Bline_l line_l 0 V = v(path_a) * v(swapped) + v(path_b) * (1 - v(swapped))
Brd_h 0 ch_rd I = {current} * v(line_h) * v(rd) + {idle_leak} * v(busy) * (1 - v(rd)) - v(clear_rd) * (v(ch_rd) - {clear_left}) / 1k
Brd_l 0 cl_rd I = {current} * v(line_l) * v(rd) + {idle_leak} * v(busy) * (1 - v(rd)) - v(clear_rd) * (v(cl_rd) - {clear_left}) / 1k
Bdr_h 0 ch_dr I = {current} * v(line_h) * (1 - v(rd)) + {idle_leak} * v(busy) * v(rd) - v(clear_dr) * (v(ch_dr) - {clear_left}) / 1k
Bdr_l 0 cl_dr I = {current} * v(line_l) * (1 - v(rd)) + {idle_leak} * v(busy) * v(rd) - v(clear_dr) * (v(cl_dr) - {clear_left}) / 1k
Crd_h ch_rd 0 {cap}
Crd_l cl_rd 0 {cap}
Cdr_h ch_dr 0 {cap}
Cdr_l cl_dr 0 {cap}
Rrd_h ch_rd 0 1t
Rrd_l cl_rd 0 1t
Rdr_h ch_dr 0 1t
Rdr_l cl_dr 0 1t
Bcaph caph 0 V = v(cmp) > v(vdd) / 2 ? (v(rd) > 0.5 ? v(ch_rd) : v(ch_dr)) : 0
Bcapl capl 0 V = v(cmp) > v(vdd) / 2 ? (v(rd) > 0.5 ? v(cl_rd) : v(cl_dr)) : 0
.ends
