Design notes
============

Each design failure met while building lauvref, with its cause and its fix.

Temperature sweep ran at one temperature
----------------------------------------

The first temperature sweep of the core gave a VREF that hardly moved from
-40 to 105 C at every trim code, and VBE moved by only 10 mV. The deck carried
a ``.temp`` line, and ngspice's ``reset`` re-reads the deck, so the later
``option temp`` was undone on every point. ``reset`` also drops earlier
``alter`` commands. The benches now set ``alterparam`` first, then ``reset``,
then ``option temp`` and the ``alter`` commands, and each point echoes the
circuit temperature, polytc and trim inputs that it ran with, which the
command benches check.

Mirror channel length beyond the model bins
-------------------------------------------

A pfet_g5v0d10v5 of L = 30 um fails with "could not find a valid modelname",
because the kit's bins end at 20 um. The mirror needs W/L of about 0.4 for
0.25 V of overdrive at 0.2 uA and over 600 um2 a device, so each device is two
strings of two W = 8, L = 20 fingers in series.

False operating points of the poly resistor
-------------------------------------------

With an unbounded behavioural amplifier in a sizing deck, some temperature
points converged to vg near 32 V and VREF near -700 V. The kit's res_xhigh_po
body is a behavioural resistor that admits such solutions. The product
benches use the transistor amplifier, whose output cannot leave the rails, and
every operating point is checked against the rails and a running VREF before
it is used.

Trim steps lost in the solver tolerance
---------------------------------------

The first 64-code sweep showed one step of 0.90 mV between steps of 1.34 mV,
although every segment measured right. The default reltol of 1e-3 lets an
operating point sit 0.6 mV away from the solution at 600 mV. The command
benches now run their operating points at reltol 1e-6, vntol 1e-9 and abstol
1e-15, and the mux deck uses the same for its two operating points.

polytc set by alterparam did not reach every resistor
-----------------------------------------------------

Under ngbehavior=hsa, which signoff sets for the kit, ``alterparam polytc``
followed by ``reset`` left part of R2 at its old length: VREF read 561 mV at
-30 C, and the same point with polytc written into the netlist read 599 mV.
The command benches now write one copy of the netlist per temperature with
polytc fixed in it, and run one ngspice process per temperature.

False operating points of the kit's poly resistor
-------------------------------------------------

Several operating points converged to points that are no solution: the
amplifier's degeneration nodes thousands of volts below ground, VREF at
-0.77 V, or vbe at -0.7 V in the middle of a VBAT sweep. The same point
converges with other tolerances. Three changes followed. The amplifier's
degeneration resistors are res_high_po, whose model is a plain resistor. Every
operating point in the benches is checked (VREF window, vb within 25 mV of vbe,
nodes within the rails) and run again with other tolerances when it fails the
check. The line sweeps are one checked op a point rather than a DC sweep, and
the tc bench fails on a point more than 1 mV off its neighbours.

Start-up held in the zero-current state
---------------------------------------

The first start-up pulled vg down with a strong NMOS while its copy of the
branch current was below a reference. It did not simulate in the sign-off
flow (an L = 60 um device has no model bin), it put 2.01 to 2.11 V across the
input pair on a 10 us ramp to 3.6 V, and with the bin fixed it left the core
at zero at slow_cold. Two faults sat behind it. Below pnp turn-on both
branches are plain R1, so the amplifier sees no error and pulls vg up. And
while the start-up drags vg down, the Miller capacitor drags the amplifier's
first-stage output to ground, from where it slews back at a few mV/us, so the
core collapsed again after release.

The fix has three parts. R1b is 3% below R1a, so vb sits under vbe below pnp
turn-on and the amplifier helps the start-up instead of opposing it. The
Miller capacitor is 5 pF instead of 10 pF, which halves the recovery and still
leaves 75 deg of phase margin. The start-up is a copy of the branch current
into 10 MOhm of poly, a detector NMOS against a 20 MOhm poly pull-up, and a
long seed pull-down whose drive falls as the copy rises, so it hands over
gradually near 70% of the running current.

Mux transient from a false operating point
------------------------------------------

At slow_cold the mux bench's transient started from its own operating point
at t = 0, which converged to a false point with VREF at 2.1 V and 2.9 V
across a 1.8 V device. The mux transient now powers up from zero node voltages
and enters the state under test at 400 us, and the stress post script judges
it from then on.

Transients that did not start from zero
---------------------------------------

With ``uic``, ngspice takes a ``.nodeset`` value as the initial value of its
node. The startup and mux decks carry nodesets for their operating points,
so their power-up transients began with vg at VBAT - 1.25 V, VREF at 0.6 V
and vb, vbe and vptat at 0.6 V while VBAT was still 0 V. At fast_hot this
sent the mux transient to a false state (VREF near -0.4 V, 6.3 V across a
1.8 V device), and every start-up figure came from the wrong initial state.
Both decks now also set ``.ic`` 0 on the same nodes; a two-node deck showed
that ``.ic`` sets the transient's start to 0 V and leaves the ``op`` free.

