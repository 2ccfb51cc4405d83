kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[library]
cells = ["hv_comp"]
schematic = "cells/{cell}.spice"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"
params = {resistor_temp = -20}

[[corner]]
name = "hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"
params = {resistor_temp = 85}

[[bench]]
name = "comparator"
deck = "tb/comparator.sp"

[[spec]]
name = "comparator_delay"
figure = "comparator.delay_ns"
max = 100
unit = "ns"
about = "delay for a 10 mV overdrive"

[[spec]]
name = "comparator_off"
figure = "comparator.off_current_na"
max = 20
unit = "nA"
about = "supply current with CMP_EN low"
