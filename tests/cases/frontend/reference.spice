* behavioural stand-in for reference: voff is the ivr current times rr plus shift, with three scripted bumps
.subckt reference ivr voff vss
.param rr=100k shift=0.6 rout=1m rise=1n hold=2n decay=20n stop_at=1
.param first_at=1 first_height=0 second_at=1 second_height=0 third_at=1 third_height=0
* a bump climbs for rise, stays for hold and then decays. the default times lie past any run
Rr ivr vss {rr}
Bsource source vss V = v(ivr) + {shift}
+ + {first_height} * min(max((time - {first_at}) / {rise}, 0), 1) * exp(-max(time - {first_at} - {rise} - {hold}, 0) / {decay})
+ + {second_height} * min(max((time - {second_at}) / {rise}, 0), 1) * exp(-max(time - {second_at} - {rise} - {hold}, 0) / {decay})
+ + {third_height} * min(max((time - {third_at}) / {rise}, 0), 1) * exp(-max(time - {third_at} - {rise} - {hold}, 0) / {decay})
Rout source voff {rout}
* the transient stops at stop_at, where Bstop takes the root of a negative number
Bstop stop vss V = sqrt({stop_at} - time)
Rstop stop vss 1k
.ends
