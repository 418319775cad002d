.. Typed out by crossings/crossings.py from the runs in build/crossings
.. (commit 790c596).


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
     - 5 met, 1 missed: highest VREF after a state is entered from a pin at 0 V, so the node stays in its range while the loop recovers: 2105.9 mV at ss_cold_2v2 tsel=3 (missed on the schematic)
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
     - 5 met, 1 missed: highest VREF after a state is entered from a pin at 0 V, so the node stays in its range while the loop recovers: 3419.3 mV at ss_cold_3v6 tsel=3 (missed on the schematic)
   * - ff_hot_2v2
     - vref
     - 6 met
   * - ff_hot_2v2
     - loop
     - 2 met
   * - ff_hot_2v2
     - startup
     - 11 met, 2 missed: peak voltage across any terminal pair of a 1.8 V device during power-up, 10 us and 1 ms ramps: 1.98 V at ff_hot_2v2 ramp_us=10 vdd=3.6 (missed on the schematic); time from VBAT first reaching 2.2 V until VREF enters and stays within 6 mV of its running value: 412.87 us at ff_hot_2v2 ramp_us=1000 vdd=3.6 (missed on the schematic)
   * - ff_hot_2v2
     - mux
     - 3 met, 2 missed, 1 not measured: peak voltage across any terminal pair of a 1.8 V device when a state is entered from a pin at 0 V: 1.98 V at ff_hot_2v2 tsel=1 (missed on the schematic); highest VREF after a state is entered from a pin at 0 V, so the node stays in its range while the loop recovers: 1443.4 mV at ff_hot_2v2 tsel=3 (missed on the schematic); not measured: settled VREF against unloaded VREF with 1 GOhm and 30 pF on the test pin, mux idle or routing each node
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
     - 5 met, 1 missed: highest VREF after a state is entered from a pin at 0 V, so the node stays in its range while the loop recovers: 2721.3 mV at tt_passives_high tsel=3 (missed on the schematic)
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
     - 5 met, 1 missed: highest VREF after a state is entered from a pin at 0 V, so the node stays in its range while the loop recovers: 2336.7 mV at tt_passives_low tsel=3 (missed on the schematic)
   * - ss_passives_low
     - vref
     - 6 met
   * - ss_passives_low
     - loop
     - 0 met, 2 not measured: not measured: core loop broken at the amplifier output, tester load on the test pin, each mux state, core loop broken at the amplifier output, tester load on the test pin, each mux state
   * - ss_passives_low
     - startup
     - 9 met, 4 not measured: not measured: VREF at the end of power-up with an amplifier input offset of 1.5 mV (3 sigma) and 6.5 mV (3 sigma offset plus the 3 sigma mirror error of 1.2% referred to the input at 0.4 V), both signs, times VREF rises through half its running value, 10 us ramp to 2.2 V, amplifier input offsets as in startup_offset, settling as in startup_settle, 10 us ramp to 2.2 V, amplifier input offsets as in startup_offset, highest of VREF, VBE and the PTAT node, 10 us ramp to 2.2 V, amplifier input offsets as in startup_offset
   * - ss_passives_low
     - mux
     - 5 met, 1 missed: highest VREF after a state is entered from a pin at 0 V, so the node stays in its range while the loop recovers: 2074.4 mV at ss_passives_low tsel=3 (missed on the schematic)
   * - ff_passives_high
     - vref
     - 6 met
   * - ff_passives_high
     - loop
     - 2 met
   * - ff_passives_high
     - startup
     - 11 met, 2 missed: peak voltage across any terminal pair of a 1.8 V device during power-up, 10 us and 1 ms ramps: 1.98 V at ff_passives_high ramp_us=10 vdd=3.6 (missed on the schematic); time from VBAT first reaching 2.2 V until VREF enters and stays within 6 mV of its running value: 418.14 us at ff_passives_high ramp_us=1000 vdd=3.6 (missed on the schematic)
   * - ff_passives_high
     - mux
     - 3 met, 2 missed, 1 not measured: peak voltage across any terminal pair of a 1.8 V device when a state is entered from a pin at 0 V: 1.98 V at ff_passives_high tsel=1 (missed on the schematic); highest VREF after a state is entered from a pin at 0 V, so the node stays in its range while the loop recovers: 1605.2 mV at ff_passives_high tsel=3 (missed on the schematic); not measured: settled difference between the test pin and the selected node at -40 C with VDD18 at 1.62 V