False operating points at the iteration limit
---------------------------------------------

At -40 C and 2.5 V the tc bench's op landed on a false point (VREF at
-0.80 V) in all four tries. The first Newton run stopped at the default 100
iterations and fell to gmin stepping, which found the false point; with
itl1 = 500 the same op converges to the right one. All benches now run their
operating points at itl1 = 500, and a retry first resets the circuit (a
second op would start from the false point), replays its alters and uses
other tolerances, the last with gmin = 1e-13, which found the running point
of the loop bench at slow_cold where the others did not. The loop deck reads
its first AC plot's name from ``curplot``, as the resets change it.

Relaxation oscillation of start-up and amplifier
------------------------------------------------

At slow_cold with a 10 us ramp to 3.6 V the core never settled: VREF cycled
between 0.13 and 0.64 V with a period of about 6 us. While the amplifier's
first-stage output still sat near ground (it slews at a few mV/us on a
starved tail), the amplifier's output stage was only a pull-up. The seed
pulled vg down until the copy of the branch current released the detector,
the pull-up then took the current down in 2 us, the detector let n rise, and
the seed came back before the amplifier could take over. Lowering the release
threshold (sense resistor 18 units, detector W = 4 um), halving the Miller
capacitor or doubling the amplifier's bias did not stop it. A 22 x 22 um MIM
capacitor (about 1 pF) on n, which with the 20 MOhm pull-up holds the seed off
for about 20 us after a release, did: VREF settled at 601 mV within 300 us.

Slow operating points in mismatch samples
-----------------------------------------

In about half of the mismatch samples nearly every operating point needed
gmin stepping, at 2 to 10 s each, and one 64-code sweep took up to 650 s.
Neither the nodesets, a higher iteration limit nor a DC sweep of the code
(which followed a false point through all 64 codes) helped. The mismatch
samples are judged only on the trimmed and untrimmed VREF, so the vref bench
runs there only the trim search (about ten codes, one op a run), and the tc
bench always finds its code by the search rather than the full table.

Input pair and mux switch over 1.98 V during power-up
-----------------------------------------------------

Once the transients started from zero, a 10 us ramp to 3.6 V at slow_cold put
2.11 V between the gate and well of the amplifier's input pair: the tail
current source's gate lagged VBAT, so it drove several uA into the tail while
the inputs still sat at ground. A hold capacitor from the PMOS bias to VBAT
made it worse (2.7 V: the source's own capacitance then lifted the tail); a
45 x 45 um MIM capacitor from the tail to ground keeps every input-pair
terminal pair under 1.72 V and leaves 75 deg of phase margin. At fast_hot,
where VDD18 is 1.98 V, the end of the VBAT ramp took vref 54 mV below ground,
and the pfet_01v8 of each mux transmission gate, with its well at VDD18, saw
2.03 V from drain to well. The routed nodes are all under 0.8 V, so each
path was closed with its NMOS alone for a while; the transmission gates came
back with their own well rail (below).

Mux transient at a 0.5 us step
------------------------------

To save run time the mux transient's step was raised from 0.2 to 0.5 us. At
fast_hot the power-up then followed a false path from the first microsecond
(vb at -0.6 V, the R0 ladder nodes beyond the rails) and settled with VREF at
3.3 V; at 0.2 and 0.1 us it settles at 595 mV. The step is back at 0.2 us.

Amplifier offset dominates the untrimmed spread
-----------------------------------------------

The first mismatch run (30 samples at tt, ``.ci/run`` on commit fab515d) gave
an untrimmed VREF sigma of 25.8 mV (stretch goal 13.33 mV) and, after trim, a
box TC of 10.9 to 408 ppm/C over the 29 samples whose sweeps ran (stretch goal
100 ppm/C). Every trimmed VREF still lay within 598.8 to 601.6 mV. The error
follows the amplifier's input error vb - vbe in the running op: -8.1 mV in the
sample at 545 mV, +9.6 mV in the one at 657 mV, about 6.8 mV of VREF per mV,
and 0.5 mV or less in samples near 600 mV. Trimming R0 cancels it at 27 C
only, since an offset is not PTAT. The likely cause: the input pair is
degenerated to about 1 uS, while its W = 2, L = 10 NMOS mirror load runs at
about 3 uS in weak inversion, so the load's threshold mismatch (about 1.8 mV
sigma) is referred to the input about three times larger. The plan assumed
1.5 mV at 3 sigma; the start-up offset rows still use that premise (1.5 and
6.5 mV). The load mirror's area or its own degeneration is the next change.

Decks ran without the poly resistors' temperature coefficient
-------------------------------------------------------------

The startup, mux and loop decks ran at -40 and 105 C on the cells as signoff
hands them over, so every res_xhigh_po kept its 27 C value, about 17% low when
cold and 18% high when hot. Only the vref and tc benches rewrote the lengths.
The decks now run through ``bench/deck.py``, which writes the same rewritten
copy of the cells for the run's temperature that the command benches use and
puts the deck's text after the corner's header. A deck's own ``.param`` lines
for vdd, vdd18 and the row's conditions give way to the header's.

