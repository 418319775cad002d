lauvref: 0.600 V trimmed bandgap reference
===========================================

lauvref is a 0.600 V reference for the always-on domain of a battery-powered
microcontroller on SKY130. It runs from the battery rail VBAT (2.2 to 3.6 V)
over -40 to 105 C and draws about 2 uA. A 6-bit trim code and a test mux
select come from a small serial test controller on the 1.8 V logic rail
(VDD18), so that the production tester can trim each part and look at VREF,
VBE and the PTAT node on one analog test pin.

The core is a current-mode (Banba) reference. An error amplifier holds the
emitter of one pnp (Q1, node vbe) and the top of the PTAT resistor R0 above an
8-unit pnp (Q2, node vptat) at the same voltage. R1a and R1b carry VBE / R1
from those nodes to ground, R0 carries VT ln 8 / R0, and a PMOS mirror copies
the sum of the two currents into R2:

.. code-block:: text

   VREF = R2 (VBE / R1 + VT ln 8 / R0)

R2 / R1 sets the zero of the temperature coefficient, and the trim shorts
segments of R0 to set 600 mV. The amplifier's output stage copies its load and
feeds a PMOS diode on vg, so vg stays one diode drop under VBAT at every
frequency and the mirror passes little battery ripple into VREF. A start-up
circuit senses a copy of the branch current and, until the copy nears half
its running value, holds the amplifier's first stage on a replica of its
output stage, a little over its running level.

Block diagram
-------------

.. code-block:: text

                VBAT
                 |
     +-----------+------------+---------------------+
     |           |            |                     |
   start-up   mirror M1 M2 M3 (gates at vg)      amplifier
   (senses vg, |      |      |                   (inp vb, inn vbe, diode on vg)
    seeds x)   vbe    vb     vref --- R2 // 1 pF --- vss
     |         |      |
     +-- vg    Q1,R1a R0 (trim[5:0]), R1b
                      |
                    vptat --- Q2 (8x)

   vref, vbe, vptat --> native 5 V NMOS --> 1.8 V transmission gate --> atest
                        (vptat path through a current limiter)
   tsel[1:0] --> static CMOS decoder on VDD18

   tester --> sclk, sen, sdi, commit, rst_n --> lauvref_ctrl --> trim[5:0], tsel[1:0]
                                                            --> sdo

Pins
----

The analog macro, lauvref:

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 58

   * - Pin
     - Type
     - Domain
     - Function
   * - vbat
     - supply
     - VBAT
     - Battery rail, 2.2 to 3.6 V.
   * - vdd18
     - supply
     - VDD18
     - 1.8 V logic rail. It holds the trim code and powers the test mux.
   * - vss
     - ground
     -
     - Ground and substrate.
   * - vref
     - analog out
     - VBAT
     - Reference output, 0.600 V after trim. The output is the top of R2, so
       its source resistance is about 1.4 MOhm: load it only with CMOS gates,
       within the load range under Operating conditions.
   * - atest
     - analog out
     - VDD18
     - Test pin. Floating with tsel 0, else VREF, VBE or vptat.
   * - trim5..trim0
     - digital in
     - VDD18
     - Trim code, from lauvref_ctrl. A higher code raises VREF.
   * - tsel1, tsel0
     - digital in
     - VDD18
     - Test mux select: 0 idle, 1 vref, 2 vbe, 3 vptat.

