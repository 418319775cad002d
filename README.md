# lauvref

lauvref is a 0.600 V trimmed bandgap reference hard macro on SKY130 for the
always-on domain of a battery-powered microcontroller. It runs from VBAT (2.2
to 3.6 V) over -40 to 105 C and draws 2.31 uA at 3.3 V and 27 C (the run under
Results). The core is a current-mode (Banba) reference: an error amplifier
holds the emitter of one pnp and the top of the PTAT resistor R0 above an
8-unit pnp at the same voltage, two resistors R1a and R1b carry VBE / R1 (R1b
is 3% lower, so that below pnp turn-on the amplifier helps the start-up), and
a PMOS mirror copies the sum into R2.

    VREF = R2 (VBE / R1 + VT ln 8 / R0)

R0 carries a 6-bit switched-segment trim. A serial test controller on the
1.8 V logic rail (VDD18) loads the trim code and selects the node that the test
mux routes to the analog test pin.

Every analog block is a transistor netlist, and the core (pnp array,
resistors, mirror) is drawn by a klayout.db script, passes Magic DRC and
netgen LVS, and is simulated extracted in every bench that holds it. The other
cells are simulated as schematics with estimated wire loads. The behavioural
model and the test controller are not built yet, and the start-up still rises
twice, peaks at 3.4 V on a fast ramp and settles late, while the amplifier's
offset is ten times its budget; `signoff/pending` lists these rows with their
figures.

## Block diagram

```
                 VBAT
                  |
      +-----------+-------------+-----------------+
      |           |             |                 |
  startup     mirror M1 M2 M3 (gates at vg)    amplifier
  (senses     |       |       |                (inp = vb, inn = vbe,
   vg copy)   vbe     vb      vref -- R2 -- vss  out = vg)
      |       |       |       |
      +- vg   Q1, R1a R0, R1b |
                      |       +------------------+
                    vptat--Q2 (8x)               |
                      |                          |
               trim switches (trim[5:0], VDD18)   |
                                                 |
     vref, vbe, vptat --> native 5 V NMOS --> 1.8 V transmission gate --> atest
                              (PMOS well and off level on vpw, one diode below VDD18)
                              tsel[1:0] static CMOS decoder on VDD18
```

## Cells and ports

| cell | contents | ports |
| --- | --- | --- |
| lauvref | top level, `ip/lauvref.spice` | vbat vdd18 vss vref atest trim5..trim0 tsel1 tsel0 |
| lauvref_core | pnp array, R1a, R1b, R2, R0 with six segments, mirror | vbat vss vg vbe vb vptat vref t6..t1 |
| lauvref_ota | two-stage Miller amplifier, pfet_01v8 input pair | vbat vss inp inn out |
| lauvref_startup | branch-current sense and seed pull-down on vg | vbat vss vg |
| lauvref_trim | six nfet_01v8_lvt segment switches | t6..t0 trim5..trim0 vss |
| lauvref_mux | three protected transmission-gate paths and the tsel decoder | vdd18 vss tsel1 tsel0 vref vbe vptat atest |

The test mux states are tsel 0 idle, 1 vref, 2 vbe and 3 vptat. A higher trim
code shorts more of R0 and raises VREF; the reset code is 38.

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit
fab515d, 2026-12-25, that is `signoff run signoff/lauvref.toml` on the
schematic transistors of all five cells, with junction areas and estimated
wire loads (report: `build/signoff/lauvref/report.json`, figures:
`build/signoff/lauvref/spec/values.csv`). Each cell gives the range of the
row's figures at that corner over the row's conditions (tsel, ramp, VBAT,
offset); the mismatch column has 30 fixed seeds at tt. The table was typed
out by `doc/results_table.py` from that run. A status of fail is an item of
`signoff/pending`.

