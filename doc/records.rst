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

The folded noise is largest at ff_1v98_85c (357 uVrms at gain −2 and
343 uVrms at gain −1), which is therefore the corner of lowest SNDR at both
gains. Gain −1 has slightly less noise than gain −2, because its resistors
are quieter at the same noise gain, and slightly more distortion at tt and
ff_1v98_85c. THD is worst at the top of the amplitude sweep and of the
frequency sweep at both corners and both gains. The rise with frequency comes
from the sampling gate, whose on-resistance follows the level while the
capacitor's current grows with frequency, so HD2 rises by about 20 dB a
decade. With the gate's resistance held at its value at VCM, a one-off record
at tt on the earlier sizing of the core gave −96.0 dBc at both 10 kHz and
100 kHz (not part of ``make records``, and not run again on the present
sizing).

The static error at the amplifier's input holds while the Miller loop keeps
the second stage's distortion flat, up to about 100 kHz, so the top of the
frequency sweep is checked against the transistors. The model bench also runs
the thd deck retimed to 100 kHz (three periods, 2 ns steps) and the model on
the same record. The second table of each gain holds both. The model lies
within 1.7 dB of the transistors at four corners at both gains, and reads
4.1 dB low at gain −2 and 4.5 dB low at gain −1 at ff_1v98_85c.

.. records tables, written by make records; edits are lost

Gain −2
~~~~~~~

Run on 2026-12-25 14:34 UTC at commit 6f522696417191aa12e4be0be5e62fef6edc657d (clean).

