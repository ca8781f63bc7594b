Delay decision of the detector: htd for canh early and late, hsr for a faster and a slower canh, seen for a missing edge and over the end of arm, and the htd decision points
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
.param edge=50n
* canh skew of bits 0 and 1, moved by the search
.param skew_rd=0.2n skew_dr=-0.2n
.csparam supply={vdd}
.csparam edge={edge}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref 0 iref 10u

Xdut canh canl iref pd dir swap az cmp latch clear arm hsr htd seen vdd vss detector

* 35 bits of 1 us from 4 us. the detector needs about 3 us from t = 0 to settle (a first pair read
* at 1 us was 3 mV and its K1 lead 0.2 ns off a later pair, one read at 4 us was not), so every run
* idles up to 4 us. bits 0 to 31 are eight pairs of four (recessive to dominant with swap low,
* dominant to recessive, the same two with swap high), each compared and cleared as in operation.
* the canh edge starts 60 ns into the bit plus its skew, canl's at 60 ns:
*   bits 0 to 7     canh late and early by 0.2 ns, the sign alternating from bit to bit
*   bits 8 to 15    the same by 0.4 ns
*   bits 16 to 23   the same by 1 ns
*   bits 24 to 27   canh 1 ns faster (edge - 1 ns), no skew
*   bits 28 to 31   canh 1 ns slower (edge + 1 ns), no skew
*   bit 32          recessive to dominant with swap low, canl makes no edge, so path b stays off
*   bit 33          dominant to recessive with swap high, canl makes no edge, so path a stays off
*   bit 34          recessive to dominant with both edges from 135 ns before the bit, so that the
*                   K1 pulses are on when arm falls
* the hsr pairs carry no skew because 1 ns of skew alone moves the pair difference by about 3.4 mV.
* the pairs of bits 32 and 33 are cleared without a compare, as the sequencer does after a missing
* measurement
Vcanh canh 0 PWL(0 1.5 {4060n+skew_rd} 1.5 {4060n+skew_rd+edge} 2.5 {5060n+skew_dr} 2.5
+ {5060n+skew_dr+edge} 1.5 6060.2n 1.5 {6060.2n+edge} 2.5 7059.8n 2.5 {7059.8n+edge} 1.5 8059.8n 1.5
+ {8059.8n+edge} 2.5 9060.2n 2.5 {9060.2n+edge} 1.5 10059.8n 1.5 {10059.8n+edge} 2.5 11060.2n 2.5
+ {11060.2n+edge} 1.5 12060.4n 1.5 {12060.4n+edge} 2.5 13059.6n 2.5 {13059.6n+edge} 1.5 14060.4n 1.5
+ {14060.4n+edge} 2.5 15059.6n 2.5 {15059.6n+edge} 1.5 16059.6n 1.5 {16059.6n+edge} 2.5 17060.4n 2.5
+ {17060.4n+edge} 1.5 18059.6n 1.5 {18059.6n+edge} 2.5 19060.4n 2.5 {19060.4n+edge} 1.5 20061n 1.5
+ {20061n+edge} 2.5 21059n 2.5 {21059n+edge} 1.5 22061n 1.5 {22061n+edge} 2.5 23059n 2.5
+ {23059n+edge} 1.5 24059n 1.5 {24059n+edge} 2.5 25061n 2.5 {25061n+edge} 1.5 26059n 1.5
+ {26059n+edge} 2.5 27061n 2.5 {27061n+edge} 1.5 28060n 1.5 {28060n+edge-1n} 2.5 29060n 2.5
+ {29060n+edge-1n} 1.5 30060n 1.5 {30060n+edge-1n} 2.5 31060n 2.5 {31060n+edge-1n} 1.5 32060n 1.5
+ {32060n+edge+1n} 2.5 33060n 2.5 {33060n+edge+1n} 1.5 34060n 1.5 {34060n+edge+1n} 2.5 35060n 2.5
+ {35060n+edge+1n} 1.5 36060n 1.5 {36060n+edge} 2.5 37060n 2.5 {37060n+edge} 1.5 37865n 1.5
+ {37865n+edge} 2.5)
Vcanl canl 0 PWL(0 1.5 4060n 1.5 {4060n+edge} 0.5 5060n 0.5 {5060n+edge} 1.5 6060n 1.5 {6060n+edge}
+ 0.5 7060n 0.5 {7060n+edge} 1.5 8060n 1.5 {8060n+edge} 0.5 9060n 0.5 {9060n+edge} 1.5 10060n 1.5
+ {10060n+edge} 0.5 11060n 0.5 {11060n+edge} 1.5 12060n 1.5 {12060n+edge} 0.5 13060n 0.5
+ {13060n+edge} 1.5 14060n 1.5 {14060n+edge} 0.5 15060n 0.5 {15060n+edge} 1.5 16060n 1.5
+ {16060n+edge} 0.5 17060n 0.5 {17060n+edge} 1.5 18060n 1.5 {18060n+edge} 0.5 19060n 0.5
+ {19060n+edge} 1.5 20060n 1.5 {20060n+edge} 0.5 21060n 0.5 {21060n+edge} 1.5 22060n 1.5
+ {22060n+edge} 0.5 23060n 0.5 {23060n+edge} 1.5 24060n 1.5 {24060n+edge} 0.5 25060n 0.5
+ {25060n+edge} 1.5 26060n 1.5 {26060n+edge} 0.5 27060n 0.5 {27060n+edge} 1.5 28060n 1.5
+ {28060n+edge} 0.5 29060n 0.5 {29060n+edge} 1.5 30060n 1.5 {30060n+edge} 0.5 31060n 0.5
+ {31060n+edge} 1.5 32060n 1.5 {32060n+edge} 0.5 33060n 0.5 {33060n+edge} 1.5 34060n 1.5
+ {34060n+edge} 0.5 35060n 0.5 {35060n+edge} 1.5 37865n 1.5 {37865n+edge} 0.5)

