Crossings of the ranges
=======================

The sign-off corners pair slow transistors with the cold end, low VBAT and
high passives, and fast transistors with the hot end, high VBAT and low
passives. The specification's ranges allow other pairings, and a block can
fail at one of them while every sign-off corner passes. ``make crossings``
runs each block's shortest bench once at each crossing, from
``crossings/lauvref_crossings.toml``, a configuration outside ``signoff/``
that CI does not run. Mismatch samples are left out there.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 12 36

   * - Crossing
     - Transistors
     - Temperature
     - VBAT
     - Passives
     - Meant to find
   * - ss_cold_2v2
     - ss
     - -40 C
     - 2.2 V
     - typical
     - slow start-up and low headroom without the help of high resistors
   * - ss_cold_3v6
     - ss
     - -40 C
     - 3.6 V
     - typical
     - power-up peaks and stress with slow devices
   * - ff_hot_2v2
     - ff
     - 105 C
     - 2.2 V
     - typical
     - leakage and headroom at the low end of VBAT
   * - tt_passives_high
     - tt
     - 27 C
     - 3.3 V
     - high
     - trim range and loop poles with high resistors and capacitors
   * - tt_passives_low
     - tt
     - 27 C
     - 3.3 V
     - low
     - trim range and loop poles with low resistors and capacitors
   * - ss_passives_low
     - ss
     - -40 C
     - 2.2 V
     - low
     - switch resistance against low resistors, slow loop
   * - ff_passives_high
     - ff
     - 105 C
     - 3.6 V
     - high
     - leakage against high resistors

VDD18 follows the transistors (1.62 V with ss, 1.8 V with tt, 1.98 V with ff).
The shortest bench of a block is the one that holds its rows: ``vref`` for the
core and the trim, ``loop`` for the amplifier, ``startup`` for the start-up and
``mux`` for the test mux. A bench's rows fix some conditions themselves (the
``vref`` rows run at 27 C and 3.3 V, the start-up rows at both VBAT ends), so
a crossing sets the rest.

Results
-------

``make crossings`` ran in full on commit 790c596 (about 50 minutes on 8
cores); the table below is typed out by ``crossings/crossings.py`` from those
runs. What it shows beside the sign-off corners:

- The core, the trim and the loop meet their rows at every crossing where they
  ran, and the start-up rises once and peaks under 1 V at every crossing.
- Missed as at the sign-off corners: mux_vref_peak at every crossing,
  startup_settle on the 1 ms ramp to 3.6 V at three crossings, and
  startup_stress and mux_stress at 1.98 V (a few tens of uV over) where the
  transistors are ff and VDD18 is at 1.98 V. These rows are in
  ``signoff/pending``.
- At ss_passives_low (ss, -40 C, 2.2 V, low passives) the running op of the
  loop deck at tsel 1 and 3 and of the start-up deck with +1.5 mV of offset
  landed on the zero-current state in every retry, so those rows were not
  measured there; the start-up transients at that crossing all rise once and
  settle within 73 us, so this is the op's convergence, not a state the
  circuit stays in.
- At ff_passives_high the mux deck's op at -40 C, tsel 2 and VDD18 at
  1.62 V failed the same way, and at ff_hot_2v2 the mux run at 105 C, tsel 0
  was stopped by signoff's time-out. The rows that these runs hold were not
  measured there.

The cases that gave no figure were run again on commit db8b4e3, after the
benches' nodesets had lost the start-up's detector and seed gate (commit
848bae8) and the vptat path of the mux had gained its current limiter
(commit cb62176), with ``signoff sim crossings/lauvref_crossings.toml``:

- ss_passives_low, loop at tsel 1 and 3: phase margin 87.0 and 86.5 deg,
  gain margin 15.4 and 15.7 dB.
- ss_passives_low, start-up with +1.5 mV of offset: every start-up row met,
  one rise, settled within 72 us, peak 0.97 V, running VREF 607.1 mV.
- ff_passives_high, mux at tsel 2: mux_atest_cold_low 0.088 mV at -40 C and
  VDD18 1.62 V, mux_load 0.34 mV, mux_vref_peak 661 mV; mux_stress reads
  1.98002 V, as at fast_hot.
- ff_hot_2v2, mux at tsel 0: the run finished in about 3 minutes, mux_load
  0.006 mV, mux_recovery 0.005 mV, mux_vref_peak 597 mV.

The mux bench has since been split into its operating points (``mux``) and
the entry transient (``mux_entry``), with the same decks' contents; the
crossings have not been run in full since, so the table still shows
mux_vref_peak as missed at the crossings of commit 790c596.

.. include:: crossings_table.rst
