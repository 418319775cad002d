# lauvref

lauvref is a 0.600 V trimmed bandgap reference hard macro on SKY130 for the
always-on domain of a battery-powered microcontroller. It runs from VBAT (2.2
to 3.6 V) over -40 to 105 C and draws 1.96 uA at 3.3 V and 27 C (the run under
Results). The core is a current-mode (Banba) reference: an error amplifier
holds the emitter of one pnp and the top of the PTAT resistor R0 above an
8-unit pnp at the same voltage, two resistors R1a and R1b carry VBE / R1 (R1b
is 3% lower, so that below pnp turn-on the amplifier helps the start-up), and
a PMOS mirror copies the sum into R2. The amplifier's output stage feeds a
PMOS diode on the mirror's gates, so they follow VBAT at every frequency.

    VREF = R2 (VBE / R1 + VT ln 8 / R0)

R0 carries a 6-bit switched-segment trim. A serial test controller on the
1.8 V logic rail (VDD18) loads the trim code and selects the node that the test
mux routes to the analog test pin.

Every analog block is a transistor netlist, and the core (pnp array,
resistors, mirror) is drawn by a klayout.db script, passes Magic DRC and
netgen LVS, and is simulated extracted in every bench that holds it. The other
cells are simulated as schematics with estimated wire loads. A real-number
SystemVerilog model of VREF (`ip/lauvref_model.sv`) takes its parameters from
block simulations at each corner and is compared with the transistors over all
64 codes. The serial test controller (`ip/lauvref_ctrl.sv`) has a
self-checking testbench around the model, an Icarus reset test and a routed
sky130_fd_sc_hd flow, and it drives the transistor macro through d_cosim in the
serial bench. The start-up rises once and settles within 150 us in every
condition; `signoff/pending` lists the open rows with their figures. The datasheet for the integrating team is `doc/datasheet.rst`.

## Block diagram

```
                 VBAT
                  |
      +-----------+-------------+-----------------+
      |           |             |                 |
  startup     mirror M1 M2 M3 (gates at vg)    amplifier
  (senses a   |       |       |                (inp = vb, inn = vbe,
   copy on vg,vbe     vb      vref -- R2 -- vss  out = diode on vg;
   seeds x    |       |       |   (1 pF to vss)  seeded at x, d)
   and d)     |       |       |
      |       |       |       |
      +- vg   Q1, R1a R0, R1b |
                      |       +------------------+
                    vptat--Q2 (8x)               |
                      |                          |
               trim switches (trim[5:0], VDD18)   |
                                                 |
     vref, vbe, vptat --> native 5 V NMOS --> 1.8 V transmission gate --> atest
                              (PMOS well and off level on vpw, one diode below VDD18;
                               vptat through an lvt PMOS current limiter)
                              tsel[1:0] static CMOS decoder on VDD18

     tester --> rst_n sclk sen sdi commit --> lauvref_ctrl --> trim[5:0] tsel[1:0], sdo
```

## Cells and ports

| cell | contents | ports |
| --- | --- | --- |
| lauvref | top level, `ip/lauvref.spice` | vbat vdd18 vss vref atest trim5..trim0 tsel1 tsel0 |
| lauvref_core | pnp array, R1a, R1b, R2, R0 with six segments, mirror, 1 pF on vref | vbat vss vg vbe vb vptat vref t6..t1 |
| lauvref_ota | pfet_01v8 input pair into a copy of its load, whose current a PMOS diode on vg returns to the mirror; tail from a mirror string; 30 pF from x to ground | vbat vss inp inn out x d |
| lauvref_startup | branch-current sense with a switched pull-up and a weak detector, seed current into a replica clamp that x follows while seeding, d joined to x while seeding | vbat vss vg x d |
| lauvref_trim | six nfet_01v8_lvt segment switches | t6..t0 trim5..trim0 vss |
| lauvref_mux | three protected transmission-gate paths and the tsel decoder | vdd18 vss tsel1 tsel0 vref vbe vptat atest |
| lauvref_ctrl | serial test controller, `ip/lauvref_ctrl.sv`: shadow, applied and read-back registers | rst_n sclk sen sdi commit sdo trim[5:0] tsel[1:0] |
| lauvref_model | real-number model of VREF and atest, `ip/lauvref_model.sv`, parameters read from a file | temp_c vbat trim[5:0] tsel[1:0] vref atest |