* start-up clears the rd pair with dir high and then the dr pair with dir low, and arm stays high
* up to the first bit. dir and swap change at 825 ns of the bit before their transition, and arm
* runs from 850 to 900 ns
Vdir dir 0 PWL(0 {vdd} 100n {vdd} 100.5n 0 3825n 0 3825.5n {vdd} 4825n {vdd} 4825.5n 0 5825n 0
+ 5825.5n {vdd} 6825n {vdd} 6825.5n 0 7825n 0 7825.5n {vdd} 8825n {vdd} 8825.5n 0 9825n 0 9825.5n
+ {vdd} 10825n {vdd} 10825.5n 0 11825n 0 11825.5n {vdd} 12825n {vdd} 12825.5n 0 13825n 0 13825.5n
+ {vdd} 14825n {vdd} 14825.5n 0 15825n 0 15825.5n {vdd} 16825n {vdd} 16825.5n 0 17825n 0 17825.5n
+ {vdd} 18825n {vdd} 18825.5n 0 19825n 0 19825.5n {vdd} 20825n {vdd} 20825.5n 0 21825n 0 21825.5n
+ {vdd} 22825n {vdd} 22825.5n 0 23825n 0 23825.5n {vdd} 24825n {vdd} 24825.5n 0 25825n 0 25825.5n
+ {vdd} 26825n {vdd} 26825.5n 0 27825n 0 27825.5n {vdd} 28825n {vdd} 28825.5n 0 29825n 0 29825.5n
+ {vdd} 30825n {vdd} 30825.5n 0 31825n 0 31825.5n {vdd} 32825n {vdd} 32825.5n 0 33825n 0 33825.5n
+ {vdd} 34825n {vdd} 34825.5n 0 35825n 0 35825.5n {vdd} 36825n {vdd} 36825.5n 0 37825n 0 37825.5n
+ {vdd})
Vswap swap 0 PWL(0 0 5825n 0 5825.5n {vdd} 7825n {vdd} 7825.5n 0 9825n 0 9825.5n {vdd} 11825n {vdd}
+ 11825.5n 0 13825n 0 13825.5n {vdd} 15825n {vdd} 15825.5n 0 17825n 0 17825.5n {vdd} 19825n {vdd}
+ 19825.5n 0 21825n 0 21825.5n {vdd} 23825n {vdd} 23825.5n 0 25825n 0 25825.5n {vdd} 27825n {vdd}
+ 27825.5n 0 29825n 0 29825.5n {vdd} 31825n {vdd} 31825.5n 0 33825n 0 33825.5n {vdd} 35825n {vdd}
+ 35825.5n 0 36825n 0 36825.5n {vdd} 37825n {vdd} 37825.5n 0)
Vclear clear 0 PWL(0 {vdd} 200n {vdd} 200.5n 0 6350n 0 6350.5n {vdd} 6800n {vdd} 6800.5n 0 7350n 0
+ 7350.5n {vdd} 7800n {vdd} 7800.5n 0 10350n 0 10350.5n {vdd} 10800n {vdd} 10800.5n 0 11350n 0
+ 11350.5n {vdd} 11800n {vdd} 11800.5n 0 14350n 0 14350.5n {vdd} 14800n {vdd} 14800.5n 0 15350n 0
+ 15350.5n {vdd} 15800n {vdd} 15800.5n 0 18350n 0 18350.5n {vdd} 18800n {vdd} 18800.5n 0 19350n 0
+ 19350.5n {vdd} 19800n {vdd} 19800.5n 0 22350n 0 22350.5n {vdd} 22800n {vdd} 22800.5n 0 23350n 0
+ 23350.5n {vdd} 23800n {vdd} 23800.5n 0 26350n 0 26350.5n {vdd} 26800n {vdd} 26800.5n 0 27350n 0
+ 27350.5n {vdd} 27800n {vdd} 27800.5n 0 30350n 0 30350.5n {vdd} 30800n {vdd} 30800.5n 0 31350n 0
+ 31350.5n {vdd} 31800n {vdd} 31800.5n 0 34350n 0 34350.5n {vdd} 34800n {vdd} 34800.5n 0 35350n 0
+ 35350.5n {vdd} 35800n {vdd} 35800.5n 0 36350n 0 36350.5n {vdd} 36800n {vdd} 36800.5n 0 37350n 0
+ 37350.5n {vdd} 37800n {vdd} 37800.5n 0)
Varm arm 0 PWL(0 {vdd} 3900n {vdd} 3900.5n 0 4850n 0 4850.5n {vdd} 4900n {vdd} 4900.5n 0 5850n 0
+ 5850.5n {vdd} 5900n {vdd} 5900.5n 0 6850n 0 6850.5n {vdd} 6900n {vdd} 6900.5n 0 7850n 0 7850.5n
+ {vdd} 7900n {vdd} 7900.5n 0 8850n 0 8850.5n {vdd} 8900n {vdd} 8900.5n 0 9850n 0 9850.5n {vdd}
+ 9900n {vdd} 9900.5n 0 10850n 0 10850.5n {vdd} 10900n {vdd} 10900.5n 0 11850n 0 11850.5n {vdd}
+ 11900n {vdd} 11900.5n 0 12850n 0 12850.5n {vdd} 12900n {vdd} 12900.5n 0 13850n 0 13850.5n {vdd}
+ 13900n {vdd} 13900.5n 0 14850n 0 14850.5n {vdd} 14900n {vdd} 14900.5n 0 15850n 0 15850.5n {vdd}
+ 15900n {vdd} 15900.5n 0 16850n 0 16850.5n {vdd} 16900n {vdd} 16900.5n 0 17850n 0 17850.5n {vdd}
+ 17900n {vdd} 17900.5n 0 18850n 0 18850.5n {vdd} 18900n {vdd} 18900.5n 0 19850n 0 19850.5n {vdd}
+ 19900n {vdd} 19900.5n 0 20850n 0 20850.5n {vdd} 20900n {vdd} 20900.5n 0 21850n 0 21850.5n {vdd}
+ 21900n {vdd} 21900.5n 0 22850n 0 22850.5n {vdd} 22900n {vdd} 22900.5n 0 23850n 0 23850.5n {vdd}
+ 23900n {vdd} 23900.5n 0 24850n 0 24850.5n {vdd} 24900n {vdd} 24900.5n 0 25850n 0 25850.5n {vdd}
+ 25900n {vdd} 25900.5n 0 26850n 0 26850.5n {vdd} 26900n {vdd} 26900.5n 0 27850n 0 27850.5n {vdd}
+ 27900n {vdd} 27900.5n 0 28850n 0 28850.5n {vdd} 28900n {vdd} 28900.5n 0 29850n 0 29850.5n {vdd}
+ 29900n {vdd} 29900.5n 0 30850n 0 30850.5n {vdd} 30900n {vdd} 30900.5n 0 31850n 0 31850.5n {vdd}
+ 31900n {vdd} 31900.5n 0 32850n 0 32850.5n {vdd} 32900n {vdd} 32900.5n 0 33850n 0 33850.5n {vdd}
+ 33900n {vdd} 33900.5n 0 34850n 0 34850.5n {vdd} 34900n {vdd} 34900.5n 0 35850n 0 35850.5n {vdd}
+ 35900n {vdd} 35900.5n 0 36850n 0 36850.5n {vdd} 36900n {vdd} 36900.5n 0 37850n 0 37850.5n {vdd}
+ 37900n {vdd} 37900.5n 0)

