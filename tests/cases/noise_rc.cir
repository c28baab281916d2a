resistor on the sampling capacitor for the noise bench's arithmetic
* The pole of 20 kohm on 2 pF sits at 3.98 MHz, between the two bands' upper edges, so each band
* falls about 1% short of its flat or kT/C value at 300 K:
*   4kTR = 3.3136e-16 V^2/Hz, fc = 1 / (2 pi R C) = 3.9789 MHz
*   100 Hz to 1 MHz:   sqrt(4kTR fc (atan(1M / fc) - atan(100 / fc)))   = 18.017 uVrms (flat 18.202)
*   100 Hz to 100 MHz: sqrt(4kTR fc (atan(100M / fc) - atan(100 / fc))) = 44.928 uVrms
*   all frequencies:   sqrt(kT / C)                                     = 45.508 uVrms
.param gain=2
.param resistance=20k
.temp 26.85

VIN vin 0 dc 0.9 ac 1
R1 vin cap {resistance}
CSAMPLE cap 0 2p
VGAINVALUE gain_value 0 {gain}
