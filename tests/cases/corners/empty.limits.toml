kind = "analog"
kit = "sky130"

[[spec]]
name = "gain"
figure = "tone.gain_db"
min = 33.0