Copies of the operating-point retry ladder
------------------------------------------

The retry ladder for false operating points had been copied into six places
of four decks, with options that differed from the command benches' and a last
gate that checked only the VREF window. A deck now marks an operating point
with ``checked_op VB VBE`` (its setup lines after ``op_setup``), and
``bench/deck.py`` expands the mark into the ladder of
``bench/lauvref_measure.py``, the one copy that the command benches use too.
Its last gate fails the run unless VREF lies within 0.3 to 1.0 V and vb
within 25 mV of vbe.

Mismatch sample without a TC figure
-----------------------------------

In the first mismatch run the op of sample 28 at -40 C and 3.6 V stayed at a
false point (VREF -0.77 V) after every retry, so the tc bench failed for that
sample and temperature_coefficient_mismatch was judged on 29 samples. The
ladder of the command benches now ends, when every op has failed, with a
1 ms transient from the nodesets into the running point, whose last point
stands for the op once VREF has moved less than 20 uV over its last fifth.
With the present netlists the same point converges without it (trim code 37,
12.2 ppm/C for the sample), so the false point itself could not be brought
back. ``tests/test_sample28.py`` keeps that point as a test, and
``tests/test_deck.py`` runs the ladder on a bistable case circuit whose op
always lands on the wrong state, where the transient reaches the right one.

A retry option that moved the operating point
---------------------------------------------

At ss with low passives and VDD18 at 1.62 V (a crossing, ``make crossings``)
trim_step_max read 3.52 mV, while its neighbours were near 3.0 mV. The op at
code 60 had failed the gate at the first tries and passed it under
gmin = 1e-11, an option that came into the shared ladder from one of the
decks' old copies; that gmin leaks enough at the amplifier's high-impedance
nodes to put VREF 0.35 mV off the running point. The ladder keeps gmin at or
below ngspice's 1e-12, the same op then reaches the running point through
the transient fallback, and the step reads 3.21 mV. ``tests/test_deck.py``
holds every option to that bound.

Transmission gates and a static decoder at fast_hot
---------------------------------------------------

The mux paths are transmission gates again. Each PMOS (pfet_01v8, W = 0.84,
L = 0.5) has its well and its off level on vpw, one thick-oxide PMOS diode
below VDD18 (1.58 to 1.63 V at fast_hot), driven by inverters on vpw, so that
a path node 2 mV below ground never puts more than 1.98 V across it. The
NMOS gates still swing to VDD18, which slow_cold needs to pass vbe at 0.77 V.
vpw has no bias current and is set by leakage: from zero it reads 1.09 V at
1 us and 1.6 V after 600 us, and 1.21 V at slow_cold and 105 C, still above
every routed node.

The tsel decoder is static CMOS (inverters and three NAND2). Built plainly,
a NAND's bottom device turning off on a 1 ns tsel edge left its stack node
145 mV below ground, 2.125 V across the top NMOS. A 2 us RC filter on each
tsel input and NAND inputs ordered so that the bottom devices turn on only
when a state is entered from idle cut that, but three gain stages sharpened
the filtered edge back to about 10 ns and en3 read 2.012 V. 500 fF on every
select, NAND, enable and PMOS-gate node, L = 0.5 gate drivers, 2 pF on the
slower true phase and L = 1 bottom devices bring mux_stress at fast_hot to
1.98003 V. What is left is the overlap current of a switching gate into a
node held at a rail (10 to 30 uV), and VDD18 is itself 1.98 V there, so the
row is out of reach with those three attempts recorded. Longer NAND devices
(1.9819 V) and 100 fF on the stack nodes (1.1 mV below ground) made it
worse. MOS capacitors wider than about 20 um have no model bin and are
repeated units.

startup_stress at fast_hot reads 1.982 V on the 1 ms ramp to 3.6 V: a trim
gate at VDD18 over a ladder node that dips about 2 mV below ground while the
core starts. A series resistor on each trim gate (1.983 V, the gate then
follows the ladder up), the same with a bootstrap capacitor (2.021 V) and
1 pF on each ladder node (1.981 V, 7 pF on vptat) did not bring it under
1.98 V.


Amplifier offset through the degeneration
-----------------------------------------

The degenerated input pair brought the load's current mismatch to the input
through I/gm, about 0.1 V, instead of n VT; a 60-sample check of that
amplifier gave 3.5 mV of input offset sigma. The pair is no longer
degenerated (4 x W20 L10 pfet_01v8 a side) and the load is two strings of
three W8 L20 nfet_g5v0d10v5 a side. A 30-sample op check of the whole macro
at tt (a scratch deck, before the start-up changes below) gave 0.46 mV of
input offset sigma, and the vref bench's 30 samples then gave an untrimmed
sigma of 6.66 mV against the 13.33 mV goal. The
pair's gm tripled, so the Miller capacitor went from 5 to 15 pF and the
nulling resistor to about 500 kOhm; the loop keeps 69 deg of phase margin
and 12 dB of gain margin or more (loop bench at the three corners).

Miller current on a slow ramp
-----------------------------

