# A gain of 65 dB. The lengths shorten and the mirror length falls to its 2 um floor. The
# margin binds at gain -1, whose tap carries the shunt switch, and gain -2 keeps 4% of slack.

[spec]
gain_db = 65.0

[expect]
binds = ["gain", "tail_saturation fs_1v62_85c", "phase_margin gain1"]
slack = ["vbn_charge", "phase_margin gain2"]
