measure readers against real ngspice wrdata
* the powers are written as products, because ngspice takes x^3 of a negative x as |x|^3
* tone: out = (0.9 + x + k2 x^2 + k3 x^3) / 2 with x = 0.4 sin(2 pi 10k t)
* step: 0.5 V steps at 10 us and 20 us into 1k and 50p, tau = 50 ns
Vsine x 0 sin(0 0.4 10k)
Bpoly poly 0 v = 0.9 + v(x) + 0.005*v(x)*v(x) + 0.0044456*v(x)*v(x)*v(x)
R1 poly out 1k
R2 out 0 1k
Vstep drive 0 pulse(0.65 1.15 10u 1n 1n 9.999u 40u)
Rrc drive rc 1k
Crc rc 0 50p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 300u 0 20n
wrdata tone.txt v(out)
wrdata step.txt v(rc) v(drive)
.endc
.end
