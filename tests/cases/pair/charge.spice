* behavioural stand-in for charge in the pair bench: ideal current steering into ideal capacitors.
* the current follows the K1 output linearly, so that a step never falls between two time points
.subckt charge ich_a ich_b out_a out_b dir swap clear cmp pd caph capl vdd vss
.param current=6u cap=1p scale_b=1 clear_left=0 idle_leak=0 lines_swapped=0
Rich_a ich_a vss 100k
Rich_b ich_b vss 100k
Bpath_a path_a 0 V = v(out_a) / v(vdd)
Bpath_b path_b 0 V = v(out_b) / v(vdd)
Bdir rd 0 V = v(dir) > v(vdd) / 2 ? 1 : 0
Bswap swapped 0 V = (v(swap) > v(vdd) / 2) != {lines_swapped} ? 1 : 0
Bclear_rd clear_rd 0 V = (v(clear) > v(vdd) / 2 && v(rd) > 0.5) || v(pd) > v(vdd) / 2 ? 1 : 0
Bclear_dr clear_dr 0 V = (v(clear) > v(vdd) / 2 && v(rd) < 0.5) || v(pd) > v(vdd) / 2 ? 1 : 0
* path a charges the canh capacitor with swap low and the canl capacitor with swap high, path b the
* other one, and path b's current is scale_b times path a's. clear pulls the pair of the current
* type to clear_left, pd both pairs, and idle_leak charges the pair of the other type
Bline_h line_h 0 V = v(path_a) * (1 - v(swapped)) + {scale_b} * v(path_b) * v(swapped)
Bline_l line_l 0 V = v(path_a) * v(swapped) + {scale_b} * v(path_b) * (1 - v(swapped))
Brd_h 0 ch_rd I = {current} * v(line_h) * v(rd) + {idle_leak} * (1 - v(rd)) - v(clear_rd) * (v(ch_rd) - {clear_left}) / 1k
Brd_l 0 cl_rd I = {current} * v(line_l) * v(rd) + {idle_leak} * (1 - v(rd)) - v(clear_rd) * (v(cl_rd) - {clear_left}) / 1k
Bdr_h 0 ch_dr I = {current} * v(line_h) * (1 - v(rd)) + {idle_leak} * v(rd) - v(clear_dr) * (v(ch_dr) - {clear_left}) / 1k
Bdr_l 0 cl_dr I = {current} * v(line_l) * (1 - v(rd)) + {idle_leak} * v(rd) - v(clear_dr) * (v(cl_dr) - {clear_left}) / 1k
Crd_h ch_rd 0 {cap}
Crd_l cl_rd 0 {cap}
Cdr_h ch_dr 0 {cap}
Cdr_l cl_dr 0 {cap}
Rrd_h ch_rd 0 1t
Rrd_l cl_rd 0 1t
Rdr_h ch_dr 0 1t
Rdr_l cl_dr 0 1t
.ends
