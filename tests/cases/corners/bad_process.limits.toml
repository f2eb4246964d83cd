kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "xx_cold"
process = "xx"
vdd = 3.3
temp = -40
