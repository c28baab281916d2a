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
from build/crossings/record.md and matrix.txt of the run of 2026-12-25
14:32 UTC (3 min 18 s), on the cells of the commit that carries this file.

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
both settings within one run. THD at fs_1v62_85c, the crossing where M6 has
the least room, is −80.41 dBc at gain −2 and −80.97 dBc at gain −1, inside the
−80 dBc that the plan asks at every crossing by 0.41 dB. Units: pm in
degrees, thd in dBc, settle, wakeup and the GAIN change's settling in us,
noise in uVrms, the excursions in mV, the power-down current in uA, the
function error in mV and the IBIAS current in uA.

==================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
Crossing            pm       pm       pm sch.  pm sch.  thd      thd      settle   settle   noise    noise
                    −2       −1       −2       −1       −2       −1       −2       −1       −2       −1
==================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
ss_1v98_m40c        70.57    71.00    71.01    71.39    −95.57   −93.46   0.134    0.127    65.4     61.4
ff_1v62_85c         61.84    62.13    62.10    62.35    −82.80   −83.29   0.173    0.165    87.3     82.4
ff_1v62_m40c        61.07    61.33    61.40    61.61    −91.08   −91.24   0.141    0.136    61.8     57.8
sf_1v62_m40c        67.60    67.12    68.05    67.52    −85.86   −85.90   0.123    0.118    65.0     59.5
fs_1v62_m40c        63.35    63.56    63.73    63.87    −88.76   −89.23   0.152    0.123    63.5     59.2
sf_1v98_85c         67.32    67.71    67.67    68.01    −90.91   −88.73   0.147    0.144    89.8     85.2
fs_1v98_85c         64.24    64.73    64.54    64.98    −85.22   −82.30   0.152    0.151    88.9     84.4
sf_1v62_85c         67.14    67.15    67.49    67.45    −85.75   −86.10   0.150    0.146    90.4     84.8
fs_1v62_85c         64.13    64.34    64.44    64.60    −80.41   −80.97   0.153    0.151    89.5     84.2
ss_1v62_m40c_plow   63.67    62.85    64.03    63.18    −85.36   −85.29   0.133    0.128    63.3     57.6
ss_1v62_85c_plow    63.89    63.76    64.16    63.99    −84.98   −85.38   0.136    0.133    88.8     82.9
ff_1v98_85c_phigh   67.70    68.06    68.08    68.38    −88.96   −86.48   0.165    0.162    90.7     86.0
==================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

==================  ========  ========  =======  =========  =======  =========  =======  =======
Crossing            function  function  wake     excursion  GAIN     GAIN       pd       IBIAS
                    −2        −1                            settle   excursion  current
==================  ========  ========  =======  =========  =======  =========  =======  =======
ss_1v98_m40c        −0.63     −0.68     1.529    17.9       0.111    6.4        0.0001   9.986
ff_1v62_85c         −0.90     −0.97     1.000    18.9       0.129    14.6       0.0596   9.974
ff_1v62_m40c        −0.68     −0.75     1.050    24.1       0.101    13.4       0.0001   9.965
sf_1v62_m40c        −0.77     −0.81     1.190    28.6       0.110    5.0        0.0001   9.963
fs_1v62_m40c        −0.76     −0.82     1.236    18.8       0.115    10.6       0.0002   9.962
sf_1v98_85c         −0.58     −0.65     1.220    15.8       0.133    5.5        0.0011   9.997
fs_1v98_85c         −0.80     −0.90     1.247    30.8       0.140    16.5       0.2251   9.998
sf_1v62_85c         −0.80     −0.87     1.122    18.1       0.136    5.3        0.0010   9.972
fs_1v62_85c         −1.11     −1.20     1.117    13.3       0.146    14.1       0.2043   9.971
ss_1v62_m40c_plow   −0.87     −0.90     1.220    25.9       0.102    10.6       0.0001   9.960
ss_1v62_85c_plow    −0.96     −1.03     1.102    17.9       0.127    9.6        0.0017   9.969
ff_1v98_85c_phigh   −0.54     −0.62     1.253    26.7       0.148    14.3       0.0659   9.999
==================  ========  ========  =======  =========  =======  =========  =======  =======

Worst crossing of each block
----------------------------

Each block was checked at the crossing where it is weakest:

- The IBIAS diode switch delivers its least current, 9.960 uA, at
  ss_1v62_m40c with passives low, against the 9.8 uA floor. The first cut
  delivered 7.65 uA at fs, 1.62 V, −40 C.
- The power-down current is largest at fs, 1.98 V, 85 C (0.225 uA, with the
  fast pfet_01v8_lvt off) against 1 uA.
- THD is worst at fs, 1.62 V, 85 C (−80.41 dBc at gain −2, −80.97 dBc at
  gain −1), where M6 has the least room at VOUT = 1.3 V. It holds the
  −70 dBc row by 10 dB.
- The phase margin is thinnest at ff, 1.62 V, −40 C with passives low
  (61.07 degrees at gain −2 and 61.33 at gain −1, extracted core), 6.1
  degrees over the row and 3.1 over the 58 degrees of the plan. The lead
  capacitor across Rf gives back what the tap switch takes (doc/design_notes.rst).
- The wake-up excursion is largest at fs, 1.98 V, 85 C (30.8 mV), and the
  GAIN change's at fs, 1.98 V, 85 C (16.5 mV).

Fifth corner
------------

The phase margin at ff, 1.62 V, −40 C with passives low has the thinnest
margin of any row, 11.0% of its limit at gain −2, so that crossing is the
fifth corner of signoff/giant_swing.toml (ff_1v62_m40c), and every row holds
there in CI. The next thinnest are THD at fs, 1.62 V, 85 C (14.9% of its
limit) and the wake-up excursion at fs, 1.98 V, 85 C (38.3%).
