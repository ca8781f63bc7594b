* behavioural stand-in for k2: a clocked comparator of known offset, delays, kick and current
.subckt k2 inp inn az latch hsr ik2 pd vdd vss
.param offset_low=0 offset_high=0 gain=2k amp_delay=10n rise_delay=2n fall_delay=1n
.param kick_low=0 kick_high=0 kick_time=10n idd=20u idd_cmp=4u pd_leak=5p pd_hsr=0
.param memory=0 az_glitch=0 transparent=0 dead=0 amp_stuck=0 stop_at=1
.param and_mode={rise_delay >= fall_delay ? 1 : 0}
.param rise_width={0.087n / rise_delay} fall_width={0.087n / fall_delay} kick_window={kick_time * 1e6}
Rik2 ik2 vss 100k
Blatn latn vss V = v(latch) / v(vdd)
Bazn azn vss V = v(az) / v(vdd)
Bpdn pdn vss V = v(pd) / v(vdd)

* the offset is offset_low below a common mode of 0.95 V and offset_high above, and moves by
* memory towards the last decision (plus for hsr high)
Bhigh high_cm vss V = 0.5 + 0.5 * tanh(((v(inp) + v(inn)) / 2 - 0.95) / 10m)
Boffset offset vss V = {offset_low} * (1 - v(high_cm)) + {offset_high} * v(high_cm) + {memory} * (2 * v(c2) / v(vdd) - 1)

* la and lb follow the input amp_delay late, as the output stage does while latch is low
Bcore core vss V = {amp_stuck} + (1 - {amp_stuck}) * tanh({gain} * (v(inp) - v(inn) - v(offset)))
Tamp core 0 late 0 z0=1k td={amp_delay} rel=10 abs=10
Ramp late 0 1k
Bla la vss V = 0.5 + 0.4 * v(late)
Blb lb vss V = 0.5 - 0.4 * v(late)

* the decision is sampled when latch rises and held in c2 until it rises again; transparent=1
* lets it through while latch is low. c2 takes it at the end of the latch edge, 0.25 ns after
* its middle, where the edge has a time point of its own
.model standin_switch sw vt=0.5 vh=0 ron=1 roff=1e15
.model standin_edge_switch sw vt=0.999 vh=0 ron=1 roff=1e15
Bsign sign vss V = v(vdd) * (0.5 - 0.5 * tanh((v(la) - v(lb)) / 1m))
Bsample sample vss V = 1 - v(latn) + {transparent}
Bhold hold vss V = v(latn) + {transparent}
S1 sign c1 sample vss standin_switch
C1 c1 vss 1f
Bc1 c1_driven vss V = v(c1)
S2 c1_driven c2 hold vss standin_edge_switch
C2 c2 vss 1f
R2 c2 vss 1e12

* hsr rises rise_delay and falls fall_delay after the decision: each delay is the time an RC of
* its own takes to half of a step, and its threshold gives an edge of about 1 ns whatever the
* delay. the product of the two rises with the later and falls with the earlier, their sum less
* the product the other way round
Bdecided decided vss V = v(c2) / v(vdd)
Rrise decided rc_rise {rise_delay / (1p * 0.693147)}
Crise rc_rise vss 1p
Brising rising vss V = 0.5 + 0.5 * tanh((v(rc_rise) - 0.5) / {rise_width})
Rfall decided rc_fall {fall_delay / (1p * 0.693147)}
Cfall rc_fall vss 1p
Bfalling falling vss V = 0.5 + 0.5 * tanh((v(rc_fall) - 0.5) / {fall_width})
Bhsr hsr vss V = (1 - v(pdn)) * (1 - {dead}) * (1 - {az_glitch} * v(azn)) * v(vdd)
+ * ({and_mode} * v(rising) * v(falling) + (1 - {and_mode}) * (v(rising) + v(falling) - v(rising) * v(falling)))
+ + v(pdn) * {pd_hsr}

* a charge into inp over kick_time from 2 ns after latch falls, once cmp has connected the
* capacitors, kick_low below 0.95 V and kick_high above. timer counts the time since latch fell,
* 1 V per us, and the window has smooth edges, so that the charge is integrated exactly
Ctimer timer vss 1p
Rtimer timer vss 1g
Btimer vss timer I = 1u * (1 - v(latn)) * (1 - v(azn))
Stimer timer vss latn vss standin_switch
Bkick vss inp I = ({kick_low} * (1 - v(high_cm)) + {kick_high} * v(high_cm)) / {kick_time} * (1 - v(azn))
+ * 0.5 * (tanh((v(timer) - 2m) / 0.2m) - tanh((v(timer) - 2m - {kick_window}) / 0.2m))

Bsupply vdd vss I = v(pdn) * {pd_leak} + (1 - v(pdn)) * ({idd} + {idd_cmp} * (1 - v(latn)))

* the transient stops at stop_at, where Bstop takes the root of a negative number
Bstop stop vss V = sqrt({stop_at} - time)
Rstop stop vss 1k
.ends