============  =========  =========  =============  ========  =========  =============  ==============  ======
Corner        THD (dBc)  SFDR (dB)  Noise (uVrms)  SNR (dB)  SNDR (dB)  SNR, FFT (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =============  ========  =========  =============  ==============  ======
tt            -93.5      94.1       302.5          59.42     59.42      59.45          59.45           ok
ss_1v62_m40c  -83.0      86.9       238.9          61.47     61.44      61.50          61.47           ok
ss_1v62_85c   -83.7      85.9       308.4          59.25     59.23      59.28          59.27           ok
ff_1v98_85c   -86.7      86.9       356.8          57.98     57.98      58.02          58.01           ok
ff_1v62_m40c  -90.4      93.6       286.6          59.89     59.88      59.92          59.92           ok
============  =========  =========  =============  ========  =========  =============  ==============  ======

============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================
Corner        thd_model_dbc  thd_transistor_dbc  thd_error_db  thd_100k_model_dbc  thd_100k_transistor_dbc  thd_100k_error_db  settle_model_us  settle_transistor_us
============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================
tt            -93.56         -93.14              0.42          -77.19              -76.23                   0.97               0.132            0.138
ss_1v62_m40c  -82.99         -83.44              0.45          -63.33              -63.84                   0.50               0.132            0.139
ss_1v62_85c   -83.84         -84.27              0.43          -68.70              -70.15                   1.45               0.161            0.167
ff_1v98_85c   -86.79         -86.59              0.19          -81.45              -77.40                   4.06               0.171            0.171
ff_1v62_m40c  -90.69         -91.08              0.39          -75.64              -76.90                   1.27               0.141            0.141
============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================

tt, amplitude sweep

============  =========  =========  =========  ==============  ======
Output (Vpp)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =========  ==============  ======
0.05          -117.7     117.7      35.33      35.37           ok
0.0657        -115.3     115.3      37.70      37.73           ok
0.0862        -113.0     113.0      40.07      40.10           ok
0.113         -110.6     110.6      42.43      42.47           ok
0.149         -108.2     108.2      44.80      44.83           ok
0.195         -105.9     105.9      47.16      47.20           ok
0.256         -103.5     103.5      49.53      49.56           ok
0.336         -101.1     101.1      51.89      51.93           ok
0.442         -98.7      98.8       54.26      54.29           ok
0.58          -96.3      96.5       56.62      56.66           ok
0.762         -93.9      94.4       58.99      59.02           ok
1             -91.0      93.3       61.35      61.38           ok
============  =========  =========  =========  ==============  ======

tt, frequency sweep

===============  =========  =========  =========  ==============  ======
Frequency (kHz)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
===============  =========  =========  =========  ==============  ======
1                -95.9      96.9       59.42      59.45           ok
1.67             -95.8      96.8       59.42      59.45           ok
2.78             -95.7      96.7       59.42      59.45           ok
4.64             -95.3      96.2       59.42      59.45           ok
7.74             -94.3      95.0       59.42      59.45           ok
12.9             -92.4      92.9       59.41      59.45           ok
21.5             -89.4      89.7       59.41      59.45           ok
35.9             -85.7      85.9       59.41      59.44           ok
59.9             -81.5      81.6       59.39      59.42           ok
100              -77.2      77.3       59.34      59.38           ok
===============  =========  =========  =========  ==============  ======

ff_1v98_85c, amplitude sweep

============  =========  =========  =========  ==============  ======
Output (Vpp)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =========  ==============  ======
0.05          -111.9     111.9      33.90      33.93           ok
0.0657        -109.5     109.5      36.26      36.30           ok
0.0862        -107.1     107.1      38.63      38.66           ok
0.113         -104.8     104.8      41.00      41.03           ok
0.149         -102.4     102.4      43.36      43.39           ok
0.195         -100.0     100.0      45.73      45.76           ok
0.256         -97.6      97.6       48.09      48.13           ok
0.336         -95.2      95.2       50.46      50.49           ok
0.442         -92.7      92.7       52.82      52.86           ok
0.58          -90.1      90.2       55.19      55.22           ok
0.762         -87.3      87.4       57.55      57.58           ok
1             -83.5      83.9       59.90      59.93           ok
============  =========  =========  =========  ==============  ======

ff_1v98_85c, frequency sweep

===============  =========  =========  =========  ==============  ======
Frequency (kHz)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
===============  =========  =========  =========  ==============  ======
1                -86.8      87.0       57.98      58.01           ok
1.67             -86.8      87.0       57.98      58.01           ok
2.78             -86.8      87.0       57.98      58.01           ok
4.64             -86.8      87.0       57.98      58.01           ok
7.74             -86.7      86.9       57.98      58.01           ok
12.9             -86.6      86.8       57.98      58.01           ok
21.5             -86.3      86.5       57.97      58.01           ok
35.9             -85.6      85.7       57.97      58.01           ok
59.9             -84.0      84.2       57.97      58.00           ok
100              -81.4      81.5       57.96      57.99           ok
===============  =========  =========  =========  ==============  ======

Gain −1
~~~~~~~

Run on 2026-12-25 14:34 UTC at commit 6f522696417191aa12e4be0be5e62fef6edc657d (clean).

============  =========  =========  =============  ========  =========  =============  ==============  ======
Corner        THD (dBc)  SFDR (dB)  Noise (uVrms)  SNR (dB)  SNDR (dB)  SNR, FFT (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =============  ========  =========  =============  ==============  ======
tt            -91.1      91.5       289.9          59.78     59.78      59.82          59.81           ok
ss_1v62_m40c  -83.0      87.1       226.6          61.92     61.89      61.96          61.93           ok
ss_1v62_85c   -84.1      86.6       295.6          59.62     59.60      59.65          59.63           ok
ff_1v98_85c   -83.6      83.7       342.8          58.33     58.32      58.36          58.35           ok
ff_1v62_m40c  -90.9      93.2       273.6          60.29     60.28      60.32          60.32           ok
============  =========  =========  =============  ========  =========  =============  ==============  ======

============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================
Corner        thd_model_dbc  thd_transistor_dbc  thd_error_db  thd_100k_model_dbc  thd_100k_transistor_dbc  thd_100k_error_db  settle_model_us  settle_transistor_us
============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================
tt            -91.17         -90.69              0.48          -77.13              -75.46                   1.66               0.130            0.135
ss_1v62_m40c  -83.06         -83.46              0.40          -63.34              -63.77                   0.44               0.128            0.134
ss_1v62_85c   -84.19         -84.55              0.36          -68.71              -69.84                   1.13               0.157            0.162
ff_1v98_85c   -83.61         -83.45              0.17          -80.30              -75.76                   4.54               0.164            0.163
ff_1v62_m40c  -91.04         -91.24              0.21          -75.65              -76.28                   0.63               0.136            0.135
============  =============  ==================  ============  ==================  =======================  =================  ===============  ====================

tt, amplitude sweep

============  =========  =========  =========  ==============  ======
Output (Vpp)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =========  ==============  ======
0.05          -115.2     115.2      35.70      35.74           ok
0.0657        -112.9     112.9      38.07      38.10           ok
0.0862        -110.5     110.5      40.43      40.47           ok
0.113         -108.1     108.1      42.80      42.83           ok
0.149         -105.8     105.8      45.16      45.20           ok
0.195         -103.4     103.4      47.53      47.56           ok
0.256         -101.0     101.1      49.90      49.93           ok
0.336         -98.7      98.7       52.26      52.30           ok
0.442         -96.3      96.3       54.63      54.66           ok
0.58          -93.9      94.0       56.99      57.02           ok
0.762         -91.6      91.9       59.35      59.39           ok
1             -88.9      90.4       61.71      61.75           ok
============  =========  =========  =========  ==============  ======

tt, frequency sweep

===============  =========  =========  =========  ==============  ======
Frequency (kHz)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
===============  =========  =========  =========  ==============  ======
1                -92.3      92.8       59.78      59.82           ok
1.67             -92.3      92.8       59.78      59.82           ok
2.78             -92.2      92.7       59.78      59.82           ok
4.64             -92.1      92.5       59.78      59.82           ok
7.74             -91.6      92.0       59.78      59.82           ok
12.9             -90.5      90.8       59.78      59.82           ok
21.5             -88.4      88.6       59.78      59.81           ok
35.9             -85.2      85.4       59.77      59.81           ok
59.9             -81.3      81.5       59.75      59.79           ok
100              -77.1      77.2       59.70      59.74           ok
===============  =========  =========  =========  ==============  ======

ff_1v98_85c, amplitude sweep

============  =========  =========  =========  ==============  ======
Output (Vpp)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
============  =========  =========  =========  ==============  ======
0.05          -108.5     108.5      34.25      34.28           ok
0.0657        -106.1     106.1      36.61      36.65           ok
0.0862        -103.8     103.8      38.98      39.01           ok
0.113         -101.4     101.4      41.34      41.38           ok
0.149         -99.0      99.0       43.71      43.74           ok
0.195         -96.6      96.6       46.08      46.11           ok
0.256         -94.2      94.2       48.44      48.48           ok
0.336         -91.8      91.8       50.81      50.84           ok
0.442         -89.4      89.4       53.17      53.21           ok
0.58          -86.8      86.9       55.53      55.57           ok
0.762         -84.1      84.2       57.89      57.93           ok
1             -80.7      80.9       60.23      60.26           ok
============  =========  =========  =========  ==============  ======

ff_1v98_85c, frequency sweep

===============  =========  =========  =========  ==============  ======
Frequency (kHz)  THD (dBc)  SFDR (dB)  SNDR (dB)  SNDR, FFT (dB)  Record
===============  =========  =========  =========  ==============  ======
1                -83.6      83.7       58.32      58.35           ok
1.67             -83.6      83.7       58.32      58.35           ok
2.78             -83.6      83.7       58.32      58.35           ok
4.64             -83.6      83.7       58.32      58.35           ok
7.74             -83.6      83.7       58.32      58.35           ok
12.9             -83.5      83.6       58.32      58.35           ok
21.5             -83.4      83.5       58.32      58.35           ok
35.9             -83.0      83.1       58.32      58.35           ok
59.9             -82.1      82.2       58.31      58.35           ok
100              -80.2      80.3       58.30      58.34           ok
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
