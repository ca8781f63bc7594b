K2 clocked comparator: residual offset after auto-zero, decisions after 100 mV of the other sign, latch delay, kickback and current
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/k2.spice

.param vdd=3.3
* decisions=0 stops after the offset at 1.7 V, for the mismatch samples
.param decisions=1
.csparam decisions={decisions}
.csparam supply={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0
* pd is asserted for the last 1000 ns, with ik2 off as the bias mirror leaves it
Vpdc pdc 0 PWL(0 0 6000n 0 6000.5n 1)
Bpd pd 0 V = v(vdd) * v(pdc)
Iik2 0 ik2 PWL(0 10u 6000n 10u 6000.5n 0)
Xdut inp inn az latch hsr ik2 pd vdd vss k2

* charge capacitors, set through one pair of switches and connected to K2 through another, as
* the charge cell connects them while cmp is high
Ch caph 0 1p
Cl capl 0 1p
.model bench_switch sw vt=0.5 vh=0 ron=2k roff=1e12
Sset_h caph seth set 0 bench_switch
Sset_l capl setl set 0 bench_switch
Scmp_h caph inp cmp 0 bench_switch
Scmp_l capl inn cmp 0 bench_switch
Bseth seth 0 V = v(common) + v(difference) / 2
Bsetl setl 0 V = v(common) - v(difference) / 2

* slot 0 (from 0 ns) decides on -100 mV, so that the offset is measured after a decision as in
* the detector. az and the low latch start at 0 ns, so that the operating point finds every stage
* in unity gain and no latch at its balance point. slots 1 and 2 (from 500 and 1100 ns) measure the
* offset at a common mode of 1.7 V and then 0.2 V: the capacitors are set equal until 240 ns, az
* runs from 50 to 249 ns, cmp connects them from 250 to 545 ns with latch low, and 19.05 nA from
* capl to caph ramps their difference down to -2 mV, up to 2 mV and back from 280 ns. slots 3 to
* 10 (500 ns each, from 1700 ns) set the capacitors until 240 ns, auto-zero from 50 to 249 ns,
* connect them from 250 to 300 ns with latch low, and read hsr 50 ns after latch rises:
*   common mode 0.2 V: 100 mV, -0.3 mV, -100 mV, 0.3 mV
*   common mode 1.7 V: 100 mV, -0.3 mV, -100 mV, 0.3 mV
* slot 11 runs the next auto-zero, which must leave hsr alone, and pd follows from 6000 ns. az is low 0.5 ns before cmp rises,
* because K2 releases its inputs one buffer after az falls
Vaz azc 0 PWL(0n 1 249n 1 249.5n 0
+ 550n 0 550.5n 1 749n 1 749.5n 0 1150n 0 1150.5n 1 1349n 1 1349.5n 0
+ 1750n 0 1750.5n 1 1949n 1 1949.5n 0 2250n 0 2250.5n 1 2449n 1 2449.5n 0
+ 2750n 0 2750.5n 1 2949n 1 2949.5n 0 3250n 0 3250.5n 1 3449n 1 3449.5n 0
+ 3750n 0 3750.5n 1 3949n 1 3949.5n 0 4250n 0 4250.5n 1 4449n 1 4449.5n 0
+ 4750n 0 4750.5n 1 4949n 1 4949.5n 0 5250n 0 5250.5n 1 5449n 1 5449.5n 0
+ 5750n 0 5750.5n 1 5949n 1 5949.5n 0)
Baz az 0 V = v(vdd) * v(azc)
Vset set 0 PWL(0n 1 240n 1 240.5n 0
+ 500n 0 500.5n 1 740n 1 740.5n 0 1100n 0 1100.5n 1 1340n 1 1340.5n 0
+ 1700n 0 1700.5n 1 1940n 1 1940.5n 0 2200n 0 2200.5n 1 2440n 1 2440.5n 0
+ 2700n 0 2700.5n 1 2940n 1 2940.5n 0 3200n 0 3200.5n 1 3440n 1 3440.5n 0
+ 3700n 0 3700.5n 1 3940n 1 3940.5n 0 4200n 0 4200.5n 1 4440n 1 4440.5n 0
+ 4700n 0 4700.5n 1 4940n 1 4940.5n 0 5200n 0 5200.5n 1 5440n 1 5440.5n 0
+ 5700n 0 5700.5n 1 5940n 1 5940.5n 0)
Vcmp cmp 0 PWL(0n 0 250n 0 250.5n 1 300n 1 300.5n 0
+ 750n 0 750.5n 1 1045n 1 1045.5n 0 1350n 0 1350.5n 1 1645n 1 1645.5n 0
+ 1950n 0 1950.5n 1 2000n 1 2000.5n 0 2450n 0 2450.5n 1 2500n 1 2500.5n 0
+ 2950n 0 2950.5n 1 3000n 1 3000.5n 0 3450n 0 3450.5n 1 3500n 1 3500.5n 0
+ 3950n 0 3950.5n 1 4000n 1 4000.5n 0 4450n 0 4450.5n 1 4500n 1 4500.5n 0
+ 4950n 0 4950.5n 1 5000n 1 5000.5n 0 5450n 0 5450.5n 1 5500n 1 5500.5n 0)
Vlatch latchc 0 PWL(0n 0 300n 0 300.5n 1
+ 750n 1 750.5n 0 1045n 0 1045.5n 1 1350n 1 1350.5n 0 1645n 0 1645.5n 1
+ 1950n 1 1950.5n 0 2000n 0 2000.5n 1 2450n 1 2450.5n 0 2500n 0 2500.5n 1
+ 2950n 1 2950.5n 0 3000n 0 3000.5n 1 3450n 1 3450.5n 0 3500n 0 3500.5n 1
+ 3950n 1 3950.5n 0 4000n 0 4000.5n 1 4450n 1 4450.5n 0 4500n 0 4500.5n 1
+ 4950n 1 4950.5n 0 5000n 0 5000.5n 1 5450n 1 5450.5n 0 5500n 0 5500.5n 1)
Blatch latch 0 V = v(vdd) * v(latchc)
Vcommon common 0 PWL(0 1.7 1100n 1.7 1100.5n 0.2 3700n 0.2 3700.5n 1.7)
Vdifference difference 0 PWL(0 -100m 500n -100m 500.5n 0
+ 1700n 0 1700.5n 100m 2200n 100m 2200.5n -0.3m 2700n -0.3m 2700.5n -100m 3200n -100m 3200.5n 0.3m
+ 3700n 0.3m 3700.5n 100m 4200n 100m 4200.5n -0.3m 4700n -0.3m 4700.5n -100m 5200n -100m 5200.5n 0.3m)
Iramp capl caph PWL(0n 0
+ 780n 0 780.1n -19.05n 832.5n -19.05n 832.6n 19.05n 937.5n 19.05n 937.6n -19.05n 1042.5n -19.05n 1042.6n 0
+ 1380n 0 1380.1n -19.05n 1432.5n -19.05n 1432.6n 19.05n 1537.5n 19.05n 1537.6n -19.05n 1642.5n -19.05n 1642.6n 0)

.control
set num_threads=1
option reltol=1e-4
save v(inp) v(inn) v(caph) v(capl) v(latch) v(hsr) v(xdut.la) v(xdut.lb) i(vdd)
if decisions > 0.5
  set stop = 7000n
else
  set stop = 1100n
end

* offsets within 0.0015 mV and latch delays within 0.001 ns of a run at reltol 1e-5 and 0.1 ns
* steps, at tt and ff_hot, on two mismatch samples at tt and one at ss_cold
tran 0.1n $stop 0 2n
set complete = 1
let reached = time[length(time) - 1]
if reached lt $stop - 1n
  echo k2: the transient stopped at $&reached s
  set complete = 0
end
let half = supply / 2
let split = v(xdut.la) - v(xdut.lb)
let stored = v(caph) - v(capl)

* offset: the output stage amplifies while latch is low, and la - lb crosses zero on the way up
* and on the way down of each ramp. the mean of the two crossings drops the delay of the stages.
* the capacitors float as in the detector, so the change that K2 gives their difference when cmp
* connects them at zero is taken off, and the offset is the difference that they must hold before
* cmp, to within the 4% of it that K2's input shares. the latch's own offset is left out: on six
* mismatch samples at tt and four at ss_cold, a bisection on the decisions (tests/cases/k2/bisect.sp)
* read 0.020 mV rms and at most 0.039 mV apart
let offset = vector(2)
let k = 0
foreach start 500n 1100n
  if (k gt 0) and (decisions lt 0.5)
    break
  end
  let slot = k + 1
  let before_at = $start + 248n
  let settled_at = $start + 279n
  let up_from = $start + 332.5n
  let up_to = $start + 437.5n
  let down_to = $start + 545n
  let first = -1
  let last = -1
  meas tran first when split=0 rise=1 from=$&up_from to=$&up_to
  meas tran last when split=0 rise=last from=$&up_from to=$&up_to
  let rising = first
  if not ((first gt 0) and (last - first lt 1p))
    echo k2: the output stage does not cross once on the ramp up of slot $&slot
    set complete = 0
  end
  let first = -1
  let last = -1
  meas tran first when split=0 fall=1 from=$&up_to to=$&down_to
  meas tran last when split=0 fall=last from=$&up_to to=$&down_to
  let falling = first
  if not ((first gt 0) and (last - first lt 1p))
    echo k2: the output stage does not cross once on the ramp down of slot $&slot
    set complete = 0
  end
  let trip_up = 0
  let trip_down = 0
  let held = 0
  let connected = 0
  meas tran trip_up find stored at=$&rising
  meas tran trip_down find stored at=$&falling
  meas tran held find stored at=$&before_at
  meas tran connected find stored at=$&settled_at
  set entry = $&k
  let offset[$entry] = ((trip_up + trip_down) / 2 - (connected - held)) * 1e3
  let k = k + 1
end

if decisions > 0.5
  * decisions, read 50 ns after latch. hsr keeps its old level from cmp until latch (until the
  * reading where it does not change) and the new one until the next latch; a small input counts
  * only after the 100 mV decision before it came out right
  compose expected values 0 1 1 0 0 1 1 0
  let correct = vector(8)
  let kick = vector(4)
  let delay = vector(8)

  * the ramp before slot 3 ends below zero, so hsr starts high
  let before_state = 1
  set timed = 1
  let k = 0
  while k lt 8
    set entry = $&k
    let start = 1700n + 500n * k
    let cmp_at = start + 250n
    let latch_from = start + 295n
    let latch_to = start + 310n
    let hold_to = start + 800n
    let latch_at = -1
    meas tran latch_at when v(latch)=$&half rise=1 from=$&latch_from to=$&latch_to
    let read_at = latch_at + 50n
    let toggle = expected[$entry] ne before_state
    let early_to = read_at
    if toggle
      let early_to = latch_at
    end
    let high = -1
    let lowest = -1
    let highest = -1
    let early_low = -1
    let early_high = -1
    meas tran high find v(hsr) at=$&read_at
    meas tran lowest min v(hsr) from=$&read_at to=$&hold_to
    meas tran highest max v(hsr) from=$&read_at to=$&hold_to
    meas tran early_low min v(hsr) from=$&cmp_at to=$&early_to
    meas tran early_high max v(hsr) from=$&cmp_at to=$&early_to
    if expected[$entry] gt 0.5
      let correct[$entry] = (high gt 0.9 * supply) and (lowest gt 0.9 * supply)
    else
      let correct[$entry] = (high gt -0.5) and (high lt 0.1 * supply) and (highest lt 0.1 * supply)
    end
    if before_state gt 0.5
      let kept = early_low gt 0.9 * supply
    else
      let kept = (early_low gt -0.5) and (early_high lt 0.1 * supply)
    end
    let correct[$entry] = correct[$entry] * kept

    * time from latch to hsr where a right decision changes it. a wrong or late one leaves the
    * latch delay unknown, and its decision fails
    let delay[$entry] = 0
    if toggle
      if correct[$entry] gt 0.5
        let hsr_at = -1
        meas tran hsr_at when v(hsr)=$&half cross=1 from=$&latch_at to=$&read_at
        let delay[$entry] = (hsr_at - latch_at) * 1e9
      else
        let slot = k + 3
        echo k2: hsr does not change within 50 ns of latch in slot $&slot
        set timed = 0
      end
    end
    let before_state = expected[$entry]

    * change of the capacitor difference from before cmp to the end of cmp and after latch
    if k - 2 * floor(k / 2) eq 1
      let before_at = start + 249n
      let during_at = start + 299n
      let after_at = start + 340n
      let before = 0
      let during = 0
      let after = 0
      meas tran before find stored at=$&before_at
      meas tran during find stored at=$&during_at
      meas tran after find stored at=$&after_at
      let case = (k - 1) / 2
      set case = $&case
      let kick[$case] = max(abs(during - before), abs(after - before)) * 1e3
    end
    let k = k + 1
  end

  * mean current over the decision slots, ik2 included, and over the second half of pd, where the
  * floating nodes have settled; the current of a single time point rings by several 100 nA
  let idd_from = 1700n
  let idd_to = 5700n
  meas tran vdd_mean avg i(vdd) from=$&idd_from to=$&idd_to
  let pd_from = 6500n
  let pd_to = 6999n
  meas tran pd_supply avg i(vdd) from=$&pd_from to=$&pd_to
  meas tran pd_hsr find v(hsr) at=$&pd_to
end

if $complete eq 1
  let value = offset[0]
  echo offset_mv = $&value
  if decisions > 0.5
    let value = -pd_supply * 1e9
    echo pd_na = $&value
    let value = pd_hsr
    echo pd_hsr_v = $&value
    let value = offset[1]
    echo offset_low_mv = $&value
    let k = 1
    while k lt 8
      set entry = $&k
      let value = correct[$entry]
      let k = k - 1
      set entry = $&k
      let value = value * correct[$entry]
      echo decision_ok = $&value
      let k = k + 3
    end
    if $timed eq 1
      let value = vecmax(delay)
      echo latch_ns = $&value
    end
    let value = vecmax(kick)
    echo kickback_mv = $&value
    let value = value / 6.7
    echo kickback_ns = $&value
    let value = (-vdd_mean + 10u) * 1e6
    echo idd_ua = $&value
  end
end

* cpu seconds of this ngspice run, printed for the ci log
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = os.getppid(); pid = pid if open('/proc/%d/comm' % pid).read().strip() == 'ngspice' else int(stat(pid)[1]); fields = stat(pid); print(); print('cpu_s', '=', round((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
