* behavioural stand-in for input_selector: ideal switches, la or lb to inp or inn by dir and swap
.subckt input_selector la lb voff dir swap inp inn vdd vss
Bpos pos 0 V = (v(dir) > v(vdd)/2) != (v(swap) > v(vdd)/2) ? 1 : 0
Bsw sw 0 V = v(swap) > v(vdd)/2 ? 1 : 0
S1 line la sw 0 swon_inv
S2 line lb sw 0 swon
S3 inp line pos 0 swon
S4 inn voff pos 0 swon
S5 inn line pos 0 swon_inv
S6 inp voff pos 0 swon_inv
.model swon sw vt=0.5 vh=0.1 ron=100 roff=1e12
.model swon_inv sw vt=0.5 vh=-0.1 ron=1e12 roff=100
.ends