* K2 starts at unity gain with az high and latch low, and latch stays low up to the first compare
Vaz az 0 PWL(0 {vdd} 4249n {vdd} 4249.5n 0 5050n 0 5050.5n {vdd} 5249n {vdd} 5249.5n 0 6050n 0
+ 6050.5n {vdd} 6249n {vdd} 6249.5n 0 7050n 0 7050.5n {vdd} 7249n {vdd} 7249.5n 0 8050n 0 8050.5n
+ {vdd} 8249n {vdd} 8249.5n 0 9050n 0 9050.5n {vdd} 9249n {vdd} 9249.5n 0 10050n 0 10050.5n {vdd}
+ 10249n {vdd} 10249.5n 0 11050n 0 11050.5n {vdd} 11249n {vdd} 11249.5n 0 12050n 0 12050.5n {vdd}
+ 12249n {vdd} 12249.5n 0 13050n 0 13050.5n {vdd} 13249n {vdd} 13249.5n 0 14050n 0 14050.5n {vdd}
+ 14249n {vdd} 14249.5n 0 15050n 0 15050.5n {vdd} 15249n {vdd} 15249.5n 0 16050n 0 16050.5n {vdd}
+ 16249n {vdd} 16249.5n 0 17050n 0 17050.5n {vdd} 17249n {vdd} 17249.5n 0 18050n 0 18050.5n {vdd}
+ 18249n {vdd} 18249.5n 0 19050n 0 19050.5n {vdd} 19249n {vdd} 19249.5n 0 20050n 0 20050.5n {vdd}
+ 20249n {vdd} 20249.5n 0 21050n 0 21050.5n {vdd} 21249n {vdd} 21249.5n 0 22050n 0 22050.5n {vdd}
+ 22249n {vdd} 22249.5n 0 23050n 0 23050.5n {vdd} 23249n {vdd} 23249.5n 0 24050n 0 24050.5n {vdd}
+ 24249n {vdd} 24249.5n 0 25050n 0 25050.5n {vdd} 25249n {vdd} 25249.5n 0 26050n 0 26050.5n {vdd}
+ 26249n {vdd} 26249.5n 0 27050n 0 27050.5n {vdd} 27249n {vdd} 27249.5n 0 28050n 0 28050.5n {vdd}
+ 28249n {vdd} 28249.5n 0 29050n 0 29050.5n {vdd} 29249n {vdd} 29249.5n 0 30050n 0 30050.5n {vdd}
+ 30249n {vdd} 30249.5n 0 31050n 0 31050.5n {vdd} 31249n {vdd} 31249.5n 0 32050n 0 32050.5n {vdd}
+ 32249n {vdd} 32249.5n 0 33050n 0 33050.5n {vdd} 33249n {vdd} 33249.5n 0 34050n 0 34050.5n {vdd}
+ 34249n {vdd} 34249.5n 0 35050n 0 35050.5n {vdd} 35249n {vdd} 35249.5n 0 36050n 0 36050.5n {vdd}
+ 36249n {vdd} 36249.5n 0 37050n 0 37050.5n {vdd} 37249n {vdd} 37249.5n 0 38050n 0 38050.5n {vdd}
+ 38249n {vdd} 38249.5n 0)
Vcmp cmp 0 PWL(0 0 6250n 0 6250.5n {vdd} 6300n {vdd} 6300.5n 0 7250n 0 7250.5n {vdd} 7300n {vdd}
+ 7300.5n 0 10250n 0 10250.5n {vdd} 10300n {vdd} 10300.5n 0 11250n 0 11250.5n {vdd} 11300n {vdd}
+ 11300.5n 0 14250n 0 14250.5n {vdd} 14300n {vdd} 14300.5n 0 15250n 0 15250.5n {vdd} 15300n {vdd}
+ 15300.5n 0 18250n 0 18250.5n {vdd} 18300n {vdd} 18300.5n 0 19250n 0 19250.5n {vdd} 19300n {vdd}
+ 19300.5n 0 22250n 0 22250.5n {vdd} 22300n {vdd} 22300.5n 0 23250n 0 23250.5n {vdd} 23300n {vdd}
+ 23300.5n 0 26250n 0 26250.5n {vdd} 26300n {vdd} 26300.5n 0 27250n 0 27250.5n {vdd} 27300n {vdd}
+ 27300.5n 0 30250n 0 30250.5n {vdd} 30300n {vdd} 30300.5n 0 31250n 0 31250.5n {vdd} 31300n {vdd}
+ 31300.5n 0 34250n 0 34250.5n {vdd} 34300n {vdd} 34300.5n 0 35250n 0 35250.5n {vdd} 35300n {vdd}
+ 35300.5n 0)
Vlatch latch 0 PWL(0 0 6300n 0 6300.5n {vdd} 7250n {vdd} 7250.5n 0 7300n 0 7300.5n {vdd} 10250n
+ {vdd} 10250.5n 0 10300n 0 10300.5n {vdd} 11250n {vdd} 11250.5n 0 11300n 0 11300.5n {vdd} 14250n
+ {vdd} 14250.5n 0 14300n 0 14300.5n {vdd} 15250n {vdd} 15250.5n 0 15300n 0 15300.5n {vdd} 18250n
+ {vdd} 18250.5n 0 18300n 0 18300.5n {vdd} 19250n {vdd} 19250.5n 0 19300n 0 19300.5n {vdd} 22250n
+ {vdd} 22250.5n 0 22300n 0 22300.5n {vdd} 23250n {vdd} 23250.5n 0 23300n 0 23300.5n {vdd} 26250n
+ {vdd} 26250.5n 0 26300n 0 26300.5n {vdd} 27250n {vdd} 27250.5n 0 27300n 0 27300.5n {vdd} 30250n
+ {vdd} 30250.5n 0 30300n 0 30300.5n {vdd} 31250n {vdd} 31250.5n 0 31300n 0 31300.5n {vdd} 34250n
+ {vdd} 34250.5n 0 34300n 0 34300.5n {vdd} 35250n {vdd} 35250.5n 0 35300n 0 35300.5n {vdd})

