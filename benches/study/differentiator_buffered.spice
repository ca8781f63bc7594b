* study stand-in for the differentiators: ideal 16 kOhm and 1 pF filters whose nodes reach chf and
* clf through ideal unity buffers, the limit that source followers after the selectors could reach
.subckt differentiator canh canl chf clf voff vdd vss
Ch filter_h canh 1p
Rh filter_h voff 16k
Cl filter_l canl 1p
Rl filter_l voff 16k
Eh chf vss filter_h vss 1
El clf vss filter_l vss 1
.ends
