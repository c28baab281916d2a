Model records
=============

The closed-loop model (model/amplifier.py) carries the records that are too
long for the transistors: 64k-point spectra at every corner and dynamic-range
sweeps at two of them, at both gain settings. Its parameters at each corner
and gain come from that corner's run of the model bench at that gain, which
simulates the blocks through the sign-off header and netlist and fits them
(model/fit.py, model/bench.py). In those runs gs_core is its layout as
extracted by Magic (capacitance only), and gs_bias and gs_feedback are their
schematics. Every figure in this file is a model figure.

Gain settings
-------------

The bench reads the gain from the ``.param gain`` line of the sign-off header,
which signoff writes for a row with ``at = {gain = 1}`` and for ``--at
gain=1`` (it also sets SIGNOFF_GAIN). Without it the fixture's default of 2
holds. The fixture's own ``.param gain`` is dropped from the bench's decks
where the header sets one, because ngspice keeps the last definition. Every
block run then takes that gain: the feedback network with GAIN driven, the
closed-loop sweep over the same output span (VIN over ±0.26 V at gain −2 and
±0.52 V at gain −1), the slew steps, the loop, the noise, the thd deck at 10
and 100 kHz and the settle deck. The feedback network is measured along the
closed-loop line, with VIN following VOUT so that T3 stays at VCM, and 2 mV to
either side of it. Off that line the shunt switch carries current at gain −1,
and its resistance would tilt the fitted ratios by a fraction of a microvolt
at INN, which the DC check below would see. At gain −1 both ratios read
0.3403, a little over 1/3, because the shunt switch adds to the shunt's
30 kΩ.

Besides the THD row, the bench holds the fitted linear part to the
transistors. The model's DC transfer must lie within 1 uV of the closed-loop
sweep (both taken about the VCM pin), its phase margin within 2 degrees and
its crossover within 5% of the loop bench, its settling within 10% of the
settle bench, its closed-loop gain within 1% of the setting, and its noise
from 100 Hz to 1 MHz and to 100 MHz within 2% of ngspice's.

Records
-------

A record holds 65536 samples of the sampling capacitor's voltage in its
periodic steady state, solved with ``Amplifier.periodic``. The tone at VIN is
sized for the wanted amplitude on the capacitor as
``(vpp / 2) / abs(signal_transfer(f) * sampling_transfer(f))``. Every record
is coherent, with the odd cycle count nearest the tone at 4 MHz and the sample
rate that makes the tone exact. The 10 kHz record holds 163 cycles at 4.0206 MHz, and the
frequency sweep's rates lie from 3.855 to 4.052 MHz. The static curve is of
degree 13, so 13 times the tone must lie under Nyquist, which holds up to
100 kHz. ``Amplifier.periodic`` refuses a record in which the first stage would
slew, and ``Amplifier.error`` refuses an output outside the swept range of the
closed-loop DC sweep (about ±0.517 V about VCM). A refused point stays in its
sweep with the model's reason.

Noise is the .noise density of the closed loop on the capacitor at VOUT = VCM,
from 100 Hz to 100 MHz. The closed loop's density stays flat to about 6 MHz,
and a sample folds all of it into the record's first Nyquist zone, so every
image k·fs ± f of a frequency f in the band adds to it (``folded_power`` and
``folded_density`` in model/amplifier.py). ``Amplifier.noise_record`` makes the
folded density into a record with seed 1, which is added to the capacitor
voltage. ngspice devices are silent in transient, so nothing else adds noise.
The noise, SNR and SNDR of every record hold the band from 100 Hz to the
record's Nyquist frequency (2.01 MHz for the 10 kHz record), with the density
to 100 MHz folded into it. The gate and capacitor corner lies near 125 MHz
(619 Ω and 2.08 pF at tt), so the gate's own noise above 100 MHz, about
33 uVrms of the 45 uVrms of kT/C, is left out, which reads the SNR under
0.1 dB high.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken from
   * - THD
     - Harmonics 2 to 9 over the fundamental, on the noise-free record
       (``measure.thd.distortion``)
   * - SFDR
     - Fundamental over the largest of harmonics 2 to 9, on the noise-free
       record
   * - Noise
     - The .noise density to 100 MHz folded into 100 Hz to the record's
       Nyquist frequency (``Amplifier.folded_noise``)
   * - SNR
     - Signal power over that noise
   * - SNDR
     - Signal power over that noise plus harmonics 2 to 9
   * - SNR, FFT and SNDR, FFT
     - The same two read from the FFT of the noisy record over 100 Hz to the
       Nyquist frequency, a check on the noise record (measure/spectrum.py)