The test mux states are tsel 0 idle, 1 vref, 2 vbe and 3 vptat. A higher trim
code shorts more of R0 and raises VREF; the reset code is 38.

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit
f124dcc, 2026-12-27, with an empty HOME, which ended with SIGNOFF OPEN for
`signoff/lauvref.toml` (only the rows of `signoff/pending` failing,
faults 5 of 5 caught) and SIGNOFF PASS for `signoff/lauvref_core.toml`, in
7 min 8 s on 8 cores with 43 min 59 s of user time (report:
`build/signoff/lauvref/report.json`, figures:
`build/signoff/lauvref/spec/values.csv`). The commits after it change the
README, the datasheet, its curves and the script that draws them, the design
notes and review, and the pending reasons; no device, value or check.
Each cell gives the range of the
row's figures at that corner over the row's conditions (tsel, ramp, VBAT,
offset, load); the mismatch column has 30 fixed seeds at tt. The table and
the line below it were typed out by `doc/results_table.py` from that run. Its
netlist column is taken from the configuration, since signoff labels a figure
by configuration: every transistor bench simulates the extraction of the
drawn core and the schematics of the other four cells, the model's rows
compare the model with those, and the controller's rows come from its RTL and
its routed netlist. A status of fail is an item of `signoff/pending`:
startup_stress and mux_stress are out of reach, with their three attempts in
`signoff/attempts/`, and mux_recovery is missed at slow_cold, tsel 2; off the
sign-off corners the same tsel 2 collapse follows at 0 C and below and at
27 C and 2.2 V with slow transistors and high passives (`signoff/pending`).

