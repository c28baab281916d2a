Model records
=============

The closed-loop model (model/amplifier.py) carries the records that are too
long for the transistors: 64k-point spectra at every corner and dynamic-range
sweeps at two of them. Its parameters at each corner come from that corner's
run of the model bench, which simulates the blocks through the sign-off header
and netlist and fits them (model/fit.py, model/bench.py). In those runs gs_core
is its layout as extracted by Magic (capacitance only), and gs_bias and
gs_feedback are their schematics. Every figure in this file is a model figure.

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

Noise is the .noise density of the closed loop on the capacitor at VOUT = VCM
(100 Hz to 1 MHz), made into a record by ``Amplifier.noise_record`` with seed 1
and added to the capacitor voltage. ngspice devices are silent in transient,
so nothing else adds noise. The band stops at 1 MHz, so the noise figures do
not hold the sampled kT/C of the 2 pF capacitor (about 45 uVrms at 27 C).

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
     - The .noise density integrated from 100 Hz to 1 MHz
       (``Amplifier.integrated_noise``)
   * - SNR
     - Signal power over that noise
   * - SNDR
     - Signal power over that noise plus harmonics 2 to 9
   * - SNR, FFT and SNDR, FFT
     - The same two read from the FFT of the noisy record over 100 Hz to
       1 MHz, a check on the noise record (measure/spectrum.py)

The sweeps run at tt and at the corner of lowest SNDR at 10 kHz and 0.8 Vpp,
a tie going to the first corner in the configuration. Noise sets the SNDR at
every corner, with the harmonics at least 10 dB under it, so that corner has
the least dynamic range. The amplitude sweep takes 12 points from 0.05 to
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
     - ``signoff sim signoff/giant_swing.toml model --corner CORNER --out
       build/records/model/CORNER`` at every corner of the configuration, two
       at once. A failed corner is recorded with the last line of its stderr,
       and so is a run whose gs_core is not the extracted layout.
   * - ``python3 -m model.records records --runs build/records``
     - The records, from each run's model.json and figures.json alone
       (build/records/model/CORNER/spec/model/CORNER/)
   * - ``python3 -m model.plots --records build/records --doc doc``
     - The three plots below, from build/records alone

.. list-table::
   :header-rows: 1

   * - File under build/records
     - Contents
   * - runs.json
     - Command, wall time and state of each corner's run, with the date and
       the commit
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

THD is worst at the top of the amplitude sweep and of the frequency sweep at
both corners. At ss_1v62_85c the output nears the ends of its swept range at
1.0 Vpp, where the static curve bends, so the THD rises steeply above 0.76 Vpp
and the SNDR peaks there. The rise with frequency comes from the sampling
gate, whose on-resistance follows the level while the capacitor's current
grows with frequency, so HD2 rises by about 20 dB a decade. With the gate's
resistance held at its value at VCM, a one-off record at tt gave −96.0 dBc at
both 10 kHz and 100 kHz (not part of ``make records``).

The static error at the amplifier's input holds while the Miller loop keeps
the second stage's distortion flat, up to about 100 kHz, so the top of the
frequency sweep is checked against the transistors. The model bench also runs
the thd deck retimed to 100 kHz (three periods, 2 ns steps) and the model on
the same record. The second table holds both. The model lies within 1.6 dB of
the transistors at four corners and reads 3.9 dB low at ff_1v98_85c.

.. records tables, written by make records; edits are lost

Run on 2026-12-25 09:59 UTC at commit 2fe9080f594546b05d0ed779d782e250254bb2a5 (clean).