.control
set num_threads=1
let first = 4u
let bit = 1u
let complete = 1

* the bits are laid out for edges of up to 100 ns; a value without its unit reads as seconds
if not ((edge ge 1n) and (edge le 100n))
  echo decision: the edge of $&edge s lies outside 1 to 100 ns
  let complete = 0
end

* canh skew of bits 0 to 23 in ns, as in Vcanh. compose reads 0.2 -0.2 as a difference, so the
* negative values stand in parentheses
compose skew values 0.2 (-0.2) 0.2 (-0.2) (-0.2) 0.2 (-0.2) 0.2 0.4 (-0.4) 0.4 (-0.4) (-0.4) 0.4 (-0.4) 0.4
+ 1 (-1) 1 (-1) (-1) 1 (-1) 1
* vectors that outlive a run are made here in the constant plot, because every tran opens a plot
* of its own and destroy all drops it
let htd_level = vector(35)
let seen_level = vector(35)
let hsr_level = vector(4)
let pulse_at_arm = vector(2)

* bisection on the canh skew of bit 0 (recessive to dominant) and bit 1 (dominant to recessive) over
* -0.32 to 0.32 ns: five runs leave a bracket of 0.02 ns. htd high (canh read as late) moves the
* upper end down. an end that no run has moved was never tried, so a point beyond 0.3 ns is not
* printed and its row fails. this fails points between 0.3 ns and the 0.390625 ns delay step as
* well, which errs on the safe side
let low = vector(2) * 0 - 0.32
let high = vector(2) * 0 + 0.32
let moved_low = vector(2) * 0
let moved_high = vector(2) * 0
let middle = (low + high) / 2
let ran = 0
let stop_time = 0

