Design review
=============

The plan was reviewed before design work by reading it against the specification
and working concrete cases by hand. Each finding below changed the plan. The
last column names the bench or test that covers it; where that bench comes with
a later part (layout, model, controller), the row says so. No limit was eased.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The Miller zero of the amplifier sat at the loop crossover (gm2 close to
       gm1 times the core's gain), leaving 12 deg of phase margin at tt and none
       at slow_cold or with 35 pF on vbe.
     - high
     - Nulling resistor in series with the Miller capacitor, and a lower core gain.
     - ``loop`` bench, every corner and tsel (loop_phase_margin,
       loop_gain_margin); the planted fault shorted_nulling_resistor, which
       fails loop_phase_margin.
   * - 2
     - A 5 to 20 kHz crossover needed 63 to 250 pF of compensation, more area
       than the core, and 146 us of linear settling at 5 kHz.
     - medium
     - Core gain near 0.7, degenerated input pair, Cc of 10 to 15 pF of MIM.
     - ``loop`` and ``startup`` benches at slow_cold. The drawn core takes
       0.0157 mm2 (README).
   * - 3
     - A weak-inversion mirror gave 1.3 to 1.6% current mismatch, about 15 mV
       of untrimmed sigma and up to 100 ppm/C of slope after trim.
     - medium
     - Mirror at about 0.25 V of overdrive with over 600 um2 a device (two
       strings of two W=8 L=20 fingers).
     - ``vref`` and ``tc`` benches over 30 mismatch samples
       (vref_trimmed_mismatch, untrimmed_sigma, temperature_coefficient_mismatch).
   * - 4
     - The zero of the TC was placed without the poly resistors' TC, which
       ngspice drops, so the planned R2/R1 left 50 to 70 ppm/C after trim.
     - medium
     - R2/R1 set from the ``tc`` bench with the TC restored by rewriting each
       res_xhigh_po length.
     - ``tc`` bench, every corner, on the extracted core; the one-resistor test
       of the rewrite at -40 and 105 C in ``tests/test_measure.py``.
   * - 5
     - The ladder was centred on a VBE of 0.62 V, so trim_down missed at every
       corner with the kit's 0.637 V.
     - high
     - R0max, LSB and the reset code centred on the kit's VBE.
     - ``vref`` bench, every corner (trim_up, trim_down, trim_step_max).
   * - 6
     - Trim switches sized against their own segment needed 1.3 mm of width and
       leaked up to 3.8 nA at 105 C, 14 to 74 ppm/C hot only.
     - high
     - Switches sized against the whole R0 (about 40 um each), segments at the
       vptat end, leakage in the TC budget.
     - ``tc`` bench at fast_hot. The run with junction areas at zero is not
       made yet.
   * - 7
     - From zero node voltages vg starts at 0 V, so the mirror drives vref and
       vb towards VBAT during the ramp and the 1.8 V devices see up to 3.3 V.
     - high
     - vg held near VBAT while VBAT ramps, then released by the start-up; a
       native 5 V NMOS in series ahead of each mux switch. Built, the
       amplifier's tail also needed a hold capacitor to ground, and the mux
       switches lost their PMOS (design notes).
     - ``startup`` bench with 10 us and 1 ms ramps to 2.2 and 3.6 V and the
       peak across every 1.8 V device (startup_stress).
   * - 8
     - Routing vptat into a pin left at 0 V pulls vb down and the loop drives
       vref up by hundreds of mV before the amplifier recovers.
     - high
     - Series NMOS ahead of each gate, continuous start-up sensing, every mux
       state entered from a pin at 0 V. Built, VREF still reached 2.5 V at tt
       with tsel 3 (CI run of commit 848bae8), so the vptat path now charges
       the pin through an lvt PMOS whose gate is at ground, which limits the
       pin current to 0.03 to 0.5 uA over the corners and temperature (design
       notes).
     - ``mux`` bench, every corner and tsel (mux_vref_peak, mux_load,
       mux_stress, mux_recovery), CI run of commit ec4e1bb.
   * - 9
     - Read-back showed the shadow register, not the applied word, so a lost
       commit went unseen.
     - medium
     - Read-back through its own 8-bit register, loaded with the applied word
       on every edge with sen low; the shadow register holds on idle edges
       (second review, case 2).
     - ``controller`` bench, read-back of every applied word
       (controller_bench, controller_checks), CI run of commit ec4e1bb.
   * - 10
     - A plain binary search can stop a whole step away from 600 mV.
     - medium
     - The search ends by comparing both bracketing codes.
     - ``tests/test_measure.py`` (target 0.8 of a step above a code);
       vref_trimmed_mismatch.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Below pnp turn-on both branches are plain R1, so vb equals vbe and the
       amplifier's offset decides the direction. A start-up released at a low
       current can hand over to a loop that pushes the current back down.
     - high
     - The start-up compares a copy of the branch current, dropped across
       10 MOhm of res_xhigh_po, with a detector NMOS, so it lets go near 70%
       of the running current at tt; the threshold follows the detector's
       threshold voltage, higher at slow_cold and lower at fast_hot, where the
       dead zone is narrower. A 1 pF delay on the detector node stops a
       relaxation oscillation of seed and amplifier at slow_cold, 3.6 V.
     - ``startup`` bench at every corner with input offsets of 1.5 and 6.5 mV
       (offset plus mirror error), both signs, VREF checked absolutely
       (startup_offset), and at 3.6 V (startup_high); all met. The built
       amplifier's offset reaches 9.6 mV in the mismatch run, beyond this
       premise, and is the next change (design notes).
   * - 2
     - An idle clock edge before the commit reloads the shadow register from
       the applied word and the commit then applies the old word.
     - high
     - The shadow register holds on idle edges; read-back comes from its own
       register loaded with the applied word.
     - ``controller`` bench, with commits after zero, one and three idle
       edges on both sides (controller_bench), CI run of commit ec4e1bb.
   * - 3
     - No row checked that the selected node reaches the test pin, so a mux
       that never closes passes mux_load.
     - high
     - Row on the settled difference between atest and the selected node.
     - ``mux`` bench, tsel 1 to 3, every corner and at -40 C with VDD18 at
       1.62 V (mux_atest, mux_atest_cold_low).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The start-up error measured against the last point of the transient
       passes a core that never starts.
     - high
     - The final value is the running operating point at the same corner and
       code, checked to be running, and VREF at the end of every transient
       must lie within 540 to 660 mV.
     - ``startup`` bench (startup, startup_running).

Cases of the third review
-------------------------

The first cut (commit 154ad83) was reviewed by simulating it at the three
sign-off corners. Each case below was seen there. The figures of the fixes
are from the CI run of commit 848bae8.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Start-up takes two or three attempts: VREF rises to 0.5 V, falls back,
       sits near 0.33 V and settles after 150 us at tt and 240 us at
       slow_cold, because the amplifier's bias came from the core's own
       current and its tail sat on a 4 pF hold capacitor.
     - high
     - The amplifier has a bias floor of 30 MOhm from VBAT, and the seed is a
       limited, tapered current into the Miller node cz rather than a pull on
       vg, so a release neither starves the amplifier nor steps its first
       stage (design notes). VREF rises once in every condition, and settles
       within 150 us in all but the 1 ms ramp to 3.6 V, where the end of the
       ramp moves it by about 11 mV (startup_settle, out of reach after three
       recorded attempts, signoff/pending).
     - ``startup`` bench, rows startup_rises, startup_offset_rises,
       startup_settle and startup_offset_settle, every corner, both ramps,
       both VBAT ends and the four offsets.
   * - 2
     - VREF reaches 3.4 V at power-up on a 10 us ramp to 3.6 V, because the
       second stage held vg near 1.6 V while VBAT ramped.
     - high
     - A PMOS pull-up on vg whose gate lags VBAT through 10 MOhm and 1 pF
       holds vg at VBAT during fast ramps, the bias floor turns the output
       pull-up on, and while the lag lasts the first stage's x and d share one
       diode, so that the tail cannot follow them up. The highest peak is
       0.97 V, on the 10 us ramp to 3.6 V at slow_cold.
     - ``startup`` bench, rows startup_peak and startup_offset_peak.
   * - 3
     - The amplifier's input offset was about 4.9 mV sigma (untrimmed sigma
       25.8 mV), ten times the plan's 0.5 mV, because the degeneration
       referred the load's current mismatch through I/gm.
     - high
     - No degeneration, 4 x W20 L10 input devices and a load of two strings
       of three W8 L20 devices a side, Miller capacitor 15 pF. The input
       error sigma is in the README; untrimmed_sigma is met. The worst
       mismatch sample's TC is set by the core's own mismatch, not the
       amplifier (its input error 0.3 mV), and stays above the stretch goal
       (signoff/pending).
     - ``vref`` bench, 30 samples (untrimmed_sigma), ``tc`` bench, 30 samples
       (temperature_coefficient_mismatch); README for the offset sigma.
   * - 4
     - The mux paths were NMOS switches alone, not the specified 1.8 V
       transmission gates.
     - medium
     - Each path is a transmission gate again behind its native device. The
       PMOS well and off level come from vpw, one diode below VDD18, so that
       a path node below ground never puts more than 1.98 V across the PMOS.
     - ``mux`` bench (mux_atest, mux_atest_cold_low, mux_stress, mux_load).
   * - 5
     - startup, mux and loop ran away from 27 C with every res_xhigh_po at its
       27 C value, about 17% low when cold and 18% high when hot.
     - high
     - The decks run through ``bench/deck.py`` on the same poly-TC-restored
       copy of the cells that the vref and tc benches use.
     - Every deck bench; ``tests/test_deck.py`` (assembly of a deck).
   * - 6
     - Sample 28's op at -40 C and 3.6 V stayed at a false point after every
       retry, so temperature_coefficient_mismatch lacked one sample.
     - medium
     - The shared ladder ends with a transient from the nodesets into the
       running point. The false point no longer comes back with the present
       netlists, so the sample is kept as a test of its running point.
     - ``tests/test_sample28.py``; ``tests/test_deck.py`` (a bistable case
       whose op always lands on the wrong state); the tc bench's 30 samples.
   * - 7
     - At fast_hot, where VDD18 is 1.98 V, the decoder's pass-gate stages
       pushed nodes 33 mV past a rail (mux_stress 2.013 V) and a trim gate
       over a ladder node below ground read 1.982 V.
     - medium
     - A static CMOS decoder with a 2 us filter on tsel, slow internal edges
       and ordered NAND inputs: 1.98003 V, given out_of_reach with three
       recorded attempts. startup_stress was 1.982 V on the 1 ms ramp, out of
       reach after three recorded attempts on the trim gates; with the new
       amplifier and its ramp hold it reads 1.98003 V on the 10 us ramp to
       3.6 V, a ladder node 30 uV below ground under VDD18 at 1.98 V.
     - ``mux`` bench (mux_stress), ``startup`` bench (startup_stress), both
       with out_of_reach.
   * - 8
     - The op retry ladder was copied into six places of four decks with
       other options, and the decks' last gate checked only the VREF window.
     - medium
     - One ladder in ``bench/lauvref_measure.py``, expanded into the decks by
       ``bench/deck.py``, with the vb - vbe check in its last gate. A try that
       fails outright leaves values that fail the gate, and no retry raises
       gmin above 1e-12.
     - ``tests/test_deck.py`` (expansion, the false-op and no-op cases, the
       gmin bound), ``tests/test_measure.py`` (messages of a failed try).