The test controller, lauvref_ctrl (sky130_fd_sc_hd, on VDD18):

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Function
   * - rst_n
     - in
     - Asynchronous reset, active low. Loads the reset word 0x26 (tsel 0,
       code 38) into all three registers.
   * - sclk
     - in
     - Tester clock, 25 MHz at most. Every action happens on its rising edge.
   * - sen
     - in
     - Shift enable. High: sdi shifts into the shadow register.
   * - sdi
     - in
     - Serial data, tsel[1] first.
   * - commit
     - in
     - With sen low, a rising sclk edge applies the shadow register to trim
       and tsel. Ignored while sen is high.
   * - sdo
     - out
     - Read-back of the applied word, MSB first.
   * - trim[5:0], tsel[1:0]
     - out
     - To the macro's pins of the same names. They change only on a commit
       edge or at reset.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VBAT
     - 2.2
     - 3.3
     - 3.6
     - V
   * - VDD18
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Capacitance on vref, outside the macro
     - 0.05
     -
     - 10
     - pF
   * - Leakage drawn from vref
     -
     -
     - 100
     - pA
   * - Tester load on atest
     -
     - 1 GOhm with 30 pF
     -
     -
   * - sclk frequency
     -
     -
     - 25
     - MHz

The load range on vref is what the reference is specified with: every row
that a light load makes worse (supply rejection, noise, VREF's peak at
power-up, on a mux state change or on a VBAT step) is taken with 50 fF and no
leakage, and every row that a heavy load makes worse (start-up time,
settling, recovery after a VBAT step or a restart) with 10 pF and 6 GOhm. Each pF on vref adds 1.4 to 1.8 us
to the start-up, and 100 pA of leakage lowers VREF by about 0.14 mV. The core
holds 1 pF of its own on vref. A filter at the consumer must sit behind its
own resistor, so that vref itself sees no more than 10 pF.

VREF is specified while both rails are up, because VDD18 holds the trim code.
With VDD18 absent (held at 0 V), the trim and tsel inputs read low: the
reference starts on its own, VREF settles at its code 0 value (514.2 mV at fast_hot, 533.8 mV at tt, 549.3 mV at slow_cold) within
300 us of a 10 us VBAT ramp, no 1.8 V device sees more than 1.98 V over the run, VDD18's arrival
included (1.97982 V at fast_hot, where VDD18 arrives at 1.98 V), and
the VDD18 pin sources under 2.1 pA. When VDD18 then arrives and the trim
inputs go to the reset code, VREF reaches its running value within 300 us
(0.0002 to 0.042 mV away by then).

Serial interface
----------------

The tester loads an 8-bit word into the shadow register while sen is high,
one bit on each rising sclk edge, tsel[1] first and trim[0] last. A rising
edge with commit high and sen low then copies the shadow register to the
outputs. Edges with both sen and commit low (idle edges) change nothing that
the macro sees, so the tester may stop or run the clock between frames, and
may put any number of idle edges between a frame and its commit.

.. list-table:: Frame, in shift order
   :header-rows: 1
   :widths: 12 12 12 12 12 12 12 12

   * - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - tsel[1]
     - tsel[0]
     - trim[5]
     - trim[4]
     - trim[3]
     - trim[2]
     - trim[1]
     - trim[0]

The read-back register is loaded on every edge with sen low with the word
that the outputs hold after that edge, and shifts out on sdo, MSB first,
during the next frame. The tester samples sdo before each rising edge while
sen is high, so a frame also reads back the word applied before it, even when
it follows its commit with no idle edge. The registers are:

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Register
     - Bits
     - Reset
     - Loaded
   * - shadow
     - 8
     - 0x26
     - Shifts in sdi on each edge with sen high.
   * - applied
     - 8
     - 0x26
     - From shadow on an edge with commit high and sen low. Drives tsel and
       trim.
   * - read-back
     - 8
     - 0x26
     - Shifts towards sdo on each edge with sen high, else loads the applied
       word (the shadow register on a commit edge).

Timing: the tester clocks sclk at up to 25 MHz. It changes sen, sdi and
commit, and releases rst_n, no earlier than a rising sclk edge and no later
than the following falling edge, and samples sdo at the next rising edge. The
benches change them at the falling edge, 20 ns before the rising edge that
takes them. The flow constrains the inputs with 20 ns of input delay (half
the 40 ns clock) and sdo with the same budget, and the routed controller
drives sdo 0.6 to 2.0 ns after the rising edge (fast and slow corners) and
meets setup and hold at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate
(figures below). A word takes 9 edges, 360 ns at 25 MHz. A state entered with
tsel puts the tester's 30 pF on the node it selects: in the serial bench,
where code 45 and tsel 1 are committed together, VREF dips as the pin charges
through R2 and settles in about 0.3 ms at tt and slow_cold.

