# A gain of 65 dB. The lengths shorten, the output stage's gate charge on VBN no longer
# binds and the mirror length is set by the tail's saturation margin alone.

[spec]
gain_db = 65.0

[expect]
binds = ["gain", "tail_saturation fs_1v62_85c"]
slack = ["vbn_charge"]