| row | limit | unit | tt | slow_cold | fast_hot | mismatch, tt | netlist | status |
|---|---|---|---|---|---|---|---|---|
| supply_current | at most 4.5 | uA | 1.964 |  |  |  | extracted core, others schematic | pass |
| vref_trimmed | at least 597, at most 603 | mV | 599.3 | 599.8 | 600.8 |  | extracted core, others schematic | pass |
| vref_trimmed_mismatch | at least 597, at most 603 | mV |  |  |  | 599.1 to 601.1 (30) | extracted core, others schematic | pass |
| temperature_coefficient | at most 80 | ppm/C | 19.77 | 17.45 | 13.82 |  | extracted core, others schematic | pass |
| line_cold | at most 3 | mV | 0.017 | 0.021 | 0.01 |  | extracted core, others schematic | pass |
| line_hot | at most 3 | mV | 0.142 | 0.146 | 0.142 |  | extracted core, others schematic | pass |
| startup | at most 6 | mV | 0.0003 | 0.0033 | 0.4162 |  | extracted core, others schematic | pass |
| mux_load | at most 2 | mV | 0.004305 to 0.6918 | 0.003036 to 0.7849 | 0.00526 to 0.5952 |  | extracted core, others schematic | pass |
| vref_centre | at least 580, at most 620 | mV | 599.3 |  |  |  | extracted core, others schematic | pass |
| trim_up | at least 60 | mV | 66.97 | 66.82 | 67.06 |  | extracted core, others schematic | pass |
| trim_down | at least 60 | mV | 65.38 | 65.32 | 65.42 |  | extracted core, others schematic | pass |
| trim_step_max | at most 3.5 | mV | 3.204 | 3.19 | 3.217 |  | extracted core, others schematic | pass |
| trim_step_min | at least 1 | mV | 1.34 | 1.33 | 1.343 |  | extracted core, others schematic | pass |
| loop_phase_margin | at least 45 | deg | 68.8 to 74.79 | 65.81 to 70.43 | 70.3 to 75.38 |  | extracted core, others schematic | pass |
| loop_gain_margin | at least 10 | dB | 19.3 to 20.28 | 16.63 to 17.82 | 20.95 to 21.66 |  | extracted core, others schematic | pass |
| startup_residual | at most 1 | % | 0.0006111 | 0.0009063 | 0.03107 |  | extracted core, others schematic | pass |
| model_agreement | at most 1.5 | mV | 0.206 | 0.2002 | 0.2633 |  | model, parameters from extracted core, others schematic | pass |
| controller_bench | at most 0 |  | 0 |  |  |  | RTL with the model (Icarus) | pass |
| controller_checks | at least 68 |  | 1.385e+04 |  |  |  | RTL with the model (Icarus) | pass |
| controller_reset | at most 0 |  | 0 |  |  |  | RTL (Icarus) | pass |
| flow_violations | at most 0 |  | 0 |  |  |  | routed controller (OpenSTA) | pass |
| setup_slack_slow | at least 0 | ns | 16.3 |  |  |  | routed controller (OpenSTA) | pass |
| hold_slack_slow | at least 0 | ns | 0.8384 |  |  |  | routed controller (OpenSTA) | pass |
| setup_slack_fast | at least 0 | ns | 18.81 |  |  |  | routed controller (OpenSTA) | pass |
| hold_slack_fast | at least 0 | ns | 0.2237 |  |  |  | routed controller (OpenSTA) | pass |
| temperature_coefficient_mismatch | at most 100, stretch | ppm/C |  |  |  | 7 to 111.9 (30) | extracted core, others schematic | printed only |
| untrimmed_sigma | at most 13.33 (sigma), stretch | mV | 5.601 |  |  |  | extracted core, others schematic | printed only |
| supply_current_typical | at most 2.2 | uA | 1.964 |  |  |  | extracted core, others schematic | pass |
| supply_current_corners | at most 3.5 | uA |  | 1.425 | 2.766 |  | extracted core, others schematic | pass |
| psrr_10khz | at least 30 | dB | 36.79 | 33.86 | 39.4 |  | extracted core, others schematic | pass |
| psrr_100khz | at least 20 | dB | 25.93 | 24.88 | 27.24 |  | extracted core, others schematic | pass |
| psrr_1mhz | at least 20 | dB | 36.02 | 36.44 | 35.08 |  | extracted core, others schematic | pass |
| startup_stress | at most 1.98 | V | 1.8 to 1.8 | 1.62 to 1.62 | 1.98 to 1.98 |  | extracted core, others schematic | fail |
| startup_slow_ramp | at most 6 | mV | 0.0003 to 0.0006 | 0.0001 to 0.0003 | 0.2177 to 0.2283 |  | extracted core, others schematic | pass |
| startup_high | at most 6 | mV | 0.0005 | 0.0016 | 0.3518 |  | extracted core, others schematic | pass |
| startup_running | at least 540, at most 660 | mV | 599.1 to 599.1 | 599.7 to 599.7 | 596.8 to 597 |  | extracted core, others schematic | pass |
| startup_offset | at least 540, at most 660 | mV | 559.4 to 638.4 | 560.4 to 638.6 | 556.9 to 636.5 |  | extracted core, others schematic | pass |
| startup_rises | at most 1 |  | 1 | 1 | 1 |  | extracted core, others schematic | pass |
| startup_offset_rises | at most 1 |  | 1 | 1 | 1 |  | extracted core, others schematic | pass |
| startup_settle | at most 150 | us | 0 to 87.99 | 0 to 129.8 | 0 to 60.01 |  | extracted core, others schematic | pass |
| startup_offset_settle | at most 150 | us | 70.09 to 94.96 | 116.8 to 136.7 | 47.97 to 65.2 |  | extracted core, others schematic | pass |
| startup_peak | at most 1 | V | 0.6397 to 0.6704 | 0.7661 to 0.7984 | 0.5972 to 0.6141 |  | extracted core, others schematic | pass |
| startup_peak_light | at most 1 | V | 0.6397 to 0.8832 | 0.7661 to 0.9022 | 0.6121 to 0.8383 |  | extracted core, others schematic | pass |
| startup_offset_peak | at most 1 | V | 0.6622 to 0.6623 | 0.7928 to 0.7929 | 0.5572 to 0.6367 |  | extracted core, others schematic | pass |
| vbat_step_recovery | at most 6 | mV | 0.0049 to 0.0059 | 0.0262 to 0.0294 | 0.044 to 0.0518 |  | extracted core, others schematic | pass |
| vbat_step_light | at most 6 | mV | 0.0002 to 0.0003 | 0.0005 to 0.0011 | 0.0469 to 0.054 |  | extracted core, others schematic | pass |
| restart_error | at most 6 | mV | 0.0001 | 0.0005 | 0.3439 |  | extracted core, others schematic | pass |
| vdd18_absent_vref | at most 6 | mV | 0.0001 | 0.0023 | 0.3252 |  | extracted core, others schematic | pass |
| vdd18_absent_stress | at most 1.98 | V | 1.8 | 1.62 | 1.98 |  | extracted core, others schematic | pass |
| vdd18_arrival | at most 6 | mV | 0.0002 | 0.0002 | 0.0412 |  | extracted core, others schematic | pass |
| mux_stress | at most 1.98 | V | 1.8 to 1.806 | 1.62 to 1.626 | 1.98 to 1.98 |  | extracted core, others schematic | fail |
| mux_vref_peak | at most 1000 | mV | 599.3 to 692.4 | 599.9 to 663.3 | 597.2 to 687.8 |  | extracted core, others schematic | pass |
| mux_atest | at most 1 | mV | 0.04806 to 0.4005 | 0.05016 to 0.6801 | 0.03715 to 0.2705 |  | extracted core, others schematic | pass |
| mux_atest_cold_low | at most 1 | mV | 0.04548 to 0.3819 | 0.05016 to 0.6801 | 0.04148 to 0.2707 |  | extracted core, others schematic | pass |
| mux_recovery | at most 1 | mV | 0.0001064 to 0.0003235 | 7.472e-05 to 404.9 | 0.002724 to 0.01202 |  | extracted core, others schematic | fail |
| serial_load | at most 0.5 | mV | 0 | 0 | 0 |  | extracted core, others schematic | pass |
| model_vref_reset | at least 580, at most 620 | mV | 599.3 |  |  |  | model, parameters from extracted core, others schematic | pass |
| trim_record | at least 597, at most 603 | mV | 599.3 | 599.8 | 600.9 |  | model through the controller (Icarus), parameters from extracted core, others schematic | pass |