Trim procedure
--------------

Each part is trimmed once at 27 C and 3.3 V, with the tester reading the test
pin (tsel 1) through its 1 GOhm, 30 pF input. VREF rises monotonically with
the code, in steps of 1.3 to 3.2 mV, so a binary search converges. The tester
measures codes 0 and 63, then halves the bracket around its aim until two
adjacent codes remain, and keeps the one nearer to the aim (the lower on a
tie); the last comparison of both bracketing codes keeps the error within half
a step, where a plain binary search could stop a whole step away. Each visited
code is one frame and one commit, and the tester waits for atest to settle
(about 0.3 ms after the first entry into tsel 1, less after a code step)
before it reads. A read of vbe (tsel 2) settles within 2 ms at 27 C and
3.3 V, but can take several milliseconds at lower temperature or VBAT
(Open items).

The tester's input draws about 0.6 nA while it reads. That current leaves
VREF through its source resistance, R2 beside the mirror's output resistance,
and crosses the mux's vref path (about 80 kOhm), so the pin reads 0.89 mV
below the VREF that the part gives in use at tt (0.75 mV at fast_hot,
1.03 mV at slow_cold). The tester therefore aims the pin at 599.11 mV, 600 mV
less the drop that the model computes at tt from its block parameters; the
transistor benches give the same drop within 2 uV. Once the chosen code is
applied with tsel 0 the mux isolates VREF from the pin. The chosen code is
stored in the SoC's trim memory and loaded through the same interface at every
power-up; until then the macro runs at the reset code 38.

Electrical characteristics
--------------------------

Every figure below comes from one run, ``.ci/run`` on a clean clone of commit
f124dcc (2026-12-27), except the noise, which comes from ``signoff sim
signoff/lauvref.toml noise`` on the same commit (the noise bench has no row,
so ``signoff run`` leaves it out). Min and max are taken over the
sign-off corners tt (27 C, 3.3 V), slow_cold (ss, -40 C, 2.2 V, high
passives) and fast_hot (ff, 105 C, 3.6 V, low passives) and, where a sample
count is given, over 30 fixed-seed mismatch samples at tt; typical is tt.
Source says what was simulated: the drawn core's capacitance extraction with
the other cells as schematics and estimated wire loads (extracted), the
real-number model (model), or the controller's RTL and routed netlist.