============  =========  =========  =============  ========  =========  =============  ==============  ======
Corner        THD (dBc)  SFDR (dB)  Noise (uVrms)  SNR (dB)  SNDR (dB)  SNR, FFT (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =============  ========  =========  =============  ==============  ======
tt            -93.5      94.2       76.9           71.31     71.28      71.30          71.27           ok
ss_1v62_m40c  -82.9      86.8       65.0           72.78     72.37      72.76          72.37           ok
ss_1v62_85c   -83.2      85.4       91.4           69.81     69.62      69.81          69.61           ok
ff_1v98_85c   -86.9      87.1       86.3           70.31     70.22      70.30          70.20           ok
ff_1v62_m40c  -89.9      93.0       61.0           73.33     73.23      73.32          73.22           ok
============  =========  =========  =============  ========  =========  =============  ==============  ======

============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================
Corner        thd_model_dbc  thd_transistor_dbc  thd_error_db  thd_100k_model_dbc  thd_100k_transistor_dbc  thd_100k_error_db  settle_model_us  settle_transistor_us
============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================
tt            -93.59         -93.21              0.38          -77.20              -76.31                   0.88               0.179            0.182
ss_1v62_m40c  -82.91         -83.36              0.46          -63.33              -63.85                   0.51               0.134            0.137
ss_1v62_85c   -83.36         -83.77              0.41          -68.68              -70.21                   1.53               0.166            0.171
ff_1v98_85c   -86.96         -86.77              0.19          -81.50              -77.57                   3.93               0.191            0.196
ff_1v62_m40c  -90.12         -90.47              0.36          -75.61              -76.92                   1.31               0.153            0.155
============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================

tt, amplitude sweep

============  =========  =========  =========  ==============  ======
Output (Vpp)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =========  ==============  ======
0.05          -117.7     117.7      47.23      47.22           ok
0.0657        -115.3     115.3      49.59      49.58           ok
0.0862        -112.9     112.9      51.96      51.95           ok
0.113         -110.6     110.6      54.32      54.31           ok
0.149         -108.2     108.2      56.69      56.68           ok
0.195         -105.8     105.8      59.05      59.04           ok
0.256         -103.5     103.5      61.42      61.41           ok
0.336         -101.1     101.1      63.78      63.77           ok
0.442         -98.7      98.8       66.15      66.14           ok
0.58          -96.3      96.5       68.51      68.50           ok
0.762         -94.0      94.5       70.86      70.85           ok
1             -91.0      93.5       73.17      73.16           ok
============  =========  =========  =========  ==============  ======

tt, frequency sweep

===============  =========  =========  =========  ==============  ======
Frequency (kHz)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
===============  =========  =========  =========  ==============  ======
1                -95.9      97.1       71.29      71.29           ok
1.67             -95.9      97.0       71.29      71.29           ok
2.78             -95.7      96.8       71.29      71.28           ok
4.64             -95.3      96.3       71.29      71.29           ok
7.74             -94.4      95.2       71.29      71.28           ok
12.9             -92.4      93.0       71.27      71.28           ok
21.5             -89.5      89.8       71.24      71.23           ok
35.9             -85.7      85.9       71.15      71.16           ok
59.9             -81.5      81.6       70.91      70.90           ok
100              -77.2      77.3       70.30      70.29           ok
===============  =========  =========  =========  ==============  ======

ss_1v62_85c, amplitude sweep

============  =========  =========  =========  ==============  ======
Output (Vpp)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =========  ==============  ======
0.05          -111.7     111.7      45.73      45.72           ok
0.0657        -109.4     109.4      48.10      48.09           ok
0.0862        -107.0     107.0      50.46      50.45           ok
0.113         -104.6     104.6      52.83      52.82           ok
0.149         -102.2     102.2      55.19      55.19           ok
0.195         -99.8      99.9       57.56      57.55           ok
0.256         -97.4      97.5       59.92      59.92           ok
0.336         -95.0      95.1       62.29      62.28           ok
0.442         -92.5      92.8       64.65      64.64           ok
0.58          -89.7      90.3       67.00      66.99           ok
0.762         -84.7      86.6       69.26      69.25           ok
1             -72.4      75.6       69.07      69.05           ok
============  =========  =========  =========  ==============  ======

ss_1v62_85c, frequency sweep

===============  =========  =========  =========  ==============  ======
Frequency (kHz)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
===============  =========  =========  =========  ==============  ======
1                -84.6      87.9       69.67      69.66           ok
1.67             -84.5      87.9       69.67      69.66           ok
2.78             -84.5      87.7       69.67      69.66           ok
4.64             -84.2      87.2       69.66      69.66           ok
7.74             -83.7      86.2       69.64      69.63           ok
12.9             -82.4      84.2       69.58      69.61           ok
21.5             -80.2      81.2       69.43      69.41           ok
35.9             -76.8      77.3       69.03      69.06           ok
59.9             -72.9      73.1       68.08      68.07           ok
100              -68.7      68.8       66.18      66.17           ok
===============  =========  =========  =========  ==============  ======

.. end of records tables

.. figure:: thd_amplitude.png

   THD and SNDR against the amplitude on the capacitor at 10 kHz (model).

.. figure:: thd_frequency.png

   THD and SNDR against frequency at 0.8 Vpp on the capacitor (model).

.. figure:: spectrum.png

   The 64k-point spectrum at tt, 10 kHz and 0.8 Vpp, with the seeded noise
   record, the harmonics of the noise-free record and the .noise floor in one
   bin (model).
