* behavioural stand-in for detector in the cin bench: the front-end stand-ins wired as in the detector
.subckt detector canh canl iref pd dir swap az cmp latch clear arm hsr htd seen vdd vss
.param c=1p r_scale=1 rout=1m fail_above=10
Xbias iref ib_a ib_b ich_a ich_b ik2 ivr voff pd vdd vss bias_mirror
Xreference ivr voff vss reference rout={rout}
Xdifferentiator canh canl chf clf voff vdd vss differentiator c={c} r_scale={r_scale}
Bdirb dirb 0 V = v(vdd) - v(dir)
Xselect_a chf clf voff dir swap inp_a inn_a vdd vss input_selector
Xselect_b clf chf voff dirb swap inp_b inn_b vdd vss input_selector
Xk1_a inp_a inn_a vss out_a ib_a pd vdd vss k1
Xk1_b inp_b inn_b vss out_b ib_b pd vdd vss k1
* the operating point fails while dir lies above fail_above, where Bfail takes the root of a negative number
Bfail fail vss V = sqrt({fail_above} - v(dir))
Rfail fail vss 1k
.ends
