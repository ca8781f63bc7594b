* study stand-in for the voff reference: an ideal 1.6 V source, with a resistor that keeps the
* bias mirror's ivr output at the 0.9 V of the bias bench
.subckt reference ivr voff vss
Vvoff voff vss 1.6
Rivr ivr vss 90k
.ends