.. list-table::
   :header-rows: 1
   :widths: 28 26 9 9 9 8 11

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - VBAT current
     - 3.3 V, 27 C
     -
     - 1.96
     -
     - uA
     - extracted
   * - VBAT current
     - slow_cold at -40 C, 2.2 V; fast_hot at 105 C, 3.6 V
     - 1.43
     -
     - 2.77
     - uA
     - extracted
   * - VREF after trim
     - 27 C, 3.3 V, corners and 30 samples, trimmed on atest as the tester does
     - 599.1
     - 599.3
     - 601.1
     - mV
     - extracted
   * - VREF at the reset code (38)
     - 27 C, 3.3 V, 30 samples
     - 589.4
     - 599.3
     - 611.0
     - mV
     - extracted
   * - Untrimmed spread
     - sigma of the above
     -
     - 5.6
     -
     - mV
     - extracted
   * - Trim range above the reset code
     - code 63 minus code 38
     - 66.8
     - 67.0
     - 67.1
     - mV
     - extracted
   * - Trim range below the reset code
     - code 38 minus code 0
     - 65.3
     - 65.4
     - 65.4
     - mV
     - extracted
   * - Trim step
     - adjacent codes
     - 1.33
     -
     - 3.22
     - mV
     - extracted
   * - Temperature coefficient
     - box method, -40 to 105 C, 3.3 V, trimmed
     - 13.8
     - 19.8
     - 19.8
     - ppm/C
     - extracted
   * - Temperature coefficient, 30 samples
     - as above, each sample trimmed
     - 7.0
     -
     - 111.9
     - ppm/C
     - extracted
   * - Line regulation
     - VBAT 2.2 to 3.6 V, at -40 C and 105 C
     - 0.01
     - 0.14
     - 0.15
     - mV
     - extracted
   * - Start-up time
     - from VBAT at 2.2 V to within 6 mV, 10 us and 1 ms ramps to 2.2 and 3.6 V, 10 pF on vref
     - 0
     - 88
     - 129.8
     - us
     - extracted
   * - Start-up time with amplifier offset
     - 10 us ramp to 2.2 V, -6.5 to 6.5 mV at the input
     - 48
     -
     - 136.7
     - us
     - extracted
   * - VREF peak during power-up
     - every ramp, VBAT end and offset, 10 pF on vref
     - 0.56
     - 0.67
     - 0.80
     - V
     - extracted
   * - VREF peak during power-up
     - 10 us and 1 ms ramps to 2.2 and 3.6 V, 50 fF on vref
     - 0.61
     - 0.88
     - 0.90
     - V
     - extracted
   * - Start-up current left running
     - share of one branch current
     -
     - 0.0006
     - 0.031
     - %
     - extracted
   * - Loop phase margin
     - tester on atest, each tsel
     - 65.8
     - 68.8
     -
     - deg
     - extracted
   * - Loop gain margin
     - tester on atest, each tsel
     - 16.6
     - 19.3
     -
     - dB
     - extracted
   * - Loop crossover
     - each tsel
     - 10.2
     - 10.7
     - 12.5
     - kHz
     - extracted
   * - Output noise
     - 0.1 to 10 Hz, reset code
     - 95
     - 109
     - 124
     - uV rms
     - extracted, linear resistors
   * - Output noise density
     - 1 kHz, reset code
     - 1.76
     - 1.94
     - 2.12
     - uV/sqrt(Hz)
     - extracted, linear resistors
   * - Supply rejection
     - 100 Hz, 50 fF on vref
     - 72.5
     - 77.3
     - 77.3
     - dB
     - extracted
   * - Supply rejection
     - 10 kHz, 50 fF on vref
     - 33.9
     - 36.8
     - 39.4
     - dB
     - extracted
   * - Supply rejection
     - 100 kHz, 50 fF on vref
     - 24.9
     - 25.9
     - 27.2
     - dB
     - extracted
   * - Supply rejection
     - 1 MHz, 50 fF on vref
     - 35.1
     - 36.0
     - 36.4
     - dB
     - extracted
   * - VREF peak deviation on a VBAT step
     - 0.3 V in 1 us inward from 2.2 and 3.6 V and back, 50 fF on vref
     -
     - 12.7
     - 13.9
     - mV
     - extracted
   * - VREF 100 us after a VBAT step
     - as above, 50 fF and 10 pF on vref
     -
     -
     - 0.054
     - mV
     - extracted
   * - VREF 300 us after a restart
     - vg held at VBAT for 20 us with VBAT steady, 10 pF on vref
     -
     - 0.0001
     - 0.34
     - mV
     - extracted
   * - VREF with VDD18 absent
     - code 0 with the inputs low, 300 us after a 10 us VBAT ramp
     - 514.2
     - 533.8
     - 549.3
     - mV
     - extracted
   * - Worst 1.8 V device, VDD18 absent then arriving
     - VDD18 at 0 V, then rising at 1 ms
     -
     -
     - 1.980
     - V
     - extracted
   * - VREF shift with the tester on atest
     - 1 GOhm, 30 pF, each tsel, 105 C
     - 0.003
     -
     - 0.78
     - mV
     - extracted
   * - atest against the selected node
     - 1 GOhm, 30 pF, tsel 1 to 3, at the corner, at 105 C and at -40 C with VDD18 at 1.62 V
     - 0.04
     -
     - 0.68
     - mV
     - extracted
   * - VREF peak on entering a state
     - pin at 0 V, each tsel, 50 fF on vref
     - 597
     -
     - 692
     - mV
     - extracted
   * - VREF after a serial load
     - code 45 and tsel 1 through the controller, against the code set directly
     - 0
     - 0
     - 0
     - mV
     - extracted, RTL in d_cosim
   * - Model against transistors
     - 64 codes, 27 C, 3.3 V
     - 0.20
     - 0.21
     - 0.26
     - mV
     - model
   * - Controller setup and hold slack
     - 25 MHz, 5% derate, ss_n40C_1v60 and ff_n40C_1v95
     - 0.22
     -
     -
     - ns
     - routed controller