The sweeps run at tt and at the corner of lowest SNDR at 10 kHz and 0.8 Vpp,
a tie going to the first corner in the configuration, each gain setting on
its own. Noise sets the SNDR at every corner, with the harmonics at least
20 dB under it, so that corner has the least dynamic range. The amplitude sweep takes 12 points from 0.05 to
1.0 Vpp on the capacitor, evenly spaced in log, at 10 kHz. The frequency sweep
takes 10 points from 1 kHz to 100 kHz, evenly spaced in log, at 0.8 Vpp.

Running
-------

``make records`` runs three steps, and the records and plots follow a failed
step so that its failure is recorded, after which the target exits non-zero.

.. list-table::
   :header-rows: 1

   * - Step
     - Does
   * - ``python3 -m model.records run --out build/records``
     - ``signoff sim signoff/giant_swing.toml model --corner CORNER --at
       gain=GAIN --out build/records/gain_GAIN/model/CORNER`` at every corner
       of the configuration and both gains, two runs at once. A failed run is
       recorded with the last line of its stderr, and so is a run whose
       gs_core is not the extracted layout.
   * - ``python3 -m model.records records --runs build/records --doc
       doc/records.rst``
     - The records of each gain, from each run's model.json and figures.json
       alone (build/records/gain_GAIN/model/CORNER/spec/model/CORNER_gain_GAIN.0/),
       and the tables of this file
   * - ``python3 -m model.plots --records build/records --doc doc``
     - The three plots below, from build/records alone

.. list-table::
   :header-rows: 1

   * - File under build/records/gain_GAIN
     - Contents
   * - runs.json
     - Gain, and the command, wall time and state of each corner's run, with
       the date and the commit
   * - model/CORNER.log
     - Output of each ``signoff sim``
   * - records.json
     - Every figure, sweep point, refusal and failure
   * - corners.csv
     - The figures at 10 kHz, 0.8 Vpp, one row a corner
   * - amplitude_CORNER.csv, frequency_CORNER.csv
     - The sweeps, one row a point
   * - spectrum_CORNER.csv
     - Every bin of both records in dBc, beside the .noise floor in one bin
   * - tables.rst
     - The tables of this file

tests/test_spectrum.py and tests/test_records.py check the measurements on
signals with known answers and on garbled input, without ngspice.

Results
-------

The figures below come from ``make records``, which writes the tables between
the two comment lines of this section from its own runs and names the commit
and date of the run. The second table sets the model bench's own figures beside
the transistors' at each corner, THD on the thd bench's record and settling on
the settle bench's steps, with the thd and settle benches' own measurements.

The folded noise is largest at ff_1v98_85c (343 uVrms at gain −2 and
330 uVrms at gain −1), which is therefore the corner of lowest SNDR at both
gains. Gain −1 has slightly less noise than gain −2, because its resistors
are quieter at the same noise gain, and slightly more distortion at tt and
ff_1v98_85c. THD is worst at the top of the amplitude sweep and of the
frequency sweep at both corners and both gains. The rise with frequency comes
from the sampling gate, whose on-resistance follows the level while the
capacitor's current grows with frequency, so HD2 rises by about 20 dB a
decade. With the gate's
resistance held at its value at VCM, a one-off record at tt gave −96.0 dBc at
both 10 kHz and 100 kHz (not part of ``make records``).

