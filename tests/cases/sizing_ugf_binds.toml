# A unity-gain frequency of 25 MHz, above the 20.4 MHz that the default targets reach on
# their own, so the ugf row binds. The margin then binds at gain -1, whose tap carries the
# shunt switch, and the output current leaves its floor.

[spec]
ugf = 25e6

[expect]
binds = ["ugf", "gain", "phase_margin gain1"]
slack = ["output_current", "phase_margin gain2"]