While VBAT ramps, vg follows it and the Miller capacitor pushes
Cc dVBAT/dt into the first-stage output. On the 1 ms ramp that was an 18 mV
input error and VREF sat about 90 mV high. An equal capacitor from VBAT into
the diode side (XCD) cancels it: VREF sits within 1.2 mV of its running
value during the ramp. The end of the ramp is still a step for it; see
"VREF after the end of a 1 ms ramp" below.

vg behind a fast ramp
---------------------

The Miller capacitor ties vg to a node near ground, so during a 10 us ramp vg
became a capacitive divider and fell up to 2 V behind VBAT, and the mirror
drove VREF to 3.4 V. A PMOS pull-up on vg (W10 L1) whose gate lags VBAT
through 10 MOhm and 1 pF holds vg up during fast ramps and stays off on 1 ms
ramps. With 0.5 pF it let go too early (1.39 V peak); 2 pF held vg for about
40 us and delayed the start.

Seeding the amplifier instead of vg
-----------------------------------

The seed used to pull vg down, and the Miller capacitor dragged x to ground
with it, so after the release x slewed back for 100 to 150 us while the
output pull-up raised vg, and the core collapsed. The seed now is a current
into the amplifier. Fed into x, it still collapsed five times at
slow_cold: the seed current flows through the nulling resistor, so its
release stepped x down by the seed times RZ (0.2 V), the second stage let vg
rise at once and the core fell back. Fed into cz, between RZ and the Miller
capacitor, the release no longer steps x, and VREF rises once at every
corner, both ramps, both VBAT ends and all four offsets.

After an overshoot the core's nodes fall with vb behind vbe, since R0 sits in
series with Q2; vb then reads 30 to 60 mV above vbe, the amplifier turns the
core off and the start-up has to begin again. The seed is therefore limited
and tapered rather than strong. Its gate n is clamped at two thresholds, so
the degenerated seed carries about one threshold over 3.3 MOhm (0.25 uA,
doubled by its mirror) at every VBAT instead of growing with it; a 3.3 MOhm
x 1 pF lag on its gate lets it go over a few us. With the sense resistor
raised from 13 to 16 MOhm, so that the detector lets go near half the running
current at tt, the two brought the peak on a 10 us ramp to 3.6 V at
slow_cold from 1.02 to 0.97 V. A
10 MOhm x 1 pF lag instead delayed the seed by 20 us and the settling to
111 us.

A floor under the amplifier's bias
----------------------------------

A 30 MOhm resistor from VBAT into the bias diode (30 to 130 nA over VBAT and
the corners) keeps the amplifier biased while the core's copy is small. It
also turns the output pull-up on while VBAT ramps; without it, with the seed
into cz, the power-up peak reached 1.24 V at slow_cold on a 10 us ramp to
2.2 V and 1.52 V on the ramp to 3.6 V. It adds about 0.5 uA at 3.3 V; the
supply current at tt is 2.86 uA against 4.5 uA.

Core nodes below ground at fast_hot
-----------------------------------

With the larger input pair (6 to 7 pF of gate a side), a 10 us ramp to 3.6 V
at fast_hot took vbe, vb, vptat and the R0 ladder to -0.1 V at about 17 us,
and a trim switch with its gate at VDD18 saw 2.08 V. The Miller capacitor and
XCD each pump about 5 uA into x and d during the ramp, x and d rose to
1.35 V, the tail followed them through the pair, and when the ramp stopped
the tail fell and the pair's gate capacitance carried the fall into vb and
vbe. The pair's channel is inverted then, so moving its well onto the tail
through 10 MOhm changed nothing (2.06 V), and clamping the tail to ground
yanked it down from 0.9 V before the clamp came on (2.03 V). While the
start-up's lag is on (hold), x and d now share one diode-connected NMOS near
their running level; the tail stays below 1 V and only rises afterwards, and
the worst pair reads 1.98003 V, a node 30 uV below ground under VDD18 at its
1.98 V limit (startup_stress, out of reach). Clamping x and d to ground
instead discharged XCD, d then took 30 us to come back, and VREF overshot to
1.25 V.

VREF after the end of a 1 ms ramp
---------------------------------

On the 1 ms ramp to 3.6 V, VREF stays within 1.2 mV during the ramp, but at
slow_cold it rises about 11 mV for 20 us after VBAT stops, and it leaves the
6 mV band there at tt and fast_hot too, so startup_settle reads about 400 to
410 us from VBAT reaching 2.2 V. When the ramp stops, the Miller capacitor's current decays
through RZ x CC while XCD's mirrored current decays through XCD over the
diode side's gm. The first follows the poly resistance, the second n VT over
a current the core sets from a poly resistor, so their ratio moves with the
absolute temperature and no fixed component matches them at both ends.
Feeding the Miller current into the output pull-up and a series resistor on
XCD did not help; the three attempts are in signoff/attempts and the row is
out of reach. The other eleven conditions settle within 126 us.

False operating points of the amplifier's inner nodes
-----------------------------------------------------

