# A geometric program small enough to solve by hand, for the sizer's solver.
#
#   minimize   I + 10 C + W L
#   subject to 25 / (I C) <= 1        (a gm-times-capacitance floor)
#              8 C / I <= 1           (slew: 8 V/us into C pF needs 8 C uA)
#              W / (4 L) = 1          (a fixed aspect ratio)
#              1 <= L, and 0.1 <= I, C, W <= 100
#
# W L = 4 L^2 grows with L, so L sits on its bound: L = 1, W = 4.
# Without the slew row, I + 10 C on I C = 25 is least where I = 10 C, so
# 10 C^2 = 25, C = sqrt(2.5) = 1.58114 and I = 15.8114. Slew then asks
# 8 C = 12.649 <= 15.811, which holds, so the slew row does not bind.
# Objective: 15.8114 + 15.8114 + 4 = 35.6228.

[expected]
I = 15.8114
C = 1.58114
W = 4.0
L = 1.0
objective = 35.6228