The line regulation is taken on the trimmed part over VBAT at both
temperature ends. The start-up time is counted from the moment VBAT first
reaches 2.2 V, so on a 1 ms ramp VREF is already within 6 mV when the count
starts (0 us). The 1.980 V of the VDD18 row is 1.97982 V at fast_hot, where
VDD18 is itself 1.98 V once it arrives.

Typical curves
--------------

VREF against temperature after trim at 27 C, at each corner (tc bench):

.. image:: datasheet_vref_temperature.png

VREF against the trim code at 27 C and 3.3 V (vref bench); the grey line is
the reset code:

.. image:: datasheet_vref_code.png

Supply rejection from VBAT to VREF at the reset code, tsel 0, VREF at its
light load (psrr bench):

.. image:: datasheet_psrr.png

Power-up on a 10 us ramp to 2.2 V from zero node voltages, VREF at its heavy
load (startup bench):

.. image:: datasheet_powerup.png

Power-up on a 10 us ramp to 3.6 V, VREF at its light load, where the seed's
release shows most on VREF (startup bench):

.. image:: datasheet_powerup_light.png

Loop gain and phase with the loop broken at the amplifier's output, mux idle
(loop bench):

.. image:: datasheet_loop_gain.png

The curves are drawn by ``doc/datasheet_plots.py`` from the run folders of
the run named above.

Noise and supply rejection
--------------------------

The output noise is dominated by the pnp flicker noise of the kit's model
acting on the base currents: Q1 gives about 86 uV of the 109 uV rms from 0.1
to 10 Hz at tt, the eight Q2 units about 23 uV each, and the amplifier and
the poly resistors less than any Q2 unit. The flicker figure is only as good as the
kit's pnp model. ngspice's .noise finds the kit's res_xhigh_po silent (a lone
resistor makes 2% of its 4kTR noise, because its body is a behavioural
source), so the noise bench replaces every poly resistor with a linear one of
the same value at the corner, checks that the operating point does not move,
and prints that ratio in every run. Noise is not simulated in transient.

The supply rejection is 72 to 77 dB at 100 Hz, 34 to 39 dB at 10 kHz, 25 to 27 dB at 100 kHz and 35 to 36 dB at 1 MHz over the corners, with 50 fF on vref (psrr bench). The amplifier's output stage feeds a PMOS
diode on vg, so the mirror's gates follow VBAT at every frequency, and below
the loop's crossover (10 to 12 kHz) the loop gain adds to that. Near 100 kHz,
where the loop has let go and the 1 pF on vref has not yet taken over, the
rejection is least (24.5 to 26.8 dB).

VBAT steps of 0.3 V in 1 us, inward from each end of the VBAT range and back,
move VREF by at most 13.9 mV at the light load, and VREF is back within
0.054 mV of its running value 100 us after each step at every corner and
load.

Trim record on the model
------------------------

