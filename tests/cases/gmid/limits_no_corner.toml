kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "area"
figure = "detector.area_um2"
max = 30000.0
unit = "um2"
