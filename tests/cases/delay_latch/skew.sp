delay latch: htd for a canh pulse start later by skew, seen after one or both pulses, pd
.param vdd=3.3 skew=0.2 swap=0 ramp=1
.csparam supply={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 PWL(0 {vdd} 20n {vdd} 20.5n 0 950n 0 950.5n {vdd})
Varm arm 0 PWL(0 {vdd} 50n {vdd} 50.5n 0 400n 0 400.5n {vdd} 450n {vdd} 450.5n 0
+ 700n 0 700.5n {vdd} 750n {vdd} 750.5n 0)
Vswap swap 0 {swap * vdd}

* canh and canl pulses from 100 ns, canh later by skew; path a carries canh while swap is low.
* from 500 ns path a alone, from 740 ns path b over the end of arm and path a after it
Vcanh canh 0 PWL(0 0 {100n + skew * 1n} 0 {100n + (skew + ramp) * 1n} {vdd} 200n {vdd} 201n 0)
Vcanl canl 0 PWL(0 0 100n 0 {100n + ramp * 1n} {vdd} 200n {vdd} 201n 0)
Va1 one_a 0 PWL(0 0 500n 0 501n {vdd} 600n {vdd} 601n 0 760n 0 761n {vdd} 850n {vdd} 851n 0)
Vb1 one_b 0 PWL(0 0 740n 0 741n {vdd} 850n {vdd} 851n 0)
Bout_a out_a 0 V = v(one_a) + (swap > 0.5 ? v(canl) : v(canh))
Bout_b out_b 0 V = v(one_b) + (swap > 0.5 ? v(canh) : v(canl))
Xdut out_a out_b swap arm pd htd seen vdd vss delay_latch

.control
set num_threads=1
option reltol=1e-5
tran 0.05n 1000n 0 0.2n
meas tran htd_v find v(htd) at=300n
meas tran seen_v find v(seen) at=300n
meas tran seen_one_v find v(seen) at=650n
meas tran seen_overlap_v find v(seen) at=900n
meas tran htd_pd_v find v(htd) at=990n
.endc
.end