The command bench ``trim`` runs the trim procedure above in Icarus on the
model, through the controller's RTL at 25 MHz, at each corner. It makes the
model's parameters from the same block runs as the model bench, the mux alone
with the tester on atest among them, aims the pin at 599.11 mV, and applies
the chosen code with tsel 0; its row trim_record holds the model's VREF in use
to 597 to 603 mV at every corner. ``make trim-record`` runs it at the three
corners and gathers the records in ``build/trim_record.txt``. The model picks
the same code as the transistor procedure of the vref bench at every corner
(the CI run of commit f124dcc, trim and vref benches):

.. list-table::
   :header-rows: 1
   :widths: 16 52 12 20

   * - Corner
     - Visited codes, in order
     - Chosen
     - Model VREF in use (transistors)
   * - tt
     - 0, 63, 31, 47, 39, 35, 37, 38
     - 38
     - 599.33 mV (599.27)
   * - slow_cold
     - 0, 63, 31, 47, 39, 35, 37, 38
     - 38
     - 599.79 mV (599.82)
   * - fast_hot
     - 0, 63, 31, 47, 39, 35, 37, 38
     - 39
     - 600.95 mV (600.81)

The model (``ip/lauvref_model.sv``) solves the core's own equations at each
code: the amplifier holds vb at vbe, the mirror gives the three branches one
current, and R0 carries Q2's share. Its parameters (the unit pnp's saturation
current and ideality over temperature, R1a, R1b, R2 and R0 at every code with
the switches, the amplifier's input error, the mirror's output conductance
the line slope, and each mux path's resistance and leakage) come from block
simulations at the same corner, not from a fit to the sweep it is compared
with. With tsel 1 to 3 the model draws the tester's current from the selected
node and reads the node through the path, so its pin reads what the tester
reads. It agrees with the transistors within
0.27 mV over the 64 codes at 27 C and 3.3 V, and within 0.45 mV at the reset
code at -40 and 105 C.

Layout
------

The core (pnp array, resistors, mirror and the 1 pF on vref) is drawn in
113.35 x 141.54 um (0.0160 mm2) inside its boundary, with p-tap rings on vss
round the resistor rows and the 5 V well and full-length dummies beside the
short resistor units. It passes Magic and KLayout DRC and netgen LVS, and is
simulated from its capacitance extraction in every bench. The amplifier,
start-up, trim switches and mux are not drawn yet.

.. image:: lauvref_core_layout.png

Open items
----------

- At fast_hot, where VDD18 is itself 1.98 V, the worst 1.8 V device sees
  1.98003 V during power-up and on a mux state change, 30 uV over the
  1.98 V stress limit.
- Two of 30 mismatch samples have a temperature coefficient over the goal of
  100 ppm/C after trim: sample 10 (111.9 ppm/C, amplifier input error
  -0.77 mV, untrimmed VREF 589.4 mV, trimmed to code 43) and sample 9
  (111.2 ppm/C, 0.52 mV, 611.0 mV, code 33).
- Entering tsel 2 from a pin at 0 V can leave VREF far low for several
  milliseconds at low temperature or low VBAT. This happens at slow_cold
  (405 mV low 2 ms later), and off the sign-off corners at 0 C with VBAT at
  2.2 V, at -20 C and -40 C with VBAT at 3.3 V (typical transistors), and at
  27 C with VBAT at 2.2 V with slow transistors and high passives (9 mV
  low). The tester's
  30 pF pulls vbe to 30 mV, and after the restart the loop settles slowly
  with both pnps nearly off. With tsel 2 held VREF is still rising slowly
  2 ms after the entry. At the sign-off corners tt and fast_hot every state
  is within 0.013 mV 2 ms after its entry, and so is tsel 2 at 27 C, at 2.2
  and 3.3 V, with typical transistors or with fast transistors and low
  passives.
- Only the core is drawn. The mux and the controller's routed block are not
  yet placed beside it, and nothing is simulated with the routed controller.
