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
16:31 UTC (9 min 34 s), on the cells of the commit that carries this file.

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
each row at its own setting, so the gain −1 rows and the hold loop's rows come
from runs of the same benches at that setting. The wakeup, vcm_source and
gain_change benches wake and toggle in both settings within one run. Units: pm
in degrees, thd in dBc, settle, wakeup, the GAIN change's settling and the
overload recovery in us, noise in uVrms, the excursions, the VCM kick, the
parked offsets and the overload's settled error and rail excursion in mV, the
power-down current in uA, the function error in mV and the IBIAS current in
uA. Each figure is the worst of its row at that crossing, the one nearest its
limit.

==================  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========
Crossing            pm         pm         pm sch.    pm sch.    pm hold    pm hold    thd        thd        settle     settle     noise      noise    
                    −2         −1         −2         −1                    sch.       −2         −1         −2         −1         −2         −1       
==================  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========
ss_1v98_m40c        70.31      70.69      70.71      71.04      75.36      75.66      −95.57     −93.46     0.134      0.128      65.4       61.4     
ff_1v62_85c         61.59      61.85      61.80      62.01      68.54      68.71      −82.80     −83.08     0.174      0.168      87.3       82.4     
ff_1v62_m40c        60.78      61.01      61.05      61.23      68.23      68.45      −91.08     −91.24     0.143      0.137      61.8       57.8     
sf_1v62_m40c        67.30      66.77      67.70      67.13      75.12      75.44      −85.86     −85.90     0.124      0.119      65.0       59.5     
fs_1v62_m40c        63.51      63.72      63.73      63.88      69.96      70.16      −88.75     −89.21     0.137      0.135      63.6       59.4     
sf_1v98_85c         67.10      67.45      67.39      67.70      72.42      72.64      −90.91     −88.73     0.147      0.145      89.8       85.2     
fs_1v98_85c         64.01      64.47      64.26      64.66      69.62      69.81      −85.22     −82.29     0.152      0.151      88.9       84.4     
sf_1v62_85c         66.88      66.85      67.18      67.11      73.01      73.23      −85.75     −86.10     0.151      0.147      90.5       84.8     
fs_1v62_85c         63.76      63.95      64.04      64.17      70.03      70.25      −80.41     −80.28     0.155      0.152      89.5       84.3     
ss_1v62_m40c_plow   63.43      62.65      63.72      62.88      72.59      72.87      −85.35     −85.29     0.118      0.114      63.4       57.6     
ss_1v62_85c_plow    63.53      63.38      63.76      63.57      70.91      71.10      −84.98     −85.37     0.161      0.134      88.8       82.9     
ff_1v98_85c_phigh   67.49      67.82      67.82      68.09      72.21      72.45      −88.96     −86.48     0.166      0.163      90.7       86.0     
==================  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========  =========

==================  =========  =========  =========  =========  =========  =========  =========  =========
Crossing            function   function   wake       excursion  GAIN       GAIN       pd         IBIAS    
                    −2         −1                               settle     excursion  current             
==================  =========  =========  =========  =========  =========  =========  =========  =========
ss_1v98_m40c        −0.65      −0.69      1.513      8.1        0.112      5.6        0.0003     9.986    
ff_1v62_85c         −0.84      −0.99      0.988      19.8       0.129      17.0       0.0904     9.974    
ff_1v62_m40c        −0.72      −0.78      1.033      25.3       0.122      13.7       0.0003     9.965    
sf_1v62_m40c        −0.78      −1.17      1.178      10.9       0.110      5.9        0.0002     9.963    
fs_1v62_m40c        −0.78      −0.83      1.224      20.9       0.122      11.5       0.0003     9.962    
sf_1v98_85c         −0.59      −0.66      1.213      16.7       0.133      9.6        0.0017     9.997    
fs_1v98_85c         −0.73      −0.86      1.228      34.9       0.140      19.2       0.3377     9.998    
sf_1v62_85c         −0.80      −0.86      1.114      11.8       0.137      9.4        0.0015     9.972    
fs_1v62_85c         −1.09      −1.20      1.098      14.2       0.147      16.6       0.3078     9.971    
ss_1v62_m40c_plow   −0.88      −1.17      1.210      18.3       0.106      12.2       0.0002     9.960    
ss_1v62_85c_plow    −0.98      −1.04      1.088      20.7       0.128      11.3       0.0025     9.969    
ff_1v98_85c_phigh   −0.47      −0.58      1.244      24.9       0.149      16.1       0.0993     9.999    
==================  =========  =========  =========  =========  =========  =========  =========  =========

