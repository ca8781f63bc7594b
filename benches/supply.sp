Supply current of the detector over a dominant and a recessive bit with the full sequence, and in power-down
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/k1.spice
.include ../netlist/bias_mirror.spice
.include ../netlist/reference.spice
.include ../netlist/differentiator.spice
.include ../netlist/input_selector.spice
.include ../netlist/charge.spice
.include ../netlist/k2.spice
.include ../netlist/delay_latch.spice
.include ../netlist/detector.spice

.param vdd=3.3

Vdd vdd 0 {vdd}
Vss vss 0 0

* the outside reference is switched off with pd
Iref 0 iref_source PWL(0 10u 4500n 10u 4500.5n 0)
Viref iref_source iref 0
Vpd pd 0 PWL(0 0 4500n 0 4500.5n {vdd})

Xdut canh canl iref pd dir swap az cmp latch clear arm hsr htd seen vdd vss detector

* the idle charge pair has no dc path, so the operating point holds all four capacitors cleared
.ic v(xdut.xcharge.ch_rd)=0 v(xdut.xcharge.cl_rd)=0 v(xdut.xcharge.ch_dr)=0 v(xdut.xcharge.cl_dr)=0

* a pair of four bits from 500 ns, 50 ns bus edges 60 ns into each bit: recessive to dominant and
* dominant to recessive with swap low, then both with swap high. the rd pair is compared and
* cleared in the third bit and the dr pair in the fourth, and the mean is taken over these two
Vcanh canh 0 PWL(0 1.5 560n 1.5 610n 2.5 1560n 2.5 1610n 1.5 2560n 1.5 2610n 2.5 3560n 2.5 3610n 1.5)
Vcanl canl 0 PWL(0 1.5 560n 1.5 610n 0.5 1560n 0.5 1610n 1.5 2560n 1.5 2610n 0.5 3560n 0.5 3610n 1.5)

* start-up clears the rd pair with dir high and then the dr pair with dir low
Vdir dir 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 325n 0 325.5n {vdd} 1325n {vdd} 1325.5n 0
+ 2325n 0 2325.5n {vdd} 3325n {vdd} 3325.5n 0 4325n 0 4325.5n {vdd})
Vswap swap 0 PWL(0 0 2325n 0 2325.5n {vdd} 4325n {vdd} 4325.5n 0)
Vclear clear 0 PWL(0 {vdd} 200n {vdd} 200.5n 0 2850n 0 2850.5n {vdd} 3300n {vdd} 3300.5n 0
+ 3850n 0 3850.5n {vdd} 4300n {vdd} 4300.5n 0)
Varm arm 0 PWL(0 {vdd} 400n {vdd} 400.5n 0 1350n 0 1350.5n {vdd} 1400n {vdd} 1400.5n 0
+ 2350n 0 2350.5n {vdd} 2400n {vdd} 2400.5n 0 3350n 0 3350.5n {vdd} 3400n {vdd} 3400.5n 0
+ 4350n 0 4350.5n {vdd} 4400n {vdd} 4400.5n 0)

* K2 starts at unity gain with az high and latch low
Vaz az 0 PWL(0 {vdd} 249.5n {vdd} 250n 0 550n 0 550.5n {vdd} 749.5n {vdd} 750n 0
+ 1550n 0 1550.5n {vdd} 1749.5n {vdd} 1750n 0 2550n 0 2550.5n {vdd} 2749.5n {vdd} 2750n 0
+ 3550n 0 3550.5n {vdd} 3749.5n {vdd} 3750n 0)
Vcmp cmp 0 PWL(0 0 2750n 0 2750.5n {vdd} 2800n {vdd} 2800.5n 0 3750n 0 3750.5n {vdd} 3800n {vdd}
+ 3800.5n 0)
Vlatch latch 0 PWL(0 0 300n 0 300.5n {vdd} 2750n {vdd} 2750.5n 0 2800n 0 2800.5n {vdd}
+ 3750n {vdd} 3750.5n 0 3800n 0 3800.5n {vdd})

.control
set num_threads=1
save i(vdd) i(viref)
* transient settings
option reltol=1e-5 klu
tran 0.5n 6.5u 0 5n

* an error in a condition reads as false, so a missing time vector leaves the run incomplete
let complete = 0
let reached = time[length(time) - 1]
if reached ge 6.5u
  let complete = 1
else
  echo supply: the transient stopped at $&reached s
end

* bits three and four, and 1.5 to 2 us after pd rises at 4.5 us. the nodes still discharge there,
* so the power-down current reads a few nA above its settled value
if complete eq 1
  meas tran vdd_active avg i(vdd) from=2500n to=4500n
  meas tran iref_active avg i(viref) from=2500n to=4500n
  meas tran vdd_down avg i(vdd) from=6000n to=6500n
  meas tran iref_down avg i(viref) from=6000n to=6500n

  * vdd delivers a negative i(vdd), and iref takes a positive i(viref)
  let drawn = -vdd_active * 1e6
  let sunk = iref_active * 1e6
  if (drawn gt 0) and (sunk gt 0) and (drawn lt 1e30) and (sunk lt 1e30)
    let active = drawn + sunk
    echo idd_ua = $&active
    echo iref_ua = $&sunk
  else
    echo supply: vdd or iref takes no current in operation
  end

  let drawn_down = -vdd_down * 1e6
  let sunk_down = iref_down * 1e6
  let down = drawn_down + sunk_down
  if (down gt -1e30) and (down lt 1e30) and (sunk_down gt -1e30) and (sunk_down lt 1e30)
    echo ipd_ua = $&down
    echo iref_pd_ua = $&sunk_down
  else
    echo supply: no power-down current
  end
end

* cpu seconds of this ngspice run, printed for the ci log
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = os.getppid(); pid = pid if open('/proc/%d/comm' % pid).read().strip() == 'ngspice' else int(stat(pid)[1]); fields = stat(pid); print(); print('cpu_s', '=', round((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