Amplifier input error (vb - vbe at the reset code, input_error_mv of the vref bench) over 30 mismatch samples at tt: sigma 0.438 mV, mean 0.007 mV.

What the run shows beside the table:

- Every locked row is met at the three corners on the extracted core, each at
  its own bad end of VREF's load (`bench/vref_load.spice`: 50 fF at the
  light end, 10 pF with 6 GOhm at the heavy end). The trim is run as the
  tester runs it, through the test pin with tsel 1 and the tester's 1 GOhm
  and 30 pF, aiming at 599.11 mV. Trimmed VREF is 599.3 to 600.8 mV at the
  corners and 599.1 to 601.1 mV over the 30 samples. Box TC 13.8 to 19.8
  ppm/C, line regulation under 0.15 mV, phase margin at least 65.8 deg, gain
  margin at least 16.6 dB, crossover 10.2 to 12.5 kHz.
- Supply current: 1.96 uA at tt, 3.3 V and 27 C, 1.43 uA at slow_cold
  (-40 C, 2.2 V) and 2.77 uA at fast_hot (105 C, 3.6 V). The amplifier's tail
  is one mirror string and its output diode one mirror device, and the
  start-up's pull-up is switched off once the core runs.
- Supply rejection with 50 fF on vref: 33.9 to 39.4 dB at 10 kHz, 24.9 to
  27.2 dB at 100 kHz, 35.1 to 36.4 dB at 1 MHz, and no less than 24.5 dB
  anywhere from 1 Hz to 20 MHz. A 0.3 V VBAT step in 1 us moves VREF by
  13.9 mV at most, and VREF is back within 0.054 mV 100 us later.
