kind = "models"
kit = "sky130"

[[corner]]
name = "broken"
process = "nosuch"
vdd = 1.8
temp = 27
