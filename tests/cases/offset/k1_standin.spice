* behavioural stand-in for k1 with a known threshold, offset and output delays, for the bench tests
.subckt k1 inp inn flip out ibias pd vdd vss
.param threshold=50m offset=0 tau=10n tau_rise=tau tau_fall=tau
Bsign sign 0 V = 1 - 2 * u(v(flip) - v(vdd) / 2)
Bcore core 0 V = v(vdd) * (0.5 + 0.5 * tanh((v(inp) - v(inn) - threshold * v(sign) - offset) / 0.1m))
Bout 0 out I = (v(core) - v(out)) / (v(core) > v(out) ? tau_rise / 10p : tau_fall / 10p)
Cout out 0 10p
Rbias ibias vss 100k
.ends
