* two differentiators into a voff held by a conductance, for the pulse widths of slope.FrontEnd
.param r=16k c=1p cn=0.2p g=70u cv=2.4p threshold=46m edge=50n slower=1n start=10n stop=300n

* one front end: filter nodes chf and clf, voff, and each pulse less the threshold
.subckt front canh canl high low
Ch canh chf {c}
Cnh chf 0 {cn}
Rh chf voff {r}
Cl canl clf {c}
Cnl clf 0 {cn}
Rl clf voff {r}
Rg voff 0 {1 / g}
Cv voff 0 {cv}
Eh pulse_high 0 chf voff 1
Vh pulse_high high {threshold}
El pulse_low 0 voff clf 1
Vl pulse_low low {threshold}
.ends

* equal edges, and canh slower by slower
Vh_equal canh_equal 0 pwl(0 0 {start} 0 {start + edge} 1)
Vl_equal canl_equal 0 pwl(0 1 {start} 1 {start + edge} 0)
Xequal canh_equal canl_equal high_equal low_equal front
Vh_slow canh_slow 0 pwl(0 0 {start} 0 {start + edge + slower} 1)
Vl_slow canl_slow 0 pwl(0 1 {start} 1 {start + edge} 0)
Xslow canh_slow canl_slow high_slow low_slow front

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.save v(high_equal) v(low_equal) v(high_slow) v(low_slow)
.tran 1p {stop} 0 5p

.control
set num_threads=1
run
* names of their own, so that a crossing that is not found leaves no earlier value behind
foreach case equal slow
  foreach side high low
    meas tran up_{$side}_{$case} when v({$side}_{$case})=0 rise=1
    meas tran down_{$side}_{$case} when v({$side}_{$case})=0 fall=1
    let width_{$side}_{$case} = (down_{$side}_{$case} - up_{$side}_{$case}) * 1e9
  end
end
echo "high_width_equal_ns = $&width_high_equal"
echo "low_width_equal_ns = $&width_low_equal"
echo "high_width_slow_ns = $&width_high_slow"
echo "low_width_slow_ns = $&width_low_slow"
.endc
.end
