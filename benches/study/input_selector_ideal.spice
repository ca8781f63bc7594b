* study stand-in for the input selector: ideal switches of 100 Ohm, the same routing as the cell
.subckt input_selector la lb voff dir swap inp inn vdd vss
Bpositive positive vss V = (v(dir) > v(vdd) / 2) != (v(swap) > v(vdd) / 2) ? 1 : 0
Bswapped swapped vss V = v(swap) > v(vdd) / 2 ? 1 : 0
Sla line la swapped vss open_when_high
Slb line lb swapped vss closed_when_high
Sline_p inp line positive vss closed_when_high
Svoff_n inn voff positive vss closed_when_high
Sline_n inn line positive vss open_when_high
Svoff_p inp voff positive vss open_when_high
.model closed_when_high sw vt=0.5 vh=0.1 ron=100 roff=1e12
.model open_when_high sw vt=0.5 vh=-0.1 ron=1e12 roff=100
.ends