* run 0 holds every case, runs 1 to 5 only bits 0 and 1 for the search. every run keeps the idle
* start-up before bit 0
let run = 0
while run lt 6
  if complete eq 0
    break
  end
  let stop_time = first + 34 * bit + 350n
  if run gt 0
    let stop_time = first + bit + 350n
    let middle = (low + high) / 2
    let value = middle[0] * 1n
    alterparam skew_rd = $&value
    let value = middle[1] * 1n
    alterparam skew_dr = $&value
    reset
  end
  set stop = $&stop_time

  * reset drops the save list and the options, so both are given for every run. the start-up
  * operating point leaves the charge capacitors of the other type and K2's inputs without a dc
  * path, and converges only with a shunt on every node
  save v(htd) v(seen) v(hsr) v(xdut.out_a) v(xdut.out_b)
  option rshunt=1e12
  * on the detector, tmax of 1, 2, 5 and 10 ns gave figures within 0.003 ns of each other at reltol
  * 1e-5, and klu the same figures as the default solver for 10% less cpu time
* transient settings
  option reltol=1e-5 klu
  tran 0.5n $stop 0 5n

  * an error in a condition reads as false, so a missing time vector leaves the run incomplete
  let ran = 0
  let reached = time[length(time) - 1]
  if reached ge stop_time - 1n
    let ran = 1
  end
  if ran eq 0
    echo decision: the transient of run $&run stopped at $&reached s
    let complete = 0
  end

  * htd and seen at 300 ns of every bit, hsr at 350 ns of the compares of bits 26, 27, 30 and 31,
  * and the K1 outputs just after arm falls before bit 34. a failed read leaves -1
  if (complete eq 1) and (run eq 0)
    let k = 0
    while k lt 35
      let at = first + k * bit + 300n
      let level = -1
      meas tran level find v(htd) at=$&at
      let htd_level[k] = level
      let level = -1
      meas tran level find v(seen) at=$&at
      let seen_level[k] = level
      let k = k + 1
    end
    let k = 0
    foreach compare 26 27 30 31
      let at = first + $compare * bit + 350n
      let level = -1
      meas tran level find v(hsr) at=$&at
      let hsr_level[k] = level
      let k = k + 1
    end
    let at = first + 34 * bit - 99n
    let level = -1
    meas tran level find v(xdut.out_a) at=$&at
    let pulse_at_arm[0] = level
    let level = -1
    meas tran level find v(xdut.out_b) at=$&at
    let pulse_at_arm[1] = level

    * a nan fails both comparisons
    let readable = 1
    let k = 0
    while k lt 35
      if not ((htd_level[k] gt -0.5) and (htd_level[k] lt supply + 0.5) and (seen_level[k] gt -0.5) and (seen_level[k] lt supply + 0.5))
        let readable = 0
      end
      if k lt 4
        if not ((hsr_level[k] gt -0.5) and (hsr_level[k] lt supply + 0.5))
          let readable = 0
        end
      end
      if k lt 2
        if not ((pulse_at_arm[k] gt -0.5) and (pulse_at_arm[k] lt supply + 0.5))
          let readable = 0
        end
      end
      let k = k + 1
    end
    if readable eq 0
      echo decision: a level of the case run could not be read
      let complete = 0
    end
  end

  * a search step needs a settled htd and seen high in both bits
  if (complete eq 1) and (run gt 0)
    foreach type 0 1
      let at = first + $type * bit + 300n
      let decided = -1
      let fired = -1
      meas tran decided find v(htd) at=$&at
      meas tran fired find v(seen) at=$&at
      let settled = (decided gt 0.9 * supply) or ((decided gt -0.5) and (decided lt 0.1 * supply))
      if not (settled and (fired gt 0.9 * supply) and (fired lt supply + 0.5))
        echo decision: htd or seen is not settled at 300 ns of bit $type in search run $&run
        let complete = 0
      else
        if decided gt supply / 2
          let high[$type] = middle[$type]
          let moved_high[$type] = 1
        else
          let low[$type] = middle[$type]
          let moved_low[$type] = 1
        end
      end
    end
  end

  * every plot is dropped once it is read
  destroy all
  let run = run + 1