| row | limit | unit | tt | slow_cold | fast_hot | mismatch, tt | status |
|---|---|---|---|---|---|---|---|
| supply_current | at most 4.5 | uA | 2.307 |  |  |  | pass |
| vref_trimmed | at least 597, at most 603 | mV | 599.3 | 599.8 | 600.8 |  | pass |
| vref_trimmed_mismatch | at least 597, at most 603 | mV |  |  |  | 598.8 to 601.6 (30) | pass |
| temperature_coefficient | at most 80 | ppm/C | 15.3 | 14.04 | 7.752 |  | pass |
| line_cold | at most 3 | mV | 0.012 | 0.02 | 0.005 |  | pass |
| line_hot | at most 3 | mV | 0.127 | 0.126 | 0.13 |  | pass |
| startup | at most 6 | mV | 0.0004 | 0.0962 | 0.004 |  | pass |
| mux_load | at most 2 | mV | 0.00368 to 0.8502 | 0.002389 to 0.9782 | 0.005407 to 0.7221 |  | pass |
| vref_centre | at least 580, at most 620 | mV | 599.3 |  |  |  | pass |
| trim_up | at least 60 | mV | 66.97 | 66.82 | 67.06 |  | pass |
| trim_down | at least 60 | mV | 65.38 | 65.32 | 65.42 |  | pass |
| trim_step_max | at most 3.5 | mV | 3.204 | 3.19 | 3.217 |  | pass |
| trim_step_min | at least 1 | mV | 1.34 | 1.33 | 1.343 |  | pass |
| loop_phase_margin | at least 45 | deg | 75.68 to 89.22 | 76.66 to 87.57 | 76.1 to 88.76 |  | pass |
| loop_gain_margin | at least 10 | dB | 18.94 to 23.84 | 20.93 to 25.03 | 18.15 to 22.87 |  | pass |
| startup_residual | at most 1 | % | 0.000482 | 0.0002234 | 0.0006178 |  | pass |
| model_agreement | at most 1.5 | mV |  |  |  |  | fail |
| controller_bench | at most 0 |  |  |  |  |  | fail |
| controller_checks | at least 68 |  |  |  |  |  | fail |
| controller_reset | at most 0 |  |  |  |  |  | fail |
| flow_violations | at most 0 |  |  |  |  |  | fail |
| setup_slack_slow | at least 0 | ns |  |  |  |  | fail |
| hold_slack_slow | at least 0 | ns |  |  |  |  | fail |
| setup_slack_fast | at least 0 | ns |  |  |  |  | fail |
| hold_slack_fast | at least 0 | ns |  |  |  |  | fail |
| temperature_coefficient_mismatch | at most 100, stretch | ppm/C |  |  |  |  | printed only |
| untrimmed_sigma | at most 13.33 (sigma), stretch | mV | 25.77 |  |  |  | printed only |
| startup_stress | at most 1.98 | V | 1.801 to 1.805 | 1.624 to 1.698 | 1.98 to 1.982 |  | fail |
| startup_slow_ramp | at most 6 | mV | 0.0002 to 0.0003 | 0.0002 to 0.0003 | 0.0038 to 0.0043 |  | pass |
| startup_high | at most 6 | mV | 0.0003 | 0.0003 | 0.0045 |  | pass |
| startup_running | at least 540, at most 660 | mV | 599.2 to 599.2 | 601 to 601 | 594.9 to 595.1 |  | pass |
| startup_offset | at least 540, at most 660 | mV | 559.4 to 638.5 | 561.7 to 639.8 | 554.9 to 634.5 |  | pass |
| mux_stress | at most 1.98 | V | 1.8 to 1.82 | 1.62 to 1.842 | 1.98 to 2.013 |  | fail |
| mux_atest | at most 1 | mV | 0.04622 to 0.05426 | 0.05049 to 0.1371 | 0.03054 to 0.05092 |  | pass |
| mux_atest_cold_low | at most 1 | mV | 0.04578 to 0.1087 | 0.05049 to 0.1371 | 0.04175 to 0.09002 |  | pass |
| mux_recovery | at most 1 | mV | 4.028e-05 to 0.001199 | 0.0002087 to 0.0004602 | 0.0003692 to 0.003888 |  | pass |

What the run shows beside the table:

- At tt every transistor row is met. The misses are the power-up stress rows
  at fast_hot, where VDD18 is itself 1.98 V, the limit (1.982 V on a 1 ms
  ramp, 2.013 V when the mux decoder switches), and the rows of parts not
  built yet (model, controller, flow).
- Mismatch: the untrimmed sigma is 25.8 mV (stretch goal 13.33 mV), and after
  trim the box TC of the 29 samples whose sweeps ran lies between 10.9 and
  408 ppm/C (stretch goal 100 ppm/C; the figure is taken from each sample's
  `command.log` of the same run). The spread follows the amplifier's input
  offset (up to 9.6 mV); see `doc/design_notes.rst`. Every sample trims to
  598.8 to 601.6 mV.
- The start-up residual is a few ppm of a branch current, and VREF is within
  0.1 mV of its running value 300 us after a 10 us ramp at every corner.
- The whole CI run took 13 min 41 s on 8 cores.

## Core layout

![lauvref_core](doc/lauvref_core_layout.png)

`layout/lauvref_core.py` draws lauvref_core in 111.35 x 141.41 um (0.0157 mm2,
against 0.02 mm2 in the plan) from the same unit table, `ip/core_units.py`,
that `ip/gen_core.py` types the schematic from. The 3x3 pnp array has Q1 in
the centre inside a substrate-tap ring. R1a, R1b, R2 and R0 are one row of
0.69 um units at one pitch in a mirrored common-centroid order, the trim
segments a second row, each with dummies at both ends. M1, M2 and M3 are
interleaved columns of series fingers between dummy columns. The ports are
labelled on a metal 3 channel. `signoff/lauvref_core.toml` holds the core
alone: Magic and KLayout DRC, LVS, a capacitance-only extraction, and the row
core_ratio, R2/R1a of the drawn core against the schematic at each corner.

## Use

Two commands set the flow up and run it from the project root:

    make sim      # the typical benches one after another, then their tables (about 5 min)
    make layout   # the core's GDS, build/layout/lauvref_core.gds, with KLayout's $PYTHON_EXE
    make check    # the tests, then signoff run on each configuration, then signoff/pending
    make crossings  # each block's shortest bench at the crossings of the ranges (doc/crossings.rst)

`make check` is the test command, and `.ci/run` installs what it needs (pytest)
and calls it.

The project needs the sign-off command `signoff`, installed on the machine,
with ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. Until every item of
`signoff/pending` is closed, the run ends with `SIGNOFF OPEN`.

## Layout of the tree

| path | what |
| --- | --- |
| `ip/` | the netlists; `gen_*.py` type out the regular ones (core, trim, mux, start-up) |
| `bench/` | ngspice decks, the trim and temperature command benches and their measurement library |
| `layout/` | `lauvref_core.py` draws the core from `ip/core_units.py`; `render_core.py` draws its picture, `doc/lauvref_core_layout.png` |
| `signoff/` | the configurations (the macro, and the drawn core alone), the locked limits (copied from the specification's lock) and the pending list |
| `crossings/` | the configuration of the crossings, outside CI, and `crossings.py`, which runs them and types out their table |
| `tests/` | pytest tests of the measurement scripts, with inputs in `tests/cases/`; the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design notes, the crossings, the layout picture, and `results_table.py`, which types out the table of results from a run |
