K2 offset by bisection on its decisions, 12 comparisons at each common mode, each after a decision on -100 mV
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/k2.spice

.param vdd=3.3
.csparam supply={vdd}

Vpd pd 0 0
Iik2 0 ik2 10u
Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut inp inn az latch hsr ik2 pd vdd vss k2

Ch caph 0 1p
Cl capl 0 1p
.model bench_switch sw vt=0.5 vh=0 ron=2k roff=1e12
Sset_h caph seth set 0 bench_switch
Sset_l capl setl set 0 bench_switch
Scmp_h caph inp cmp 0 bench_switch
Scmp_l capl inn cmp 0 bench_switch
Vcommon common 0 1.7
Vtried tried 0 0
Bdifference difference 0 V = time < 500n ? -100m : v(tried)
Bseth seth 0 V = v(common) + v(difference) / 2
Bsetl setl 0 V = v(common) - v(difference) / 2

* the first slot decides on -100 mV as slot 0 of the k2 bench does, the second is timed as its
* decision slots and reads hsr 50 ns after latch
Vaz azc 0 PWL(0 1 249n 1 249.5n 0 550n 0 550.5n 1 749n 1 749.5n 0)
Baz az 0 V = v(vdd) * v(azc)
Vset set 0 PWL(0 1 240n 1 240.5n 0 500n 0 500.5n 1 740n 1 740.5n 0)
Vcmp cmp 0 PWL(0 0 250n 0 250.5n 1 300n 1 300.5n 0 750n 0 750.5n 1 800n 1 800.5n 0)
Vlatch latchc 0 PWL(0 0 300n 0 300.5n 1 750n 1 750.5n 0 800n 0 800.5n 1)
Blatch latch 0 V = v(vdd) * v(latchc)

.control
set num_threads=1
option reltol=1e-4
save v(hsr)
set complete = 1
let offset = vector(2)
let k = 0
foreach common 1.7 0.2
  alter vcommon dc = $common

  * the bounds are kept in variables, because every tran opens a plot of its own
  set low = -2m
  set high = 2m
  let step = 0
  while step lt 12
    let middle = ($low + $high) / 2
    set middle = $&middle
    alter vtried dc = $middle
    tran 0.1n 860n 0 2n
    let reached = time[length(time) - 1]
    if reached lt 859n
      echo bisect: the transient stopped at $&reached s
      set complete = 0
    end
    let decided = -1
    meas tran decided find v(hsr) at=850.25n
    if not ((decided gt 0.9 * supply) or ((decided gt -0.5) and (decided lt 0.1 * supply)))
      echo bisect: no decision at $middle V
      set complete = 0
    end
    if decided gt supply / 2
      set low = $middle
    else
      set high = $middle
    end
    let step = step + 1

    * ngspice 45 has crashed after some 30 plots of this loop, so each is dropped once it is read
    destroy all
  end
  let lowest = $low
  let highest = $high
  if (lowest lt -1.999m) or (highest gt 1.999m)
    echo bisect: no trip within +-2 mV at a common mode of $common V
    set complete = 0
  end
  set entry = $&k
  let offset[$entry] = ($low + $high) / 2 * 1e3
  let k = k + 1
end
if $complete eq 1
  let value = offset[0]
  echo offset_mv = $&value
  let value = offset[1]
  echo offset_low_mv = $&value
end
.endc
.end