With the new amplifier the running op of the start-up deck at tt, 2.2 V and
-6.5 mV of offset landed in every retry on a point with VREF at 2.1 V, and a
mismatch sample of the tc bench (sample 27, -40 C) failed every op try. The
benches now set nodesets on the amplifier's inner nodes (x, d, cz, tail and
pbias), with which the start-up deck finds the running point, and on the
start-up's lag node and seed mirror at rest: the transient fallback starts
from the nodesets, and with both at 0 V it began with the vg pull-up and
the seed fully on and stopped at its first steps. Run again by hand with
those nodesets, the sample's deck gave all eight points.

At ss, -40 C, 2.2 V and -1.5 mV (a crossing) the start-up deck's running op
still landed on the zero-current state, or on a point at 2.1 V once the
start-up's nodes had nodesets. Without the deck's .ic lines the same op
converged at once: ngspice had held the .ic nodes in the running op as well,
which the two-node check of "Transients that did not start from zero" did not
show. The start-up deck's transient has no uic and starts from its own op with
VBAT at 0 V, so it needs no .ic, and it now sets none; its power-up figures at
that crossing and at tt came out unchanged.

Nodesets that put the detector output n and the seed gate at 0 V, their
running values, sent the loop deck's op at slow_cold, tsel 0 to the
zero-current state in the CI run of commit a84dc08, in every retry. Held at 0 V
while the op starts, they switch the seed off, which makes the zero-current
state an easy point to land on. Without them (the lag node, the seed mirror and
hold keep theirs) the same op converged to the running point.

A rise counted in the first nanoseconds
---------------------------------------

At fast_hot every power-up counted two rises of VREF, one of them in the first
10 ns: the transient started with uic, so every node sat at 0 V while VDD18 and
the trim inputs were at their full value from t = 0, and the gate charge of the
trim switches kicked the ladder and VREF to 0.3 V. No supply steps like that.
The startup deck now starts its transient from its own op with VBAT at 0 V and
VDD18 up, with the core nodes held at 0 V by .ic; with the reworked amplifier
the count at fast_hot was then 1.

The first rework of the amplifier
---------------------------------

A first undegenerated amplifier (commit 2df1bc7, in the history of main)
seeded vg and held x with a follower from a replica while the seed acted. Its
CI run (commit f06ce95, stopped before its end) showed VREF at 340 mV with
vb 20 mV under vbe at ff, -40 C and 2.2 V, a second DC solution at 2.13 V in
the loop deck at slow_cold and 2.10 V across a trim switch at fast_hot, and
it was taken back. An op of that amplifier run later in a scratch deck at ff,
-40 C and 2.2 V converged to 597.9 mV, so the 340 mV point was most likely a
false op that the gate let through (vb - vbe within 25 mV); the trim switch
stress had the cause described under "Core nodes below ground at fast_hot".

Every tester edge shifted twice in d_cosim
------------------------------------------

The first serial deck shifted 0xF3 into the controller where the frame held
0x6D (code 45, tsel 1), and the reset word never reached the outputs. The
adc_bridge that reads the tester's pins had an undefined band between 30% and
70% of VDD18, so every 2 ns edge reached Icarus as 0, then x, then 1, and a
0-to-x change is already a posedge in Verilog: each rising sclk edge shifted
twice. The bridges now switch at VDD18/2 with no undefined band, as a CMOS
input does. The ports of the controller also reach d_cosim through a wrapper
with one input and one output vector (bench/ctrl_cosim.sv), so that their order
is fixed by the wrapper and not by the simulator; with the bare module the
reset did not arrive either. The bench's transient at slow_cold shows the
read-back word 0x26 on sdo during the frame and the new code applied on the
commit edge.

The poly resistors are silent in .noise
---------------------------------------

A lone res_xhigh_po_0p35 of l = 90 (664 kOhm at tt) gave 1.9 nV/sqrt(Hz) at
1 kHz in ngspice's .noise, where 4kTR gives 105 nV/sqrt(Hz): the kit's
voltage-dependent body becomes a behavioural source, and only the two heads
make noise. The noise bench therefore replaces every res_xhigh_po of the macro
with a linear resistor of the value that a lone kit instance has at the
corner, checks that the operating point is unchanged, and prints the ratio of
the lone kit resistor's noise to 4kTR in every run (poly_noise_ratio, about
0.02). Supply rejection is taken on the kit's own resistors, where .ac is
right.

VREF at 2.5 V when the tester selects vptat
-------------------------------------------

In the CI run of commit 848bae8 VREF reached 2504 mV at tt when tsel 3 was
entered from a test pin at 0 V, and 3.1 V at -40 C with VDD18 at 1.62 V. The
path pulled vptat to 50 mV through the tester's 30 pF, vb followed it through
R0, and the amplifier ran the mirror at about four times its current until the
pin was charged, about 25 us; VREF is that current times R2. A series
resistor cannot serve both ends: 1.5 MOhm brought the peak down to 0.84 V at
tt, but the 1 mV rows on the settled pin leave room for about 1 MOhm at
slow_cold. The path now charges the pin through a pfet_01v8_lvt of W = 1,
L = 4 with its gate at ground and its well at its source, so that its Vsg is
vptat itself. VBE and the threshold both fall with temperature, which keeps
the current into a pin at 0 V between 0.03 uA (ss, 105 C) and 0.5 uA (ff,
-40 C), and its settled resistance under 0.7 MOhm where it matters. VREF now
rises smoothly to at most 0.69 V at the sign-off corners while the pin
charges (0.15 ms at tt, 0.38 ms at slow_cold) and the pin settles within
0.7 mV of vptat. The vbe path keeps no limiter: one held the core at part
current for hundreds of microseconds at slow_cold.

