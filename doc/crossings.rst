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

.. include:: crossings_table.rst