Cases of the fourth review
--------------------------

Commit 4cf6e28 was reviewed by reading its netlists, benches, layout and logic,
rerunning CI on a clean clone, plotting the start-up, running a held-out
mismatch draw, mutating the controller and putting an open SKY130 reference
through the same noise and supply-rejection bench. The cases below are the
ones in the benches and the logic; those in the circuits (VREF's load, supply
rejection, supply current, the core's substrate) are not mended yet. The
figures of the fixes are from the CI run of commit e7589cd.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The vref bench searched the code on v(vref) with tsel 0, while the
       tester reads atest with tsel 1 through its 1 GOhm, 30 pF input, which
       pulls VREF down about 0.9 mV while it reads; searched as the tester
       does, the 30 samples ended 599.62 to 602.12 mV at tt.
     - high
     - The vref and tc benches run the tester's procedure: the search loads
       each visited code with tsel 1 and reads atest with the tester on the
       pin, aiming at 600 mV less the drop that the model computes at tt
       (0.89 mV, so 599.11 mV), and VREF is then read at the chosen code with
       tsel 0. The drop is printed by both (tester_drop_mv).
     - ``vref`` bench (vref_trimmed at every corner, vref_trimmed_mismatch over
       30 samples), ``tc`` bench (trimmed the same way); ``tests/test_measure.py``
       (a search that must read atest with tsel 1 and pick another code than a
       search on VREF).
   * - 2
     - The model's atest was the ideal core node, so a trim run on the model
       did not see what the tester sees.
     - medium
     - The model draws the tester's current from the selected node (VREF's
       source resistance is R2 beside the mirror's output resistance) and
       reads the node through the path's resistance and leakage, both from a
       block run of the mux alone at the corner. The trim record is the
       command bench ``trim`` with its own row.
     - ``model`` bench (tester_drop_mv and the atest comparison with the
       transistors), ``trim`` bench (trim_record, every corner).
   * - 3
     - startup_residual was read on the start-up's vg pin, while the seed goes
       into cz, so a seed that stays on passed.
     - high
     - The residual is the sum of the start-up's currents into vg and cz,
       each through its own ammeter. The planted partial seed, a stray string
       of seven minimum PMOS on vg that copies about 1.3% of a branch into cz
       (5 to 7 nA), fails the row with a figure at every corner. A seed above
       about 1.7% of a branch pulls vb - vbe past the corner gate of 2 mV
       (case 6), so its operating point fails before any row is read: the
       first planted slip, the detector's source on the clamp's foot (39 to
       80 nA), did so in the CI run of commit edf2a63.
     - ``startup`` bench (startup_residual); fault partial_seed.
   * - 4
     - The startup and loop decks wire the leaves themselves, so a change of
       ip/lauvref.spice could leave them behind.
     - medium
     - A test compares each deck's wiring, probes aside, with the top cell's.
     - ``tests/test_wiring.py``.
   * - 5
     - When every op try failed, the ladder's 1 ms transient printed its last
       point like an op.
     - medium
     - The ladder records the try that reached the point, every bench prints
       it, and a command bench rejects a point that only the transient
       reached.
     - ``tests/test_measure.py``, ``tests/test_deck.py``; every command bench's
       log (all points of the final run on try 0 or a retry).
   * - 6
     - The vb - vbe gate was 25 mV, sixty times the amplifier's input error
       sigma of 0.43 mV.
     - medium
     - 2 mV at a corner (the systematic error is at most 0.16 mV over the tc
       bench's temperatures and VBAT), 5 mV in a mismatch sample.
     - ``tests/test_measure.py`` (both gates, both signs); every bench.
   * - 7
     - The tc bench's smoothness check skipped the end points, which usually
       set the box TC.
     - medium
     - An end point is judged against the line through the next two points
       inwards; inner points against the line through their neighbours, so
       the 5 C last step is judged right.
     - ``tests/test_measure.py`` (a kink at either end, uneven spacing).
   * - 8
     - The supply deck took the current without a gate, so a core that fell
       into its zero-current state would pass supply_current.
     - medium
     - The current is taken only where VREF ends its transient within 1 mV of
       the running op. Tried once with VBAT switched off after the op: the
       deck quits with VREF 0.599 V away, where the ungated figure would have
       been 2e-11 uA.
     - ``supply`` bench (supply_current).
   * - 9
     - The controller bench drove sdi low on every idle and commit edge, never
       committed twice in a row and checked the outputs a period after the
       edge; four faulty controllers passed it with 0 failures of 1952
       checks.
     - high
     - Random sdi on every edge that does not shift, two to five commits in a
       row, and the outputs checked just before and 3 ns after each rising
       edge.
     - ``controller`` bench (controller_bench); ``tests/test_logic.py`` with
       the four faulty controllers and commit_with_sen.
   * - 10
     - controller_bench's description claims the tester's trim procedure,
       which the bench did not run.
     - low
     - The bench runs the procedure through serial frames on the model and
       checks the choice against a scan of all 64 codes; the trim record has
       its own row (case 2).
     - ``controller`` bench; ``trim`` bench (trim_record).
   * - 11
     - The SDC's 8 ns input delay and the benches, which changed inputs 10 ns
       before the rising edge, described two different testers.
     - medium
     - One tester: inputs change between a rising sclk edge and the next
       falling edge, and sdo is sampled at the next rising edge. The benches
       change them at the falling edge, and the SDC has 20 ns of input delay.
     - ``flow`` bench (setup_slack_*, hold_slack_*); ``controller``,
       ``reset`` and ``serial`` benches; datasheet, Serial interface.
   * - 12
     - ``make sim`` stopped at the first bench with a missed row, so half of
       the benches never ran and no table was printed.
     - medium
     - ``bench/sim_all.py`` runs every bench of the configuration, prints
       every table and ends with one line naming each bench that could not
       run and each missed row with its pending reason.
     - ``tests/test_sim_all.py``; ``make sim`` on a fresh clone (README).

Cases of the fifth review
-------------------------

The review of commit 4cf6e28 found four faults in the circuits themselves,
which the fourth review's cases left for later: VREF's load, the supply
rejection, the supply current and the core's substrate, with power-up while
VDD18 is absent beside them. They are mended below; the figures are from the
CI run of commit 172c97c.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every bench left vref open, while the datasheet allowed 1 GOhm and
       advised 100 pF at the consumer: with VREF's 1.4 to 1.8 MOhm source
       that is a 140 to 180 us time constant, which the start-up rows could
       not have held.
     - high
     - The datasheet states the load range: gates only, 50 fF to 10 pF with
       up to 100 pA of leakage. ``bench/vref_load.spice`` holds both ends, and
       each deck places its row's bad end: the start-up, step recovery,
       restart and VDD18 benches run at the heavy end (6 GOhm, 10 pF), the
       supply rejection, noise, mux entry and command benches at the light
       end (50 fF, and 1 TOhm standing for no leakage). mux_recovery is read from the mux entry's light-load
       transient, 2 ms after the entry, about 140 time constants of the heavy
       load; it was not run at the heavy end, which would double the entry
       bench's twelve runs.
     - startup, vbat_step, restart, vdd18_absent, psrr and mux_entry
       benches; ``tests/test_wiring.py``.
   * - 2
     - Supply rejection 12.4 dB at 10 kHz and -1.7 dB at 100 kHz at tt:
       above the crossover the Miller capacitor tied vg to the
       ground-referenced first stage, and XCD coupled VBAT into d.
     - high
     - The amplifier's output stage copies its load into a PMOS diode on
       vg, so vg stays one diode drop under VBAT at every frequency; the
       dominant pole is 30 pF from x to ground, and 1 pF from vref to vss in
       the core holds the rejection above 1 MHz. Over the corners with 50 fF on vref: 32.9 to 38.5 dB at 10 kHz, 25.0 to 27.4 dB at 100 kHz and 35.3 to 36.6 dB at 1 MHz; the loop keeps 65.8 deg and 16.6 dB or more.
     - psrr bench (psrr_10khz, psrr_100khz, psrr_1mhz, every corner, light
       load, swept to 20 MHz).
   * - 3
     - No bench stepped VBAT while the reference ran.
     - medium
     - Bench ``vbat_step``: 0.3 V in 1 us inward from each end of the VBAT
       range and back. VREF is back within 0.20 mV 100 us after every step, at both loads; the peak deviation is 14.0 mV at most, at the light load. On the earlier amplifier the same bench missed by 31.9 mV at slow_cold (signoff sim of the bench on the circuits of commit 8fa5eab), where the core collapsed and restarted on each step.
     - vbat_step bench (vbat_step_recovery at the heavy load,
       vbat_step_light with the peak printed at the light load).
   * - 4
     - The macro drew 2.86 uA at tt and 4.15 uA at fast_hot, 3.6 V and
       105 C, against about 2 uA; the amplifier's comments gave 0.2 and
       0.3 uA where its floor and copy set 0.36 and 0.54 uA.
     - medium
     - The amplifier's tail is one mirror string (0.2 uA) and its output
       diode one mirror device (0.4 uA), with no floor or bias copy; the
       start-up's pull-up RN is switched off once the core runs. 1.96 uA at tt, 3.3 V and 27 C, 1.43 uA at slow_cold (-40 C, 2.2 V) and 2.77 uA at fast_hot (105 C, 3.6 V).
     - supply bench (supply_current_typical, supply_current_corners).
   * - 5
     - RN conducted 0.11 to 0.18 uA whenever the core ran, and switching it
       off with the power-up lag would have left a core that falls into its
       zero-current state with VBAT steady without a restart.
     - medium
     - A PMOS switch under RN has its gate on s, which the sense copy lifts
       to within a few hundred mV of VBAT once the core runs (48 MOhm),
       and which falls to ground when the core stops. After vg is held at VBAT for 20 us, VREF is within 1.05 mV of its running value 300 us later at every corner.
     - restart bench (restart_error, every corner, heavy load).
   * - 6
     - The pnp's ring was the core's only substrate tie, 12 to 75 um from
       1,860 um2 of resistor body, and the 5 V well touched the cell's
       edge with no boundary.
     - medium
     - p-tap rings on vss round both resistor rows and the 5 V well, and a
       boundary (prBoundary) 2 um or more clear of every well. The rings are
       seen by no check: LVS joins them to vss through the substrate anyway,
       and DRC passes with or without them (tried).
     - lauvref_core DRC and LVS; ``layout/lauvref_core.py`` stops when a
       well comes closer than 2 um to the boundary.
   * - 7
     - Short units (R0's, R1b's and R2's tails) left 8.8% of R1a's length
       and 5.8% of R2's with an open edge, a systematic ratio error near the
       random one.
     - medium
     - Seven full-length (48 um) grounded dummies beside them, in the
       schematic and the layout; every unit now has poly on both sides.
       core_ratio cannot see this error (it compares drawn lengths) and
       stayed at -0.0007 to -0.0002%.
     - ``layout/lauvref_core.py`` stops when a short unit lacks a
       full-length neighbour; core_ratio.
   * - 8
     - Power-up with VDD18 absent had not been simulated.
     - medium
     - Bench ``vdd18_absent``: VDD18 at 0 V through 1 kOhm, inputs low, a
       10 us VBAT ramp, then VDD18 rising at 1 ms with the trim inputs
       going to the reset code. VREF settles at its code 0 value (514.4 to 549.4 mV) within 1.1 mV by 300 us, the worst 1.8 V device sees 1.97982 V (at fast_hot, once VDD18 arrives at 1.98 V), and VREF is within 0.14 mV of its running value 300 us after VDD18 arrives.
     - vdd18_absent bench (vdd18_absent_vref, vdd18_absent_stress,
       vdd18_arrival, every corner, heavy load).
   * - 9
     - Found in the CI run of commit a04da1e, with the new amplifier:
       entering tsel 2 from a pin at 0 V at slow_cold pulls vbe to 30 mV
       through the tester's 30 pF, and after the restart the loop settles
       slowly with both pnps nearly off; VREF is 392 mV low 2 ms later.
     - high
     - Not mended. The detector now takes s itself, so that n is never left
       floating between it and the pull-up's switch; that and two other
       start-up changes (design notes) left the figure at 323 to 390 mV.
     - mux_entry bench (mux_recovery), pending.

Cases found after the fifth review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-up with 50 fF on vref: VREF reached 1.18 V (slow_cold, 3.6 V),
       the seed charging x after the clamp let go.
     - low
     - Seed through the clamp's switch; weak detector.
     - startup_peak_light, every corner, both ramps and VBAT ends.
   * - 2
     - Documents placed the tsel 2 collapse at slow_cold alone; it also
       follows at 0 C and below, and at 27 C, 2.2 V, slow.
     - low
     - Datasheet, README and pending reason name those conditions.
     - mux_entry bench (mux_recovery, pending).
