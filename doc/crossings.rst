Crossings
=========

The sign-off corners pair slow process with low supply and fast process with
high supply. The crossings below combine the specification's ranges the other
ways, and every bench but the offset bench was run once at each of them with
``make crossings`` (benches/crossings.py, which writes a configuration that
includes signoff/giant_swing.toml and adds these corners, then runs ``signoff
sim`` for each bench and crossing). gs_core is simulated from its extraction,
gs_bias and gs_feedback from their schematics, and pm_schematic from the
schematic of every block. The figures are the worst of each bench's values,
from build/crossings/record.md of the run on the commit that carries this file.

Note that in this kit's parameter files fs gives the slow NMOS and the fast
pfet_01v8_lvt, and sf the reverse.

==================  =======  ========  =====  ======
Crossing            Process  VDD (V)   T (C)  Passives
==================  =======  ========  =====  ======
ss_1v98_m40c        ss       1.98      −40    high
ff_1v62_85c         ff       1.62      85     low
ff_1v62_m40c        ff       1.62      −40    low
sf_1v62_m40c        sf       1.62      −40    typical
fs_1v62_m40c        fs       1.62      −40    typical
sf_1v98_85c         sf       1.98      85     typical
fs_1v98_85c         fs       1.98      85     typical
sf_1v62_85c         sf       1.62      85     typical
fs_1v62_85c         fs       1.62      85     typical
ss_1v62_m40c_plow   ss       1.62      −40    low
ss_1v62_85c_plow    ss       1.62      85     low
ff_1v98_85c_phigh   ff       1.98      85     high
==================  =======  ========  =====  ======

Results
-------

Every row holds at every crossing. Units: pm in degrees, thd in dBc, settle
and wakeup in us, noise in uVrms, the wake-up excursion in mV, the power-down
current in uA, the function error in mV and the IBIAS current in uA.

==================  =====  =====  ======  ======  =====  =====  =========  ========  ========  =====
Crossing            pm     pm     thd     settle  noise  wake   excursion  pd        function  IBIAS
                           sch.                                            current   error
==================  =====  =====  ======  ======  =====  =====  =========  ========  ========  =====
ss_1v98_m40c        65.68  65.98  −95.49  0.134   64.8   1.595  17.7       0.0001    −0.75     9.987
ff_1v62_85c         59.16  59.27  −82.33  0.197   86.5   1.052  27.4       0.061     −0.90     9.975
ff_1v62_m40c        58.37  58.53  −90.47  0.155   61.0   1.097  30.7       0.0001    −0.74     9.966
sf_1v62_m40c        64.06  64.33  −85.74  0.121   63.3   1.224  28.2       0.0001    −0.97     9.964
fs_1v62_m40c        59.63  59.83  −88.17  0.173   62.7   1.327  27.7       0.0002    −0.79     9.962
sf_1v98_85c         63.86  64.07  −90.96  0.179   89.2   1.262  19.0       0.0010    −0.64     9.998
fs_1v98_85c         60.68  60.84  −85.53  0.216   88.4   1.351  29.7       0.231     −0.73     9.999
sf_1v62_85c         63.87  64.07  −85.17  0.152   89.3   1.157  17.9       0.0009    −0.93     9.973
fs_1v62_85c         60.65  60.80  −80.03  0.218   88.7   1.215  23.5       0.209     −1.05     9.972
ss_1v62_m40c_plow   61.46  61.65  −85.26  0.144   61.6   1.291  25.6       0.0001    −1.02     9.960
ss_1v62_85c_plow    61.50  61.62  −84.43  0.188   87.5   1.184  23.1       0.0016    −1.05     9.970
ff_1v98_85c_phigh   63.26  63.49  −89.19  0.213   90.3   1.299  26.0       0.068     −0.51     10.000
==================  =====  =====  ======  ======  =====  =====  =========  ========  ========  =====

Worst crossing of each block
----------------------------

Each block was checked at the crossing where it is weakest:

- The IBIAS diode switch at fs, 1.62 V, −40 C delivers 9.962 uA, and the
  lowest figure is 9.960 uA at ss_1v62_m40c with passives low, against the
  9.8 uA floor. The first cut delivered 7.65 uA at fs, 1.62 V, −40 C.
- The power-down current is largest at fs, 1.98 V, 85 C (0.231 uA, with the
  fast pfet_01v8_lvt off) against 1 uA.
- THD is worst at fs, 1.62 V, 85 C (−80.03 dBc), where M6 has the least room
  at VOUT = 1.3 V. It holds the −70 dBc row by 10 dB and the −80 dBc stretch
  row by 0.03 dB.
- The phase margin is thinnest at ff, 1.62 V, −40 C with passives low
  (58.37 degrees extracted, 58.53 degrees schematic), 3.4 degrees over the
  row.
- The wake-up excursion is largest at ff, 1.62 V, −40 C (30.7 mV), an
  overshoot after the release at VIN = 0.7 V.

Fifth corner
------------

The phase margin at ff, 1.62 V, −40 C with passives low has the thinnest
margin of any row, 6.1% of its limit, so that crossing is the fifth corner of
signoff/giant_swing.toml (ff_1v62_m40c), and every locked row holds there in
CI. The next thinnest are THD at fs, 1.62 V, 85 C (14.3% of its limit) and the
wake-up excursion (38.6%).
