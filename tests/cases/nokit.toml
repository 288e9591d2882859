# Configuration naming a kit that does not exist
kit      = "nokit"
columns  = 1
pitch_um = 10.0
