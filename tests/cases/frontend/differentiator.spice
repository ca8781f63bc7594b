* behavioural stand-in for differentiator: an ideal rc high-pass per line, the canl resistor scalable
.subckt differentiator canh canl chf clf voff vdd vss
.param c=1p r=16k r_scale=1 node=0
Ch chf canh {c}
Rh chf voff {r}
Cl clf canl {c}
Rl clf voff {r * r_scale}
Cnode_h chf vss {node}
Cnode_l clf vss {node}
.ends
