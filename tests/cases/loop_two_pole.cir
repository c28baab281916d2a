two-pole loop of 60 degrees phase margin for the loop bench's arithmetic
* T(s) = t0 / ((1 + s/w1)(1 + s/w2)) with f2 = 1 MHz, f1 = f2 / (2 + sqrt(3)) and t0 = 2 (1 + sqrt(3)).
* At f2, |T|^2 = t0^2 / ((1 + (2 + sqrt(3))^2) 2) = 8 (2 + sqrt(3)) / (8 (2 + sqrt(3))) = 1, so the
* crossover is 1 MHz, where the phase is -(75 + 45) = -120 degrees and the margin 180 - 120 = 60.
* At 10 Hz the phase is -0.003 degree.
.param gain=2
.param hold=0
.param feedback_sign=1
.param beta={1/3}
.param f2=1meg
.param f1={f2 / (2 + sqrt(3))}
.param t0={2 * (1 + sqrt(3))}
.param gm=1m
.param r1=1k
.param rout=1k
.param rload=1k

* return path, unilateral so that t0 is beta gm r1 a3 rload / (rout + rload)
EFEEDBACK inn 0 vout 0 {feedback_sign * beta}
GSTAGE1 n1 0 inn 0 {gm}
R1 n1 0 {r1}
C1 n1 0 {1 / (2 * 3.141592653589793 * r1 * f1)}
ESTAGE2 n2 0 n1 0 1
R2 n2 n3 1k
C2 n3 0 {1 / (2 * 3.141592653589793 * 1k * f2)}
EOUT internal 0 n3 0 {t0 / (beta * gm * r1) * (rout + rload) / rload}
ROUT internal drive {rout}
RLOAD vout 0 {rload}
VINJ vout drive dc 0 ac 1
IINJ 0 drive dc 0 ac 0

* sources that the control block alters or reads
VIN vin 0 0.9
RIN vin 0 1k
VGAINVALUE gain_value 0 {gain}
VHOLDVALUE hold_value 0 {hold}
