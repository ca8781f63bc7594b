* CANH and CANL differentiators of the slew-rate detector, IHP SG13G2
* generated file, do not edit: change the sizes and run make netlist
* command: {{ generated.command }}
* sizes: {{ generated.sizes }}
* template: {{ generated.template }}
* tau {{ design.tau_ns }} ns, capacitance {{ design.capacitance_pf }} pF
{% for line in generated.derived %}* derived {{ line }}
{% endfor -%}
.subckt differentiator canh canl chf clf voff vdd vss
* the bottom plate goes to the line, so its substrate capacitance never loads the filter node
XCH chf canh cap_cmim w={{ cap.ch.w }}u l={{ cap.ch.l }}u
XCL clf canl cap_cmim w={{ cap.cl.w }}u l={{ cap.cl.l }}u
XRH chf voff vss rppd w={{ res.rh.w }}u l={{ res.rh.l }}u b={{ res.rh.b }}
XRL clf voff vss rppd w={{ res.rl.w }}u l={{ res.rl.l }}u b={{ res.rl.b }}
* clamps, off within the rails
XMCHN chf vss vss vss sg13_hv_nmos w={{ mos.mcn.w }}u l={{ mos.mcn.l }}u ng={{ mos.mcn.ng }} m={{ mos.mcn.m }}
XMCHP chf vdd vdd vdd sg13_hv_pmos w={{ mos.mcp.w }}u l={{ mos.mcp.l }}u ng={{ mos.mcp.ng }} m={{ mos.mcp.m }}
XMCLN clf vss vss vss sg13_hv_nmos w={{ mos.mcn.w }}u l={{ mos.mcn.l }}u ng={{ mos.mcn.ng }} m={{ mos.mcn.m }}
XMCLP clf vdd vdd vdd sg13_hv_pmos w={{ mos.mcp.w }}u l={{ mos.mcp.l }}u ng={{ mos.mcp.ng }} m={{ mos.mcp.m }}
.ends