The static error at the amplifier's input holds while the Miller loop keeps
the second stage's distortion flat, up to about 100 kHz, so the top of the
frequency sweep is checked against the transistors. The model bench also runs
the thd deck retimed to 100 kHz (three periods, 2 ns steps) and the model on
the same record. The second table of each gain holds both. The model lies
within 1.6 dB of the transistors at four corners at both gains, and reads
3.9 dB low at gain −2 and 4.5 dB low at gain −1 at ff_1v98_85c.

.. records tables, written by make records; edits are lost

Gain −2
~~~~~~~

Run on 2026-12-25 11:56 UTC at commit 70e60f078f66a6122ec35cba19cab2a064a12b19 (clean).

============  =========  =========  =============  ========  =========  =============  ==============  ======
Corner        THD (dBc)  SFDR (dB)  Noise (uVrms)  SNR (dB)  SNDR (dB)  SNR, FFT (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =============  ========  =========  =============  ==============  ======
tt            -93.6      94.2       289.2          59.81     59.81      59.84          59.84           ok
ss_1v62_m40c  -82.9      86.8       228.6          61.85     61.82      61.88          61.85           ok
ss_1v62_85c   -83.1      85.3       296.2          59.60     59.58      59.63          59.61           ok
ff_1v98_85c   -86.9      87.1       341.4          58.36     58.36      58.40          58.39           ok
ff_1v62_m40c  -89.8      92.9       272.2          60.33     60.33      60.37          60.36           ok
============  =========  =========  =============  ========  =========  =============  ==============  ======

============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================
Corner        thd_model_dbc  thd_transistor_dbc  thd_error_db  thd_100k_model_dbc  thd_100k_transistor_dbc  thd_100k_error_db  settle_model_us  settle_transistor_us
============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================
tt            -93.60         -93.22              0.38          -77.20              -76.31                   0.88               0.142            0.152
ss_1v62_m40c  -82.89         -83.35              0.46          -63.33              -63.85                   0.51               0.140            0.146
ss_1v62_85c   -83.28         -83.68              0.40          -68.68              -70.21                   1.53               0.174            0.185
ff_1v98_85c   -87.00         -86.81              0.19          -81.52              -77.58                   3.94               0.194            0.203
ff_1v62_m40c  -90.02         -90.37              0.35          -75.61              -76.91                   1.30               0.155            0.162
============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================

tt, amplitude sweep

============  =========  =========  =========  ==============  ======
Output (Vpp)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =========  ==============  ======
0.05          -117.7     117.7      35.73      35.76           ok
0.0657        -115.3     115.3      38.09      38.12           ok
0.0862        -112.9     112.9      40.46      40.49           ok
0.113         -110.6     110.6      42.82      42.86           ok
0.149         -108.2     108.2      45.19      45.22           ok
0.195         -105.8     105.9      47.55      47.59           ok
0.256         -103.5     103.5      49.92      49.95           ok
0.336         -101.1     101.1      52.28      52.32           ok
0.442         -98.7      98.8       54.65      54.68           ok
0.58          -96.3      96.5       57.01      57.05           ok
0.762         -94.0      94.5       59.38      59.41           ok
1             -91.0      93.6       61.74      61.77           ok
============  =========  =========  =========  ==============  ======

tt, frequency sweep

===============  =========  =========  =========  ==============  ======
Frequency (kHz)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
===============  =========  =========  =========  ==============  ======
1                -96.0      97.1       59.81      59.84           ok
1.67             -95.9      97.1       59.81      59.84           ok
2.78             -95.8      96.9       59.81      59.84           ok
4.64             -95.3      96.4       59.81      59.84           ok
7.74             -94.4      95.2       59.81      59.84           ok
12.9             -92.5      93.0       59.81      59.84           ok
21.5             -89.5      89.8       59.80      59.84           ok
35.9             -85.7      85.9       59.80      59.83           ok
59.9             -81.5      81.6       59.78      59.81           ok
100              -77.2      77.3       59.73      59.76           ok
===============  =========  =========  =========  ==============  ======

ff_1v98_85c, amplitude sweep

============  =========  =========  =========  ==============  ======
Output (Vpp)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =========  ==============  ======
0.05          -112.0     112.0      34.28      34.32           ok
0.0657        -109.6     109.6      36.65      36.68           ok
0.0862        -107.3     107.3      39.01      39.05           ok
0.113         -104.9     104.9      41.38      41.41           ok
0.149         -102.5     102.5      43.74      43.78           ok
0.195         -100.1     100.1      46.11      46.14           ok
0.256         -97.7      97.8       48.48      48.51           ok
0.336         -95.3      95.3       50.84      50.87           ok
0.442         -92.8      92.9       53.21      53.24           ok
0.58          -90.3      90.4       55.57      55.60           ok
0.762         -87.5      87.6       57.93      57.97           ok
1             -83.8      84.2       60.28      60.31           ok
============  =========  =========  =========  ==============  ======

ff_1v98_85c, frequency sweep

===============  =========  =========  =========  ==============  ======
Frequency (kHz)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
===============  =========  =========  =========  ==============  ======
1                -87.0      87.2       58.36      58.39           ok
1.67             -87.0      87.2       58.36      58.39           ok
2.78             -87.0      87.2       58.36      58.39           ok
4.64             -87.0      87.2       58.36      58.39           ok
7.74             -87.0      87.1       58.36      58.39           ok
12.9             -86.8      87.0       58.36      58.39           ok
21.5             -86.5      86.7       58.36      58.39           ok
35.9             -85.8      85.9       58.36      58.39           ok
59.9             -84.2      84.3       58.35      58.39           ok
100              -81.4      81.5       58.34      58.38           ok
===============  =========  =========  =========  ==============  ======

Gain −1
~~~~~~~

Run on 2026-12-25 11:56 UTC at commit 70e60f078f66a6122ec35cba19cab2a064a12b19 (clean).

============  =========  =========  =============  ========  =========  =============  ==============  ======
Corner        THD (dBc)  SFDR (dB)  Noise (uVrms)  SNR (dB)  SNDR (dB)  SNR, FFT (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =============  ========  =========  =============  ==============  ======
tt            -91.1      91.5       277.9          60.15     60.15      60.19          60.18           ok
ss_1v62_m40c  -83.0      87.1       217.0          62.30     62.26      62.33          62.30           ok
ss_1v62_85c   -83.5      86.1       284.4          59.95     59.93      59.99          59.96           ok
ff_1v98_85c   -83.7      83.8       329.2          58.68     58.67      58.71          58.70           ok
ff_1v62_m40c  -90.3      92.5       260.7          60.71     60.70      60.74          60.74           ok
============  =========  =========  =============  ========  =========  =============  ==============  ======

============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================
Corner        thd_model_dbc  thd_transistor_dbc  thd_error_db  thd_100k_model_dbc  thd_100k_transistor_dbc  thd_100k_error_db  settle_model_us  settle_transistor_us
============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================
tt            -91.13         -90.68              0.45          -77.13              -75.54                   1.59               0.141            0.150
ss_1v62_m40c  -82.99         -83.40              0.40          -63.34              -63.78                   0.45               0.137            0.143
ss_1v62_85c   -83.65         -83.99              0.34          -68.69              -69.90                   1.21               0.171            0.181
ff_1v98_85c   -83.77         -83.61              0.16          -80.37              -75.92                   4.45               0.192            0.202
ff_1v62_m40c  -90.50         -90.70              0.19          -75.63              -76.29                   0.66               0.153            0.159
============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================

tt, amplitude sweep

============  =========  =========  =========  ==============  ======
Output (Vpp)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =========  ==============  ======
0.05          -115.1     115.1      36.07      36.10           ok
0.0657        -112.8     112.8      38.44      38.47           ok
0.0862        -110.4     110.4      40.80      40.83           ok
0.113         -108.0     108.0      43.17      43.20           ok
0.149         -105.7     105.7      45.53      45.57           ok
0.195         -103.3     103.3      47.90      47.93           ok
0.256         -100.9     100.9      50.26      50.30           ok
0.336         -98.5      98.6       52.63      52.66           ok
0.442         -96.2      96.2       54.99      55.03           ok
0.58          -93.8      93.9       57.36      57.39           ok
0.762         -91.5      91.9       59.72      59.76           ok
1             -88.9      90.5       62.08      62.11           ok
============  =========  =========  =========  ==============  ======

tt, frequency sweep

===============  =========  =========  =========  ==============  ======
Frequency (kHz)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
===============  =========  =========  =========  ==============  ======
1                -92.3      92.8       60.15      60.18           ok
1.67             -92.3      92.8       60.15      60.18           ok
2.78             -92.2      92.7       60.15      60.18           ok
4.64             -92.0      92.5       60.15      60.18           ok
7.74             -91.5      92.0       60.15      60.18           ok
12.9             -90.4      90.8       60.15      60.18           ok
21.5             -88.3      88.6       60.15      60.18           ok
35.9             -85.2      85.4       60.14      60.18           ok
59.9             -81.3      81.5       60.12      60.15           ok
100              -77.1      77.2       60.07      60.10           ok
===============  =========  =========  =========  ==============  ======

ff_1v98_85c, amplitude sweep

============  =========  =========  =========  ==============  ======
Output (Vpp)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =========  ==============  ======
0.05          -108.6     108.6      34.60      34.63           ok
0.0657        -106.2     106.2      36.96      37.00           ok
0.0862        -103.9     103.9      39.33      39.36           ok
0.113         -101.5     101.5      41.70      41.73           ok
0.149         -99.1      99.1       44.06      44.09           ok
0.195         -96.7      96.7       46.43      46.46           ok
0.256         -94.3      94.4       48.79      48.83           ok
0.336         -91.9      91.9       51.16      51.19           ok
0.442         -89.5      89.5       53.52      53.56           ok
0.58          -87.0      87.0       55.88      55.92           ok
0.762         -84.2      84.3       58.24      58.28           ok
1             -80.9      81.2       60.58      60.61           ok
============  =========  =========  =========  ==============  ======

ff_1v98_85c, frequency sweep

===============  =========  =========  =========  ==============  ======
Frequency (kHz)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
===============  =========  =========  =========  ==============  ======
1                -83.8      83.9       58.67      58.70           ok
1.67             -83.8      83.9       58.67      58.70           ok
2.78             -83.8      83.9       58.67      58.70           ok
4.64             -83.8      83.9       58.67      58.70           ok
7.74             -83.7      83.9       58.67      58.70           ok
12.9             -83.7      83.8       58.67      58.70           ok
21.5             -83.5      83.6       58.67      58.70           ok
35.9             -83.1      83.2       58.67      58.70           ok
59.9             -82.2      82.3       58.66      58.70           ok
100              -80.3      80.4       58.65      58.68           ok
===============  =========  =========  =========  ==============  ======

.. end of records tables

.. figure:: thd_amplitude.png

   THD and SNDR against the amplitude on the capacitor at 10 kHz, at tt and
   the corner of lowest SNDR, gain −2 solid and gain −1 dashed (model).

.. figure:: thd_frequency.png

   THD and SNDR against frequency at 0.8 Vpp on the capacitor, at tt and the
   corner of lowest SNDR, gain −2 solid and gain −1 dashed (model).

.. figure:: spectrum.png

   The 64k-point spectrum at tt and gain −2, 10 kHz and 0.8 Vpp, with the
   seeded noise record, the harmonics of the noise-free record and the folded
   .noise floor in one bin, from 100 Hz to the record's Nyquist frequency
   (model).