end

* a case passes as 1 and fails as 0. an htd case needs seen as well, because the sequencer skips
* the decision of a transition without it
if complete eq 1
  let passed = vector(31)
  let k = 0
  while k lt 24
    if skew[k] gt 0
      let right = htd_level[k] gt 0.9 * supply
    else
      let right = htd_level[k] lt 0.1 * supply
    end
    let passed[k] = right and (seen_level[k] gt 0.9 * supply)
    let k = k + 1
  end
  let passed[24] = hsr_level[0] gt 0.9 * supply
  let passed[25] = hsr_level[1] gt 0.9 * supply
  let passed[26] = hsr_level[2] lt 0.1 * supply
  let passed[27] = hsr_level[3] lt 0.1 * supply
  let passed[28] = seen_level[32] lt 0.1 * supply
  let passed[29] = seen_level[33] lt 0.1 * supply
  let pulses_on = (pulse_at_arm[0] gt supply / 2) and (pulse_at_arm[1] gt supply / 2)
  if not pulses_on
    echo decision: a K1 output is low when arm falls before bit 34 and the overlap case cannot pass
  end
  let passed[30] = pulses_on and (seen_level[34] gt 0.9 * supply)

  let k = 0
  foreach size 200 200 400 400 1000 1000
    foreach place rd_swap0 dr_swap0 rd_swap1 dr_swap1
      set sense = early
      if skew[k] gt 0
        set sense = late
      end
      let value = passed[k]
      echo htd_{$place}_{$sense}_{$size}ps = $&value
      let k = k + 1
    end
  end
  foreach name hsr_rd_canh_faster hsr_dr_canh_faster hsr_rd_canh_slower hsr_dr_canh_slower seen_low_path_b_off seen_low_path_a_off seen_high_over_arm
    let value = passed[k]
    echo $name = $&value
    let k = k + 1
  end
  let failed = 0
  let k = 0
  while k lt 31
    let failed = failed + 1 - passed[k]
    let k = k + 1
  end
  echo cases_failed = $&failed

  * decision points
  echo decision points in ns: the canh skew at which htd changes (positive when canh starts later)
  foreach type 0 1
    set name = point_rd_ns
    if $type eq 1
      set name = point_dr_ns
    end
    if (moved_low[$type] eq 1) and (moved_high[$type] eq 1)
      let value = (low[$type] + high[$type]) / 2
      echo $name = $&value
    else
      echo decision: htd does not change between -0.3 and 0.3 ns of canh skew for $name
    end
  end
end

* cpu seconds of this ngspice run, printed for the ci log
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = os.getppid(); pid = pid if open('/proc/%d/comm' % pid).read().strip() == 'ngspice' else int(stat(pid)[1]); fields = stat(pid); print(); print('cpu_s', '=', round((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