- Start-up: VREF rises once in every condition. With 10 pF on vref it peaks
  at 0.80 V at most and settles within 129.8 us of VBAT reaching 2.2 V
  (136.7 us with 6.5 mV of amplifier offset). With 50 fF on vref it peaks at
  0.90 V at most (slow_cold, 10 us ramp to 3.6 V; startup_peak_light). After
  vg is held at VBAT for 20 us with VBAT steady, the start-up restarts the
  core and VREF is within 0.35 mV 300 us later. With VDD18 absent, VREF
  settles at its code 0 value and reaches its running value within 0.042 mV
  300 us after VDD18 arrives. The start-up's currents into vg, x and d once
  the core runs are at most 0.031% of a branch. The stress rows read
  1.98003 V at fast_hot, where VDD18 is itself 1.98 V.
- Test mux: VREF peaks at 692 mV when a state is entered from a pin at 0 V,
  and the pin settles within 0.68 mV of the selected node. Entering tsel 2 at
  slow_cold leaves VREF 405 mV low 2 ms later (mux_recovery, pending): the
  tester's 30 pF pulls vbe to 30 mV and the loop settles slowly after the
  restart. Off the sign-off corners the same collapse follows at 0 C and
  below and at 27 C and 2.2 V with slow transistors and high passives
  (`signoff sim` runs of the mux entry bench, listed in `signoff/pending`). At tt and fast_hot every state is within 0.013 mV 2 ms
  after its entry.
- Mismatch: the amplifier's input error sigma is 0.438 mV and the
  untrimmed sigma 5.60 mV (stretch goal 13.33 mV, met). The box TC after trim
  is 7.0 to 111.9 ppm/C over the 30 samples, two of them over the 100 ppm/C
  stretch goal.
- Every operating point of the command benches (1669) and of the decks was
  reached by an op on its first try, none by a retry or the transient
  fallback.
- The model matches the transistors within 0.27 mV over the 64 codes. Run on
  the model through the controller, the tester's procedure picks code 38 at
  tt and slow_cold and 39 at fast_hot, as the transistors do, and leaves VREF
  at 599.3 to 600.9 mV (trim_record). The controller's bench checks 13853
  words with no failure, and the routed controller has no violation and at
  least 0.22 ns of hold and 16.3 ns of setup slack. Loaded through the
  controller in d_cosim, VREF lands on the same code set directly.
