Crossings
=========

The sign-off corners pair slow process with low supply and fast process with
high supply. The crossings below combine the specification's ranges the other
ways, and every bench but the offset bench was run once at each of them with
``make crossings`` (reports/crossings.py, which writes a configuration that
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

Every row holds at every crossing in both gain settings (−2 with GAIN low,
−1 with GAIN high). Each bench ran once at each crossing, and signoff ran
each row at its own setting, so the gain −1 rows come from runs of the same
benches at gain −1. The wakeup and gain_change benches wake and toggle in
both settings within one run. One target of the plan is missed: THD at gain
−2 at fs_1v62_85c is −79.96 dBc against the −80 dBc that the plan asks at
every crossing, 0.04 dB short (signoff/pending, m6_headroom). Units: pm in
degrees, thd in dBc, settle, wakeup and the GAIN change's settling in us,
noise in uVrms, the excursions in mV, the power-down current in uA, the
function error in mV and the IBIAS current in uA.

==================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
Crossing            pm       pm       pm sch.  pm sch.  thd      thd      settle   settle   noise    noise
                    −2       −1       −2       −1       −2       −1       −2       −1       −2       −1
==================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
ss_1v98_m40c        70.92    70.75    71.26    71.05    −95.48   −93.27   0.145    0.143    65.3     61.3
ff_1v62_85c         61.13    60.97    61.26    61.06    −82.25   −82.80   0.205    0.203    87.4     82.6
ff_1v62_m40c        61.10    60.87    61.29    61.01    −90.37   −90.70   0.162    0.159    61.8     57.8
sf_1v62_m40c        68.32    67.40    68.66    67.70    −85.72   −85.81   0.130    0.127    64.9     59.4
fs_1v62_m40c        63.27    62.96    63.50    63.15    −88.07   −88.61   0.177    0.174    63.6     59.3
sf_1v98_85c         66.87    66.76    67.11    66.95    −90.96   −88.70   0.162    0.161    89.9     85.2
fs_1v98_85c         63.37    63.37    63.55    63.50    −85.59   −82.63   0.221    0.218    89.0     84.5
sf_1v62_85c         66.81    66.36    67.05    66.56    −85.07   −85.47   0.164    0.161    90.5     84.9
fs_1v62_85c         63.34    63.09    63.52    63.23    −79.96   −80.54   0.222    0.220    89.6     84.4
ss_1v62_m40c_plow   64.17    63.02    64.41    63.22    −85.24   −85.22   0.147    0.146    63.3     57.6
ss_1v62_85c_plow    63.34    62.82    63.49    62.94    −84.34   −84.81   0.194    0.191    88.9     83.0
ff_1v98_85c_phigh   67.02    66.87    67.28    67.08    −89.22   −86.69   0.185    0.183    90.8     86.1
==================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

==================  ========  ========  =======  =========  =======  =========  =======  =======
Crossing            function  function  wake     excursion  GAIN     GAIN       pd       IBIAS
                    −2        −1                            settle   excursion  current
==================  ========  ========  =======  =========  =======  =========  =======  =======
ss_1v98_m40c        −0.80     −0.84     1.608    17.7       0.123    6.4        0.0001   9.987
ff_1v62_85c         −0.89     −0.99     1.061    24.4       0.177    15.4       0.0612   9.975
ff_1v62_m40c        −0.76     −0.84     1.103    26.2       0.139    15.4       0.0001   9.966
sf_1v62_m40c        −0.98     −1.01     1.236    28.2       0.117    6.1        0.0001   9.964
fs_1v62_m40c        −0.83     −0.89     1.328    21.5       0.128    12.9       0.0002   9.962
sf_1v98_85c         −0.71     −0.78     1.276    15.7       0.147    6.8        0.0010   9.998
fs_1v98_85c         −0.70     −0.83     1.352    28.0       0.157    16.6       0.2318   9.999
sf_1v62_85c         −0.98     −1.04     1.171    17.9       0.152    7.5        0.0009   9.973
fs_1v62_85c         −1.09     −1.19     1.217    19.2       0.167    14.1       0.2097   9.972
ss_1v62_m40c_plow   −1.05     −1.07     1.292    25.6       0.110    11.7       0.0001   9.960
ss_1v62_85c_plow    −1.09     −1.16     1.189    20.9       0.144    12.5       0.0016   9.970
ff_1v98_85c_phigh   −0.47     −0.57     1.316    26.8       0.166    14.3       0.0678   10.000
==================  ========  ========  =======  =========  =======  =========  =======  =======

Worst crossing of each block
----------------------------

Each block was checked at the crossing where it is weakest:

- The IBIAS diode switch delivers its least current, 9.960 uA, at
  ss_1v62_m40c with passives low, against the 9.8 uA floor. The first cut
  delivered 7.65 uA at fs, 1.62 V, −40 C.
- The power-down current is largest at fs, 1.98 V, 85 C (0.232 uA, with the
  fast pfet_01v8_lvt off) against 1 uA.
- THD is worst at fs, 1.62 V, 85 C (−79.96 dBc at gain −2, −80.54 dBc at
  gain −1), where M6 has the least room at VOUT = 1.3 V. It holds the
  −70 dBc row by 10 dB.
- The phase margin is thinnest at ff, 1.62 V, −40 C with passives low
  (61.10 degrees at gain −2 and 60.87 at gain −1, extracted core), 5.9
  degrees over the row and 2.9 over the 58 degrees of the plan. The lead
  capacitor across Rf gives back what the tap switch takes (doc/design_notes.rst).
- The wake-up excursion is largest at sf, 1.62 V, −40 C (28.2 mV), and the
  GAIN change's at fs, 1.98 V, 85 C (16.6 mV).

Fifth corner
------------

The phase margin at ff, 1.62 V, −40 C with passives low has the thinnest
margin of any row, 10.7% of its limit at gain −1, so that crossing is the
fifth corner of signoff/giant_swing.toml (ff_1v62_m40c), and every row holds
there in CI. The next thinnest are THD at fs, 1.62 V, 85 C (14.2% of its
limit) and the wake-up excursion (43.5%).
