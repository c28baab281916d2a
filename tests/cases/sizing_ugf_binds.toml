# A unity-gain frequency of 25 MHz, above the 20.3 MHz that the default targets reach
# on their own, so the ugf row binds. The phase margin then binds at both gains and the
# output current leaves its floor.

[spec]
ugf = 25e6

[expect]
binds = ["ugf", "gain", "phase_margin gain2", "phase_margin gain1"]
slack = ["output_current"]