- The planted faults are caught: one R2 unit dropped (vref_centre, 535.9 mV,
  and the model's model_vref_reset, 535.9 mV), the compensation capacitor
  drawn at 1.5 pF in place of 30 pF (loop_phase_margin, 13.9 to 29.4 deg), a
  commit taken with sen high (controller_bench, 1928 failures), a partial
  seed of a few nA left in vg (startup_residual, 1.14 to 1.58%), and a
  resistor unit drawn into the wrong branch (LVS of the core). Four faulty
  controllers are tests of the controller's bench (`tests/test_logic.py`).

Noise is in the datasheet, from `signoff sim signoff/lauvref.toml noise` on
commit f124dcc, since no row uses that bench.

## Core layout

![lauvref_core](doc/lauvref_core_layout.png)

`layout/lauvref_core.py` draws lauvref_core in 113.35 x 141.54 um (0.0160 mm2
inside its boundary, against 0.02 mm2 in the plan) from the same unit table,
`ip/core_units.py`, that `ip/gen_core.py` types the schematic from. The 3x3
pnp array has Q1 in the centre inside a substrate-tap ring. R1a, R1b, R2 and
R0 are one row of 0.69 um units at one pitch in a mirrored common-centroid
order, the trim segments a second row, each with dummies at both ends and
full-length dummies beside the short units (R0's units and the R1b and R2
tails). Both rows and the 5 V well of the mirror sit in p-tap rings on vss,
and a prBoundary keeps every well 2 um or more inside the cell. M1, M2 and M3
are interleaved columns of series fingers between dummy columns. A 1 pF MIM
capacitor from vref to vss sits beside the main row under its own metal 3
plate. The ports are labelled on a metal 3 channel.
`signoff/lauvref_core.toml` holds the core alone: Magic and KLayout DRC, LVS,
a capacitance-only extraction, and the row core_ratio, R2/R1a of the drawn
core against the schematic at each corner.

## Use

The flow runs from the project root:

    make sim      # every bench at tt, one after another, each table, then a summary line
    make layout   # the core's GDS, build/layout/lauvref_core.gds, with KLayout's $PYTHON_EXE
    make check    # the tests, then signoff run on each configuration, then signoff/pending
    make crossings  # each block's shortest bench at the crossings of the ranges (doc/crossings.rst)
    make trim-record  # the trim bench at the three corners, its records gathered in build/trim_record.txt

`make sim` (`bench/sim_all.py`) runs every bench of `signoff/lauvref.toml` at
tt with `signoff sim`, goes on past a bench that fails, prints each bench's
table, and ends with one line that names each bench that could not run and
each row missed, with its reason from `signoff/pending`. It exits 1 when a
bench could not run or a missed row has no pending reason. On a fresh clone of
commit 3865e10 it ran all 14 benches in 21 min on 8 cores and ended with
"could not run: none" and one missed row, startup_settle, with its pending
reason. `python3
doc/datasheet_plots.py build/signoff/lauvref/spec` draws the datasheet's
curves from a finished `signoff run`; it needs matplotlib, which the checks do
not use.

`make check` is the test command, and `.ci/run` installs what it needs (pytest)
and calls it.

The project needs the sign-off command `signoff`, installed on the machine,
with ngspice 45 (with its d_cosim library for Icarus), Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python as `$PYTHON_EXE`
and the SKY130 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. Until every item of
`signoff/pending` is closed, the run ends with `SIGNOFF OPEN`.

## Layout of the tree

| path | what |
| --- | --- |
| `ip/` | the netlists (`gen_*.py` type out the regular ones: core, trim, mux, start-up), the controller's RTL and the model |
| `bench/` | ngspice decks, the command benches (VREF and its trim, temperature, model, the trim record on the model, noise) and their measurement library, the controller's testbenches (`logic.py` runs them in Icarus), and `sim_all.py`, which runs every bench for `make sim` |
| `flow/` | `run_flow.py` takes the controller through OpenROAD-flow-scripts on sky130_fd_sc_hd and times it with OpenSTA at the slow and fast corners |
| `layout/` | `lauvref_core.py` draws the core from `ip/core_units.py`; `render_core.py` draws its picture, `doc/lauvref_core_layout.png` |
| `signoff/` | the configurations (the macro, and the drawn core alone), the locked limits (copied from the specification's lock) and the pending list |
| `crossings/` | the configuration of the crossings, outside CI, and `crossings.py`, which runs them and types out their table |
| `tests/` | pytest tests of the measurement scripts, with inputs in `tests/cases/`; the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its curves (`datasheet_plots.py`), the design review table, the design notes, the crossings, the layout picture, and `results_table.py`, which types out the table of results from a run |
