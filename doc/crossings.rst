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

``make crossings`` ran in full on commit bf754dd (about 48 minutes on 8
cores, one bench after another); the table below is typed out by
``crossings/crossings.py`` from those runs. What it shows beside the sign-off
corners:

- The core, the trim, the loop and the settled mux rows are met at every
  crossing, and the start-up rises once and peaks under 1 V at every crossing.
- With the current limiter in the vptat path, VREF peaks at 716 mV at most
  when a mux state is entered from a pin at 0 V (ff_passives_high, tsel 3).
- Missed as at the sign-off corners, and listed in ``signoff/pending`` as out
  of reach: startup_settle on the 1 ms ramp to 3.6 V (ff_hot_2v2,
  tt_passives_low and ff_passives_high, 401 to 418 us), and startup_stress
  and mux_stress at 1.98 V (tens of uV over) where the transistors are ff and
  VDD18 is at 1.98 V.
- At ss_passives_low the entry deck's running op at tsel 0 landed on the
  zero-current state (VREF 0 V, vb - vbe 25 mV) after every retry and the
  transient op, so mux_stress, mux_vref_peak and mux_recovery had no figure
  there for tsel 0; tsel 1 to 3 ran (peaks 600 to 652 mV). That deck held the
  core's nodes at 0 V with .ic for its uic power-up, and ngspice holds .ic
  nodes in the op too. The deck now powers up from its own op with VBAT at
  0 V and sets no .ic, as the startup deck does; run again that way
  (``signoff sim crossings/lauvref_crossings.toml mux_entry --corner
  ss_passives_low --at tsel=0``, after commit cb7f071) the case gave
  mux_vref_peak 598 mV, mux_recovery 0.002 mV and mux_stress 1.62 V, and the
  three sign-off corners gave the figures they had before within 1 uV of
  VREF peak.

An earlier full run, on commit 790c596 before the limiter and before the
benches' nodesets lost the start-up's detector and seed gate (commit 848bae8),
missed mux_vref_peak at every crossing and gave no figure for the loop at
tsel 1 and 3 and the start-up with +1.5 mV of offset at ss_passives_low, for
the mux op at ff_passives_high (tsel 2, -40 C, VDD18 1.62 V) and for the mux
run at ff_hot_2v2, tsel 0, which signoff's time-out stopped. Those cases ran
with figures, all met, on commit db8b4e3 and again in the run above.

.. include:: crossings_table.rst
