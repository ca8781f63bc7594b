Line capacitance of CANH and CANL at 1 MHz on the detector, with the input selectors in each state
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
Vpd pd 0 0
Iref 0 iref 10u

Xdut canh canl iref pd dir swap az cmp latch clear arm hsr htd seen vdd vss detector

* the sequence inputs rest as at start-up: K2 at unity gain, the pair of the current type cleared
Vaz az 0 {vdd}
Vcmp cmp 0 0
Vlatch latch 0 0
Vclear clear 0 {vdd}
Varm arm 0 {vdd}

* recessive lines, each driven in turn
Vcanh canh 0 dc 1.5 ac 0
Vcanl canl 0 dc 1.5 ac 0
Vdir dir 0 0
Vswap swap 0 0
Ivoff 0 xdut.voff dc 0 ac 0

* the charge pair of the other type has no dc path, and the operating point finds no solution for
* it without a shunt. a shunt of 0.1 to 10 TOhm at every node gives the same line_pf within 1 aF
.option rshunt=1e12

.csparam supply={vdd}

.control
set num_threads=1
set level = $&supply

* each analysis starts with no plot left, so that one that fails leaves its value at -1 and
* cannot read the vectors of the one before
let values = vector(8) * 0 - 1
foreach state 0 1 2 3
  if $state = 0
    alter vdir dc = 0
    alter vswap dc = 0
  end
  if $state = 1
    alter vdir dc = $level
  end
  if $state = 2
    alter vswap dc = $level
  end
  if $state = 3
    alter vdir dc = 0
  end
  destroy all
  alter vcanh ac = 1
  alter vcanl ac = 0
  ac lin 1 1meg 1meg
  let values[2 * $state] = -imag(i(vcanh)) / (2 * pi * 1e6) * 1e12
  destroy all
  alter vcanh ac = 0
  alter vcanl ac = 1
  ac lin 1 1meg 1meg
  let values[2 * $state + 1] = -imag(i(vcanl)) / (2 * pi * 1e6) * 1e12
end

* impedance of voff at 1 MHz, for the hand calculation of the line capacitance
destroy all
alter vcanl ac = 0
alter ivoff ac = 1
let impedance = -1
ac lin 1 1meg 1meg
let impedance = abs(v(xdut.voff))

let complete = 1
let k = 0
while k < 8
  if not ((values[k] gt 0) and (values[k] lt 1e30))
    let complete = 0
  end
  let k = k + 1
end
if not ((impedance gt 0) and (impedance lt 1e30))
  let complete = 0
end
if complete eq 1
  let k = 0
  while k < 8
    let value = values[k]
    echo line_pf = $&value
    let k = k + 1
  end
  let value = impedance / 1e3
  echo voff_kohm = $&value
else
  echo cin: an analysis failed
end

* cpu seconds of this ngspice run, printed for the ci log
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = os.getppid(); pid = pid if open('/proc/%d/comm' % pid).read().strip() == 'ngspice' else int(stat(pid)[1]); fields = stat(pid); print(); print('cpu_s', '=', round((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