==================  =========  =========  =========  =========  =========  =========  =========  =========  =========
Crossing            VCM        excursion  pulse      no IBIAS   IBIAS      overload   overload   overload   overload 
                    kick       1 kOhm     parked     parked     lost       −2         −1         error −2   rail −2  
==================  =========  =========  =========  =========  =========  =========  =========  =========  =========
ss_1v98_m40c        11.7       12.9       1.59       0.28       0.28       0.314      0.298      −0.63      4.18     
ff_1v62_85c         12.4       20.9       1.03       0.26       0.25       0.291      0.286      −0.92      0.00     
ff_1v62_m40c        10.8       26.3       1.37       0.27       0.27       0.247      0.239      −0.69      0.00     
sf_1v62_m40c        11.2       13.6       3.10       0.59       0.60       0.249      0.235      −0.78      2.74     
fs_1v62_m40c        18.3       20.5       1.66       0.23       0.22       0.390      0.376      −0.76      1.27     
sf_1v98_85c         11.5       14.7       1.70       0.28       0.27       0.316      0.306      −0.58      2.44     
fs_1v98_85c         9.8        31.6       0.86       0.27       0.19       0.360      0.351      −0.84      0.00     
sf_1v62_85c         11.4       12.8       2.06       0.34       0.33       0.261      0.247      −0.81      2.44     
fs_1v62_85c         15.8       15.1       1.00       0.23       0.22       0.327      0.311      −1.16      0.00     
ss_1v62_m40c_plow   11.8       18.5       3.12       0.59       0.60       0.264      0.250      −0.86      0.00     
ss_1v62_85c_plow    10.7       19.9       1.91       0.38       0.38       0.272      0.252      −0.96      0.00     
ff_1v98_85c_phigh   10.9       23.0       0.90       0.22       0.16       0.379      0.367      −0.57      0.00     
==================  =========  =========  =========  =========  =========  =========  =========  =========  =========

Worst crossing of each block
----------------------------

Each block was checked at the crossing where it is weakest:

- The IBIAS diode switch delivers its least current, 9.960 uA, at
  ss_1v62_m40c with passives low, against the 9.8 uA floor. The first cut
  delivered 7.65 uA at fs, 1.62 V, −40 C.
- The power-down current is largest at fs, 1.98 V, 85 C (0.338 uA, with the
  fast pfet_01v8_lvt off, part of it the replica of M6) against 1 uA.
- THD is worst at fs, 1.62 V, 85 C (−80.41 dBc at gain −2, −80.28 dBc at
  gain −1), where M6 has the least room at VOUT = 1.3 V. It holds the
  −70 dBc row by 10 dB and the −80 dBc of the plan by 0.41 and 0.28 dB.
- The phase margin is thinnest at ff, 1.62 V, −40 C with passives low
  (60.78 degrees at gain −2 and 61.01 at gain −1, extracted core), 5.8
  degrees over the row. The hold loop's is thinnest at the same crossing
  (68.23 degrees).
- For entries a few microseconds after a release, as the vcm_source bench
  runs them, the VCM kick is largest at fs, 1.62 V, −40 C (18.30 mV against
  20 mV), where the slow NMOS lets the slaved sink fall behind M6 as the bias
  is cut at the park: M6 falls from 113 to 47 uA in 20 ns while M7 is still
  at 71 uA, and VCM dips 17 mV for about 50 ns (schematic probe of that
  crossing). A dummy beside the park gate and a slower VBN clamp each took
  under 1.6 mV off it in schematic runs and were not kept.
- The wake-up excursion is largest at fs, 1.98 V, 85 C (34.9 mV with VCM from
  50 Ω, 31.6 mV from 1 kΩ, with the same entries), and the GAIN change's at
  fs, 1.98 V, 85 C (19.2 mV). The overload recovery is slowest at fs, 1.62 V,
  −40 C (0.390 us).

Fifth and sixth corners
-----------------------

The phase margin at ff, 1.62 V, −40 C with passives low has 10.5% of its limit
to spare at gain −2, the fifth corner of signoff/giant_swing.toml
(ff_1v62_m40c). The vcm_source bench's VCM kick at fs, 1.62 V, −40 C has 8.5%
to spare, the least of any row, and that crossing is the sixth corner
(fs_1v62_m40c), so every row holds at both in CI. The next thinnest are the
other margin rows at ff, 1.62 V, −40 C (10.9 to 11.3% of their limits) and THD
at fs, 1.62 V, 85 C (14.7% at gain −1 and 14.9% at gain −2).
