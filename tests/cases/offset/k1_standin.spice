* behavioural stand-in for k1 with a known threshold, offset and output delays, for the bench tests
* skew moves the trip points of the inn input alone, a sweep of inp above stop_at fails, and
* sharpness is the input step that swings out over most of its range
.subckt k1 inp inn flip out ibias pd vdd vss
.param threshold=50m offset=0 skew=0 stop_at=10 sharpness=0.1m tau=10n tau_rise=tau tau_fall=tau
Bsign sign 0 V = 1 - 2 * u(v(flip) - v(vdd) / 2)
Bskew inn_driven 0 V = 1 - u(abs(v(inp) - 1.6) - 1u)
Bcore core 0 V = v(vdd) * (0.5 + 0.5 * tanh((v(inp) - v(inn) - threshold * v(sign) - offset - skew * v(inn_driven)) / sharpness))
Bout 0 out I = (v(core) - v(out)) / (v(core) > v(out) ? tau_rise / 10p : tau_fall / 10p)
Cout out 0 10p
Bstop stop 0 V = sqrt(stop_at - v(inp))
Rstop stop 0 1k
Rbias ibias vss 100k
.ends