The mirror sets the TC spread after trim
----------------------------------------

In the CI run of commit c1a6fc6 two of the 30 mismatch samples (23 and 17)
have a box TC over the 100 ppm/C stretch goal after trim. The trim moves only
the PTAT part, so the untrimmed error comes back as slope, and the TC follows
the untrimmed error (correlation 0.66). Of its 6.4 mV sigma, the amplifier's
input error accounts for 2.6 mV. To find the rest, the vref bench's decks of
the 30 samples at the reset code were run again with ngspice outside signoff,
each time with one device type's mismatch coefficient set to zero in a copy of
the kit's models_global.spice. That run draws other samples than signoff's
(its sigma with every coefficient in place is 7.5 mV), but it compares the
device types: without the threshold mismatch of pfet_g5v0d10v5 the sigma fell
to 4.0 mV, without the poly resistors' to 6.8 mV and without the pnp's to
7.4 mV. The mirror (two strings of two W 8, L 20 fingers at about 0.25 V of
overdrive) therefore carries about 6 mV of sigma, a current mismatch near 1%
where the plan budgeted 0.4%. It is not changed yet: more area or more
overdrive on M1, M2 and M3 also moves the vg node's pole, the start-up's sense
copy and the amplifier's bias copy, and needs the loop and start-up benches
and the layout again.

The entry deck's op held at zero by its .ic lines
-------------------------------------------------

In the full crossings run of commit bf754dd the mux entry deck's running op
at ss, -40 C, 2.2 V with low passives and tsel 0 ended on the zero-current
state after every retry. The deck set .ic 0 on the core's nodes for its uic
power-up, and ngspice applies .ic in the op as well, as the startup deck had
shown before ("Transients that did not start from zero"). The entry deck now
has no .ic and no uic: its transient starts from its own op with VBAT at 0 V,
like the startup deck's. The case then converged, and the figures at the three
sign-off corners stayed as they were (VREF peak 688.93 against 688.95 mV at
tt, tsel 3); the power-up in its transient still starts with every core node
near 0 V.

Trim searched on the wrong node
-------------------------------

The vref bench searched the code on VREF itself with the mux idle, while the
tester reads the test pin with tsel 1 through its 1 GOhm input. That input
draws about 0.6 nA through the vref path, and VREF, whose source resistance is
R2 beside the mirror's output resistance, sags 0.84 mV at tt while the tester
reads; the path adds 0.05 mV. A tester that aimed the pin at 600 mV therefore
left VREF 0.9 mV high in use. The procedure now aims at 600 mV less the drop
that the model computes at tt (0.89 mV, which the transistors give within
2 uV), and the benches run it as the tester does. The drop follows R2 over
the corners (0.75 mV at fast_hot, 1.03 mV at slow_cold), and one target serves
every part, so at slow_cold the search now stops on code 39 (601.15 mV in use)
where a search on VREF took code 38 (599.00 mV). Both lie within half a step
of the aim.

A falling-edge controller that passed the bench
-----------------------------------------------

The first version of the new controller bench checked the outputs 3 ns after
each rising edge and still passed a controller that captures on the falling
edge. The bench changes its inputs at the falling edge, and Icarus ran the
bench's assignments before the faulty controller's falling-edge block, which
then took the new inputs and settled before the rising edge. The bench now also
checks the outputs just before each rising edge, where such a controller has
already changed them.

A planted seed that the corner gate caught first
------------------------------------------------

The first planted partial seed put the detector's source on the clamp's foot,
so that n fell only to one threshold and the seed kept 39 to 80 nA in cz. With
the corner gate on vb - vbe at 2 mV the faulted operating point failed its
gate, and the run gave no figure, so signoff counted the fault as not caught
(CI run of commit edf2a63). A seed into cz must be balanced by the first
stage, whose gm follows the branch current, so 1% of a branch costs about
1.2 mV of input error at every corner, and any seed above about 1.7% of a
branch fails the operating point before a row is read. The planted seed is now
a stray string of seven minimum PMOS on vg, a copy of the branch current that
leaves 1.14 to 1.57% in cz over the corners, which fails startup_residual
with a figure.

Two benches that printed one field twice
----------------------------------------

Once the command benches' point lines carried atest and the tsel inputs, the
model bench, which had added the same two fields to its own point line, failed
with "a field twice". ``make sim`` found it on commit 19c9c04 and went on with
the other benches. The model bench now takes its tsel 1 point from the vref
bench's checked op, so it carries the op try and the corner's gate as well.

