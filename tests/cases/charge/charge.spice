* behavioural stand-in for charge: the path currents steered into ideal capacitors, with a
* steering threshold, a current loss near the top of the range, leaks, mute windows and the charge
* that the clear switches and their dummies couple in
.subckt charge ich_a ich_b out_a out_b dir swap clear cmp pd caph capl vdd vss
.param c=1p hold=1.0 threshold=0.5 knee=10 loss=0 leak_h=0 leak_l=0 g=1e-4
.param switch_h=0 switch_l=0 dummy=0 gate_delay=5n
.param mute_a_from=1 mute_a_to=1 mute_b_from=1 mute_b_to=1 stop_at=1

* the bias outputs are held at hold and their currents measured
Vich_a ich_a vss {hold}
Vich_b ich_b vss {hold}

* the current is steered at threshold of the swing of out_a and out_b, which stretches a pulse
* with 1 ns edges by (1 - 2 threshold) ns. the lag of 20 ps makes ngspice step finely through
* every edge, and delays both ends of a pulse alike
Bstep_a step_a 0 V = min(max((v(out_a) / v(vdd) - {threshold}) / 0.1 + 0.5, 0), 1) * (time < {mute_a_from} || time > {mute_a_to})
Bstep_b step_b 0 V = min(max((v(out_b) / v(vdd) - {threshold}) / 0.1 + 0.5, 0), 1) * (time < {mute_b_from} || time > {mute_b_to})
Rlag_a step_a on_a 1k
Clag_a on_a 0 20f
Rlag_b step_b on_b 1k
Clag_b on_b 0 20f
Bswap up_swap 0 V = 0.5 + 0.5 * tanh((v(swap) - v(vdd) / 2) / 1m)
Bdir up_dir 0 V = 0.5 + 0.5 * tanh((v(dir) - v(vdd) / 2) / 1m)
Bpath_a path_a 0 V = i(vich_a) * v(on_a)
Bpath_b path_b 0 V = i(vich_b) * v(on_b)

* path a measures canh with swap low, dir high selects the rd pair
Bch_rd vss ch_rd I = (v(path_a) * (1 - v(up_swap)) + v(path_b) * v(up_swap)) * v(up_dir) * (1 - {loss} * max(v(ch_rd) - {knee}, 0))
Bcl_rd vss cl_rd I = (v(path_b) * (1 - v(up_swap)) + v(path_a) * v(up_swap)) * v(up_dir) * (1 - {loss} * max(v(cl_rd) - {knee}, 0))
Bch_dr vss ch_dr I = (v(path_a) * (1 - v(up_swap)) + v(path_b) * v(up_swap)) * (1 - v(up_dir)) * (1 - {loss} * max(v(ch_dr) - {knee}, 0))
Bcl_dr vss cl_dr I = (v(path_b) * (1 - v(up_swap)) + v(path_a) * v(up_swap)) * (1 - v(up_dir)) * (1 - {loss} * max(v(cl_dr) - {knee}, 0))
Cch_rd ch_rd vss {c}
Ccl_rd cl_rd vss {c}
Cch_dr ch_dr vss {c}
Ccl_dr cl_dr vss {c}
* a path to vss for the operating point, and leaks
Rdc_ch_rd ch_rd vss 1e15
Rdc_cl_rd cl_rd vss 1e15
Rdc_ch_dr ch_dr vss 1e15
Rdc_cl_dr cl_dr vss 1e15
Ileak_ch_rd ch_rd vss {leak_h}
Ileak_cl_rd cl_rd vss {leak_l}
Ileak_ch_dr ch_dr vss {leak_h}
Ileak_cl_dr cl_dr vss {leak_l}

* clear of a pair, and pd. the switch gates move gate_delay after the switches open, so that the
* charge that they and the dummies couple in stays on the capacitors
Bclear_rd clear_rd 0 V = max((0.5 + 0.5 * tanh((v(clear) - v(vdd) / 2) / 1m)) * v(up_dir), 0.5 + 0.5 * tanh((v(pd) - v(vdd) / 2) / 1m))
Bclear_dr clear_dr 0 V = max((0.5 + 0.5 * tanh((v(clear) - v(vdd) / 2) / 1m)) * (1 - v(up_dir)), 0.5 + 0.5 * tanh((v(pd) - v(vdd) / 2) / 1m))
Bkch_rd ch_rd vss I = {g} * v(ch_rd) * v(clear_rd)
Bkcl_rd cl_rd vss I = {g} * v(cl_rd) * v(clear_rd)
Bkch_dr ch_dr vss I = {g} * v(ch_dr) * v(clear_dr)
Bkcl_dr cl_dr vss I = {g} * v(cl_dr) * v(clear_dr)
Tgate_rd clear_rd 0 late_rd 0 z0=1k td={gate_delay} rel=10 abs=10
Rgate_rd late_rd 0 1k
Tgate_dr clear_dr 0 late_dr 0 z0=1k td={gate_delay} rel=10 abs=10
Rgate_dr late_dr 0 1k
Bgate_rd gate_rd vss V = v(vdd) * v(late_rd)
Bgate_dr gate_dr vss V = v(vdd) * v(late_dr)
Bdrive_rd drive_rd vss V = v(vdd) * (1 - v(late_rd))
Bdrive_dr drive_dr vss V = v(vdd) * (1 - v(late_dr))
Rdummy_rd drive_rd dummy_rd 10k
Rdummy_dr drive_dr dummy_dr 10k
Cswitch_ch_rd gate_rd ch_rd {switch_h}
Cswitch_cl_rd gate_rd cl_rd {switch_l}
Cswitch_ch_dr gate_dr ch_dr {switch_h}
Cswitch_cl_dr gate_dr cl_dr {switch_l}
Cdummy_ch_rd dummy_rd ch_rd {dummy}
Cdummy_cl_rd dummy_rd cl_rd {dummy}
Cdummy_ch_dr dummy_dr ch_dr {dummy}
Cdummy_cl_dr dummy_dr cl_dr {dummy}

* K2 inputs, not read by the charge bench
Rcaph caph vss 1meg
Rcapl capl vss 1meg

* the transient stops at stop_at, where Bstop takes the root of a negative number
Bstop stop 0 V = sqrt({stop_at} - time)
Rstop stop 0 1k
.ends
