kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 125
params = {vddl = 1.8}