The mirror's gate tied to ground above the crossover
----------------------------------------------------

The supply rejection at tt was 69.7 dB at 100 Hz, 12.4 dB at 10 kHz and
-1.7 dB at 100 kHz (the psrr bench run on the circuits of commit 8fa5eab, light load). The amplifier
drove vg from an NMOS second stage with a Miller capacitor to the
ground-referenced first stage, so above the crossover vg stood still against
ground while VBAT moved, and the mirror's gate-source voltage carried the
ripple into R2; XCD, 15 pF from VBAT into d, added a direct path. The
amplifier now ends in a copy of its own load (M2N, x at d when the pair is
balanced) whose current a PMOS diode on vg returns to the mirror, so vg sits
one diode drop under VBAT at every frequency, and the dominant pole is 30 pF
from x to ground. A filter on vref was not the route: 30 dB at 10 kHz from one
pole needs about 85 pF, 120 to 150 us of start-up.

The diode's pole beside the crossover
-------------------------------------

With the diode at 0.1 uA, half a mirror string, the loop crossed at 19 kHz
with 24 deg of phase margin (loop bench at tt): vg carries the gates of the
twelve mirror fingers, about 6 pF, and a diode at 0.1 uA puts its pole near
20 kHz. The diode is now one whole mirror device at 0.4 uA, 1:1 with each
branch, with M2N four load sides wide to match it, and the capacitor on x is
30 pF: 66 to 75 deg at 10 to 12 kHz. The 0.3 uA this costs left the supply
current at 1.96 uA at tt.

The seed overshot a 38 pF node
------------------------------

The first start-up into the new amplifier seeded x as the old one seeded the
Miller node. The seed took 110 us to bring x's 38 pF to the output stage's
threshold, and x kept rising while vg, slow at a few nA, followed: VREF rose
to 1.55 V and settled at 164 us (10 us ramp to 2.2 V at tt). While seeding,
x now sits on a replica clamp, twelve of the output stage's W8 L20 devices
behind a native switch on the seed's gate, which takes the seed (12 copies,
about 1 uA) a little under the output stage's running density. x reaches its
running level in tens of us and stops there.

The load's diode side charged by the tail
-----------------------------------------

With x clamped, the load's diode side d still started at 0 V and was charged
by the tail only once the core ran. For about 30 us the x-side mirror sank
nothing, the pair pushed x up after the clamp let go, and VREF fell back to
0.37 V and then rose to 0.85 V before it settled (10 us ramp to 2.2 V at tt).
A native switch on the seed's gate now joins d to x while seeding, so both
start at their running level.

A 1.8 V switch under a 2 V gate
-------------------------------

The switch that joins d to x was first a 1.8 V low-threshold NMOS. Its gate
follows n, which the clamp holds at two 5 V thresholds, 2.04 V at slow_cold,
over the 1.98 V stress limit. Both switches are now native 5 V NMOS (W 10,
L 8), on with their gate 0.75 V over x and off with it at 0 V under x.

A planted seed into x that failed the operating point
-----------------------------------------------------

The planted partial seed (a stray string of minimum PMOS copying about 1.1% of
a branch) went into x, the start-up's seed node in the new amplifier. x is the
first stage's output, so the stray current is balanced only by an input error:
2.6 mV at tt and fast_hot, over the corner's 2 mV gate on vb - vbe, and the
faulted start-up deck gave no figure. The stray now goes into vg, where the
output stage takes it with an input error of microvolts, and startup_residual
reads 1.31, 1.13 and 1.59% at tt, fast_hot and slow_cold with it (hand runs of
the startup deck on commit 95870cc). Any leak from the start-up into x above
about 0.8% of a branch fails the operating point's gate instead.

An op that took 20 s a point
----------------------------

With the new start-up the vref bench's 64-code sweep at tt took 23 minutes,
19 codes needed a retry, and the model bench's sweep was stopped after 35
minutes (signoff sim on commit 95870cc). From the old nodesets (the seed's
mirror node at VBAT - 0.8 V, every other start-up node at 0 V) Newton's first
iterations saw the seed on and both native switches conducting, and the direct
op, gmin stepping and source stepping all failed before the transient op found
a point near the zero-current state, 20 to 40 s later. Start-up switches of
ordinary 5 V NMOS converged, but their 0.75 V of gate drive at tt let x run
past the clamp (VREF peaked at 2.1 V at slow_cold). The natives stay, and the
running nodesets now hold the start-up at rest: s near VBAT, n, ng and the
pull-up's foot at 0 V, the replica's node at
0.2 V, the seed's mirror node at VBAT - 0.5 V, and the amplifier's tail at
1.55 V. The op then converges on its first try in about 2 s, and all 64 codes
of the vref bench reach their point on try 0 (34 s for the bench at tt).

A dead band between the detector and the pull-up's switch
---------------------------------------------------------

