# sg13_hv gate length, in um. The kit's nmosHV_minL is 0.45 and its pmosHV_minL is
# 0.40, and the project holds both devices to 0.45.
HV_MIN_LENGTH = 0.45

# sg13_hv finger width (w/ng), in um. The model's wmin (sg13g2_moshv_mod.lib) and
# rule Act.a allow 0.15, but the kit's PCells widen a narrower finger to nmosHV_minW
# and pmosHV_minW (0.30, libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json),
# so a layout would no longer match the netlist below 0.30.
HV_MIN_FINGER_WIDTH = 0.30

# rppd width, in um, rule Rppd.a of the DRC deck
# (libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc)
RPPD_MIN_WIDTH = 0.50

# ptap1 and ntap1 width and length, in um, ptap1_minLW and ntap1_minLW in
# sg13g2_tech.json. The PCells widen a smaller tap, so the layout would no longer
# match the netlist.
TAP_MIN_SIZE = 0.78

# cap_cmim width and length, in um, cmim_minLW in sg13g2_tech.json
CMIM_MIN_SIZE = 1.14

# sizes are compared with this margin so that 0.45 written in TOML meets 0.45
MARGIN = 1e-9
