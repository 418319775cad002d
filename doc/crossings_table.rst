.. Typed by hand from the logs of the runs named below; `make crossings`
.. (crossings/crossings.py) types this file out anew from its own runs.

Only part of the crossings has been run, with ``signoff sim
crossings/lauvref_crossings.toml BENCH --corner CROSSING --samples 0``. The
``vref`` bench ran at every crossing on commit 8aeb818 (drawn core), and the
``mux`` bench at four crossings on commit dcfa6d6 (transmission gates and
static decoder). The amplifier and start-up of both commits are those of the
present design. The ``loop`` and ``startup`` benches have not been run at any
crossing.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Crossing
     - Bench
     - Rows
   * - ss_cold_2v2
     - vref
     - 6 met (trim_step_max 3.192 mV, trim_down 65.3 mV at worst)
   * - ss_cold_3v6
     - vref
     - 6 met
   * - ss_cold_3v6
     - mux
     - mux_load met (0.693 mV). The tsel 2 run failed: its op stayed at a false
       point (VREF -0.78 V, vb - vbe 2.98 V) after every retry, so mux_stress,
       mux_atest, mux_atest_cold_low and mux_recovery were not measured there.
   * - ff_hot_2v2
     - vref
     - 6 met
   * - ff_hot_2v2
     - mux
     - 4 met; mux_stress 1.98002 V at tsel 1 (VDD18 at 1.98 V, as at fast_hot,
       where the row is out of reach)
   * - tt_passives_high
     - vref
     - 6 met
   * - tt_passives_low
     - vref
     - 6 met
   * - ss_passives_low
     - vref
     - 5 met; trim_step_max 3.518 mV (at most 3.5). The op at code 60 had
       passed the gate under a retry with gmin = 1e-11, 0.35 mV away from the
       running point; with the ladder bounded to gmin 1e-12 (commit a9abd29)
       the same run gives 3.21 mV (design notes).
   * - ss_passives_low
     - mux
     - 5 met (mux_stress 1.819 V)
   * - ff_passives_high
     - vref
     - 6 met
   * - ff_passives_high
     - mux
     - 4 met; mux_stress 1.98002 V at tsel 1, as at ff_hot_2v2