In the CI run of commit a04da1e, entering tsel 2 from a pin at 0 V at
slow_cold left VREF 351 mV low 2 ms later (mux_recovery). The tester's 30 pF
pulled vbe to 30 mV, the core collapsed and was restarted, and once the seed
let go, vb and vptat stood above vbe while the pin still charged, so the loop
settled into a slow state with both pnps nearly off (VREF 0.17 to 0.25 V). The
detector then sat on a tap at two thirds of s, and the pull-up's switch turns
off once s is one PMOS threshold under VBAT: at 2.2 V and -40 C, s between
1.25 and 1.35 V turned both off and left n floating. The detector now takes s
itself and turns on at one NMOS threshold, always before the switch turns
off, so n is never left floating. That did not mend the mux entry (390 mV
in a hand run of the entry deck at slow_cold, tsel 2), nor did a tap at half
of s (323 mV) or a 10 us seed lag (345 mV); the row is pending.

VREF above 1 V at power-up with its light load
----------------------------------------------

The startup deck carried VREF's heavy load in every run, so its peak row never
saw the light end. Taken as a condition, the light load (50 fF, no leakage)
gave a power-up peak of 1.18 V at slow_cold, 1.09 V at tt and 1.05 V at
fast_hot on the 10 us ramp to 3.6 V (signoff sim of the startup bench on
commit a3f90a2). The replica clamp held x 30 to 60 mV over its running level,
and the seed fed x directly. The clamp's native switch lets go when its gate
falls under x, but the seed's NMOS conducts until its gate is one 5 V
threshold lower, so for 3 to 5 us the seed kept charging x with nothing to
hold it. vg fell 80 to 120 mV under its running level, the mirror gave nearly
twice its running current for about 10 us, and with only the core's 1 pF on vref
VREF followed that current through R2.

The seed now flows into the replica diode and reaches x only through the
clamp's switch, so seed and clamp let go of x in the same instant. What is
left is the clamp level itself, and some of it is wanted, because the surplus
is what charges 10 pF through R2 in time. 48 clamp fingers in place of 12
(seed into x) removed the peak but let the heavy load settle in 198 us at
slow_cold, and 12 seed copies into the clamp, which held x 10 mV over its
running level there, in 163 us (hand runs). 18 seed copies into 12 fingers hold x 45 to 60 mV
over its running level and charge it 1.5 times as fast as before.

That change alone broke mux_recovery at tt (318 mV at tsel 2, 0.07 mV before).
Entering tsel 2 leaves the core in the slow state of the mux entry note
below, from which the old circuit escaped at 2.3 ms only because the seed's
tail overdrove x after the restart; the row is read at 2.4 ms. Feeding part of
the seed into x again traded one row for the other (3 of 18 copies: peak
0.93 V, tsel 2 at tt 198 mV; 6 of 18: 1.14 V and 4.8 mV), and a longer seed
lag made both worse. The detector is now a weak device (W 0.42, L 20) that
must outpull RN, so n falls only once s is 1.8 to 2.1 V on a 3.6 V power-up,
where the W2 L2 device pulled n down from one threshold on. The slow state
(s about 1.5 V at tt) then counts as not running and the seed brings the
core back. The power-up peak at the light load is then at most 0.90 V, the
heavy load settles within 137 us, and tsel 2 at tt is back within 0.3 uV
(signoff sim of the startup and mux entry benches at the three corners on
commit 57e0484). At
slow_cold the tsel 2 entry still misses, at 405 mV.

The first trial circuits showed two faults of the benches. With -6.5 mV of
amplifier offset at slow_cold, every op of the startup deck's ladder can land
on an unstable point where the offset cancels R1b's 3% below pnp turn-on (vb
and vbe near 0.21 V, VREF 0.10 V), and the running nodesets, fixed at their
27 C levels, left other ops at zero current. The nodesets now follow the
corner's temperature, and the startup deck's ladder ends in a 1 ms power-up
whose settled last point stands for the op. And after an op retry, the power-up
transient's own op at VBAT = 0 once landed on a false point (vptat at -1.44 V),
and the power-up then rose five times with 4.1 V across a 1.8 V device. The
deck now stops when its power-up starts more than 0.1 V off 0 V, which that
case did.

The first CI run of the new start-up (commit 7d4e97c) failed two command
benches on their operating points. The tc bench found no op at -40 C and
2.4 V, and the model bench's opened loop landed on a false point at fast_hot
and 27 C (the amplifier's output 5e5 V from vg). The command benches' nodesets
were still their 27 C levels at every temperature, and the opened loop ran a
bare op. Every ngspice run of a command bench now takes the nodesets of its
own temperature, and the opened loop reaches each point through the op
ladder. In the CI run of commit f124dcc every op of the decks and all 1669 of
the command benches converged on their first try, and the whole run took 44
CPU-minutes against 198 before, most of the difference being retries and
gmin stepping at -40 and 105 C that no longer happen, and the tc bench's VBAT
sweeps, which mismatch samples no longer run. The same run moved the worst
mismatch sample's temperature coefficient from 105.0 to 111.9 ppm/C (stretch
row), with sample 10's untrimmed VREF at 589.4 mV where it was 583.3 mV; we
did not trace which devices' draws moved.
