# A unity-gain frequency of 25 MHz, above the 20.4 MHz that the default targets reach
# on their own, so the ugf row binds and the tail current leaves its floor.

[spec]
ugf = 25e6

[expect]
binds = ["ugf", "gain", "phase_margin"]
