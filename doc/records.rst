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

.. records tables, written by make records; edits are lost
.. end of records tables

.. figure:: thd_amplitude.png

   THD and SNDR against the amplitude on the capacitor at 10 kHz (model).

.. figure:: thd_frequency.png

   THD and SNDR against frequency at 0.8 Vpp on the capacitor (model).

.. figure:: spectrum.png

   The 64k-point spectrum at tt, 10 kHz and 0.8 Vpp, with the seeded noise
   record, the harmonics of the noise-free record and the .noise floor in one
   bin (model).
