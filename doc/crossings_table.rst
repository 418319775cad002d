.. Typed out by crossings/crossings.py from the runs in build/crossings
.. (commit bf754dd).


.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Crossing
     - Bench
     - Rows
   * - ss_cold_2v2
     - vref
     - 6 met
   * - ss_cold_2v2
     - loop
     - 2 met
   * - ss_cold_2v2
     - startup
     - 13 met
   * - ss_cold_2v2
     - mux
     - 3 met
   * - ss_cold_2v2
     - mux_entry
     - 3 met
   * - ss_cold_3v6
     - vref
     - 6 met
   * - ss_cold_3v6
     - loop
     - 2 met
   * - ss_cold_3v6
     - startup
     - 13 met
   * - ss_cold_3v6
     - mux
     - 3 met
   * - ss_cold_3v6
     - mux_entry
     - 3 met
   * - ff_hot_2v2
     - vref
     - 6 met
   * - ff_hot_2v2
     - loop
     - 2 met
   * - ff_hot_2v2
     - startup
     - 11 met, 2 missed: peak voltage across any terminal pair of a 1.8 V device during power-up, 10 us and 1 ms ramps: 1.98 V at ff_hot_2v2 ramp_us=10 vdd=3.6 (missed on the schematic); time from VBAT first reaching 2.2 V until VREF enters and stays within 6 mV of its running value: 412.86 us at ff_hot_2v2 ramp_us=1000 vdd=3.6 (missed on the schematic)
   * - ff_hot_2v2
     - mux
     - 3 met
   * - ff_hot_2v2
     - mux_entry
     - 2 met, 1 missed: peak voltage across any terminal pair of a 1.8 V device when a state is entered from a pin at 0 V: 1.98 V at ff_hot_2v2 tsel=1 (missed on the schematic)
   * - tt_passives_high
     - vref
     - 6 met
   * - tt_passives_high
     - loop
     - 2 met
   * - tt_passives_high
     - startup
     - 13 met
   * - tt_passives_high
     - mux
     - 3 met
   * - tt_passives_high
     - mux_entry
     - 3 met
   * - tt_passives_low
     - vref
     - 6 met
   * - tt_passives_low
     - loop
     - 2 met
   * - tt_passives_low
     - startup
     - 12 met, 1 missed: time from VBAT first reaching 2.2 V until VREF enters and stays within 6 mV of its running value: 401.32 us at tt_passives_low ramp_us=1000 vdd=3.6 (missed on the schematic)
   * - tt_passives_low
     - mux
     - 3 met
   * - tt_passives_low
     - mux_entry
     - 3 met
   * - ss_passives_low
     - vref
     - 6 met
   * - ss_passives_low
     - loop
     - 2 met
   * - ss_passives_low
     - startup
     - 13 met
   * - ss_passives_low
     - mux
     - 3 met
   * - ss_passives_low
     - mux_entry
     - 0 met, 3 not measured: not measured: peak voltage across any terminal pair of a 1.8 V device when a state is entered from a pin at 0 V, highest VREF after a state is entered from a pin at 0 V, so the node stays in its range while the loop recovers, VREF 2 ms after a state is entered from a pin at 0 V, against the settled operating point; the transient powers up first
   * - ff_passives_high
     - vref
     - 6 met
   * - ff_passives_high
     - loop
     - 2 met
   * - ff_passives_high
     - startup
     - 11 met, 2 missed: peak voltage across any terminal pair of a 1.8 V device during power-up, 10 us and 1 ms ramps: 1.98 V at ff_passives_high ramp_us=10 vdd=3.6 (missed on the schematic); time from VBAT first reaching 2.2 V until VREF enters and stays within 6 mV of its running value: 418.22 us at ff_passives_high ramp_us=1000 vdd=3.6 (missed on the schematic)
   * - ff_passives_high
     - mux
     - 3 met
   * - ff_passives_high
     - mux_entry
     - 2 met, 1 missed: peak voltage across any terminal pair of a 1.8 V device when a state is entered from a pin at 0 V: 1.98 V at ff_passives_high tsel=1 (missed on the schematic)
