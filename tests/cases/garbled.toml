# Configuration with a broken table header
kit      = "sky130"
columns  = 1
pitch_um = 10.0
[slice
topology = "cascode"
