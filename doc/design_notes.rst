Design notes
============

euclna is two npn13G2 cascode stages between 50 ohm ports. Stage 1 is matched
for noise and power at once by inductive emitter degeneration. Stage 2 is
degenerated too, so its gain is set by a coil and not by a resistor, and an
L-section brings its collector to 50 ohm. Each stage has its own supply pin
(vcc1, vcc2) and its own ground pin (vss1, vss2). Every figure below names the
command that made it and says whether the stage cells were the schematic or
the cells as extracted from the layout. Unless a figure says otherwise, the
extracted cells carry the estimated inductance of their drawn paths (see the
layout section), as every signed bench does. The coils and lna_outmatch are
not drawn, so they are always the SPICE model and the schematic.

Stage 1
-------

``make zopt`` sweeps the current per one-emitter cell (0.10 to 0.50 mA) and the
cell count N1 (8 to 32) at tt, 27 C and 1.5 V. Each point is a common-emitter
array under a cascode array of the same size, so the Miller effect on Cbc is as
in the cell. The noise parameters come from ``.noise`` at 24.125 GHz with seven
noiseless source terminations, so the VBIC base shot noise is included, fitted
to F(Ys) = Fmin + Rn / Gs abs(Ys - Yopt)^2 by linear least squares. fT is
abs(h21) x 15 GHz. The arrays are the kit's devices with no wiring, so every
figure of the sweep is a schematic one. The table lands in ``build/zopt/zopt.txt``.

Fmin is nearly flat above 0.25 mA a cell (0.95 to 0.98 dB) and only 0.06 dB
worse at 0.2 mA, so the current budget decides. The chosen point:

============================  ==================
Current per cell              0.20 mA
N1                            20
Ic1                           4.0 mA
Zopt                          49.6 + j51.9 ohm
NFmin                         1.02 dB
Rn                            12.4 ohm
fT (cascode loaded)           114 GHz
Le1 = 50 ohm / omega_T        70 pH
============================  ==================

Le1 ends up at 80 pH rather than 70 pH. The Miller capacitance of Cbc sits
across the whole base-emitter branch, so the resistance that Le1 reflects into
the base is lower than omega_T Le1 (36 ohm at 70 pH). We take 80 pH, which
gives 41 ohm, and trade the rest for noise and gain. Lb1 (390 pH) and Cin
(0.39 pF, a 16 um cmim) cancel the reactance.

The cascode Q2 has the same 20 cells as Q1, so both run at the same density.
Its base sits at 0.95 vcc1 on an rppd divider (750 ohm over 14.3 kohm,
0.1 mA), which leaves Q1 0.61 V of Vce at tt and 0.45 V at slow_cold (stage1
bench, extracted, table below). Its
bypass is eight 0.15 pF cmims in two rows beside the cascode rows (see the
layout and the design failures for why eight small caps).

c1 carries Lc1 (230 pH) to vcc1 and a de-Q resistor RDQ of 400 ohm in rsil.
Stage 2 is a current amplifier of about fT / f, so the resistance at c1 decides
how hard Q3 is driven and where the whole chain compresses. RDQ holds that
resistance near 100 ohm. rsil rises about 30% from 27 C to 125 C, which offsets
the fall of fT there, and Lc1 puts the c1 tank a little above the band, where
its slope works against fT over the corners too. Together they halved the
S21 spread (see the design failures).

The mirror is ``lna_bias``: two reference cells at the RF density,
Rb1 = 6.2 kohm and Rr = 10 Rb1, so both base-current drops are equal. The
reference emitters return to e1, the stage's own emitter pin, so the drop of
Le1 is common to both sides of the mirror and its DC resistance does not set
Ic1. CN (0.1 pF) holds the reference base still against e1 at RF, and the
start-up diode QD lets the reference base follow iref at power-up. vcc1 is
decoupled in the cell by 1.9 pF, with a snubber of 4 pF in series with 12 ohm
of rsil across it.

Stage 2
-------

Q3 is 38 cells at 0.2 mA each (7.5 mA from the 0.40 mA reference through the
two-cell mirror, Rb2 = 3.2 kohm, Rr = 19 Rb2) and Q4 is 19 cells. The cascode
output loss at 24 GHz grows with its cell count (5.3 mS for 38 cells, 3.0 mS
for 19, from the first sizing of stage 2 on the schematic, a run that was not
kept), and it limits the load that c2 can present. Le2 is 450 pH. With the
transit-time phase of the model (about 60 degrees at 24 GHz) the input of Q3
is not omega_T Le2, and the larger coil makes the stage linear at c1's swing
and lowers how far the whole chain's gain follows fT. Cc (0.49 pF) only blocks
DC. The cascode base sits at 0.95 vcc2 on a divider like stage 1's, which gives
Q3 0.57 V and Q4 0.91 V of Vce at tt (stage2 bench, extracted), and its bypass
is eight 0.125 pF cmims.

c2 carries Lc2 (310 pH) to vcc2 and a de-Q trim RQ of 1.5 kohm in rppd, which
holds S22 over the corners. vcc2 is
decoupled by 1.95 pF with the same snubber as stage 1.

lna_outmatch is a series cmim of 64 fF from c2 to rfout and a 900 pH shunt
coil at rfout, with Lc2 at c2 as the L-section's shunt arm. The shunt coil also
gives rfout a DC path to vss2. Its return is damped by 20 ohm of rppd with 3 pF
across it, because the two-section coil has almost no loss below 15 GHz and
would hold mu near 1 there (finding 24 of the design review). A high-frequency
load of 50 ohm behind 38 fF from rfout to vss2 keeps the output resistive above
60 GHz and costs about 0.3 dB of S21 at 24 GHz (sparam bench at tt on the
extracted cells, against a scratch copy without it that was not kept).

Coils and supplies
------------------

Every coil is the two-section model of ``models/coil.spice``: L and Q = 15
exactly at 24.125 GHz, with 0.3 of the loss resistance R0 at DC and the rest in
a parallel section that acts only at high frequency. Both resistances can
follow aluminium's temperature coefficient (the parameter ``coil_tc``), which
``make crossings`` sets. The values are in ``netlist/coils.spice``, which the
top level and the stage benches read, so a bench can't drift from the circuit.

The benches feed vcc1 and vcc2 each through its own 0.5 nH bond from the same
supply, and every port, the supply and both references return to the bench's
ground. vss1 and vss2 sit on that ground too, unless ``make stability`` lifts
them.

Stage 1, its mirror and Le1 return to vss1, and stage 2, its mirror, Le2 and
lna_outmatch to vss2. With one vss, the output current's return ran through
the inductance that stage 1's emitter shares, and 13 pH of it took mu under 1
at a crossing (finding 27 of the design review). Inside the macro the two
grounds meet through the substrate and through a damping resistor:

* The substrate between the cells' rings (39 by 54 um and 51 by 68 um, centres
  164 um apart in the drawn core) is about 7.6 kohm. Each ring spreads into
  the 50 ohm cm substrate (SG13G2 Process Specification, section Resistances)
  like a disc of its own area, so R = rho / (4 a1) + rho / (4 a2) -
  rho / (pi D). The plan had assumed a figure of the order of 20 ohm, which
  this resistivity does not give.
* Rgnd, 500 ohm of rppd (2 by 3.6 um, 454 to 547 ohm over the kit's corners),
  lies between the cells in the top level. With the substrate alone the two
  ground bonds left a mode near 100 GHz (see the design failures). At 24 GHz
  Rgnd is about 170 times the reactance of a 20 pH bond, so the grounds stay
  apart in band.

Against the budgets
-------------------

The budgets aimed at S21 near 21 dB and NF near 2.0 dB at tt. The extracted
chain gives 18.05 dB and 2.21 dB (whole chain table below). Gain went to
stability, compression and spread: Le2 went from 300 to 450 pH when 10 pH
under vss took mu to 0.64, the de-Q at c1 holds c1 near 100 ohm for P1dB at
fast_cold and for the spread, and the high-frequency load at rfout costs about
0.3 dB. The 0.64 comes from a scratch stability deck on the schematic, not kept. The extraction adds 0.07 dB of NF at tt (2.21 against 2.14 dB on the
schematic). S21 clears its 15 dB limit by 0.97 dB at the worst locked corner
and by 0.56 dB over the crossing grid, where the budget asked for 17 dB at
every corner and crossing; NF at the hot corners (3.32 and 3.50 dB) is past
the budget's 3.0 dB, and every limit holds.

Stage benches
-------------

``tb/stage1.sp`` and ``tb/stage2.sp`` run the whole chain of ``tb/chain.spice``
(the top level with its coils from ``netlist/coils.spice``, both references, a
noiseless 50 ohm source at rfin and 50 ohm at rfout), so each stage is driven
by the real one before it and loaded by the real one after it. Each prints the
figures of its own stage. The mirror's reference emitters return to the
stage's emitter pin, so Le1 carries Ic1 plus the whole current into ib1. The
benches read the coil's current and subtract the current of the pin, which
gives Ic1 exactly (20 times the 0.199 mA of one Q1 cell at tt).

.. list-table::
   :header-rows: 1
   :widths: 16 60

   * - Figure
     - Meaning
   * - ic1_ma, ic2_ma
     - Q1's and Q3's collector current, from Le1 (Le2) less the reference pin's current
   * - vce1_v to vce4_v
     - DC collector-emitter voltage of Q1 to Q4
   * - stage1.s11_db
     - highest S11 at rfin over 24.0 to 24.25 GHz
   * - stage1.gain_db
     - voltage gain from rfin to c1 at 24.125 GHz
   * - zin_re_ohm, zin_im_ohm
     - input impedance at rfin at 24.125 GHz
   * - rc1_ohm
     - parallel resistance of node c1 from a current probe: Lc1, the de-Q,
       stage 2's input and Q2's own output together
   * - re_zopt_ohm, im_zopt_ohm, nfmin_db
     - noise parameters at rfin (through Cin and Lb1) with the output at c1,
       fitted by ``euclna.source_pull`` from .noise at 50, 25, 100, 50 + j50
       and 50 - j50 ohm
   * - stage2.gain_db
     - voltage gain from c1 to rfout at 24.125 GHz
   * - rload_ohm
     - parallel resistance of node c2 from a current probe: Q4's own output,
       the de-Q resistor, Lc2 and lna_outmatch into the port

The figures below come from ``signoff sim signoff/euclna.toml stage1 --corner
tt,slow_hot,slow_cold,fast_cold,slow_hot_fast_passives --samples 0 -j 2`` and
the same for stage2, on the extracted stage cells with their paths'
inductance (2026-12-24, circuit of commit f45db84). The last row is the tt
runs with ``--schematic``.

======================  ========  ========  ========  ==========  =========  =============  ==========  ========  ========  ==========  ===========
Corner                  Ic1 (mA)  Vce1 (V)  S11 (dB)  Gain1 (dB)  rc1 (ohm)  Re Zopt (ohm)  NFmin (dB)  Ic2 (mA)  Vce3 (V)  Gain2 (dB)  rload (ohm)
======================  ========  ========  ========  ==========  =========  =============  ==========  ========  ========  ==========  ===========
tt                      3.98      0.61      -16.1     20.06       102        57.2           1.95        7.48      0.57      -0.55       136
slow_hot                5.14      0.57      -13.8     18.93       107        52.0           3.11        9.48      0.51      -0.33       122
slow_cold               3.08      0.45      -15.2     19.11       97         54.7           1.85        5.79      0.42      -0.50       125
fast_cold               3.13      0.66      -14.7     19.52       92         61.9           1.28        5.91      0.63      -1.22       149
slow_hot_fast_passives  5.13      0.57      -14.6     17.93       92         51.7           3.18        9.43      0.52      -0.50       135
tt, schematic           3.98      0.61      -20.7     16.08       97         70.7           1.73        7.48      0.57      -0.20       138
======================  ========  ========  ========  ==========  =========  =============  ==========  ========  ========  ==========  ===========

The resistance at c1 stays at 92 ohm or more. Re[Zopt] at rfin lies from 52
to 62 ohm on the extracted cells, so the 50 ohm port is slightly off the noise
optimum. Vce1 is 0.45 V at slow_cold, above the 0.40 V that finding 18 of the
design review asks for. Stage 2's voltage gain from c1 to rfout is near 0 dB,
because c1 is near 100 ohm and rfout is 50 ohm; its power gain is the rest of
the chain's.

Both benches also run in the layout configuration ``signoff/lna_core.toml``,
where only the two stage cells are listed, and each has a row there
(stage1_match and stage2_gain). ``tb/chain.spice`` therefore includes the coil
model and lna_outmatch itself, and signoff drops those copies where they are
listed cells. The inner probes ``xdut.xs1.x1.mid`` and ``xdut.xs2.x2.e4`` need those
nets labelled in the layout, which they are. A missing label stops the bench
with an ngspice error, so the bench fails rather than passing unseen.

Whole chain
-----------

``signoff run signoff/euclna.toml`` (2026-12-24, commit f45db84) on the
extracted stage cells with their paths' inductance gives:

======================  ========  =======  ========  ========  =====  =========  ===========
Corner                  S21 (dB)  NF (dB)  S11 (dB)  S22 (dB)  mu     Tone (dB)  Vce max (V)
======================  ========  =======  ========  ========  =====  =========  ===========
tt                      18.05     2.21     -16.1     -17.6     1.198  18.02      1.20
slow_hot                17.39     3.32     -13.8     -13.0     1.205  17.33      1.13
slow_cold               17.19     2.06     -15.2     -13.3     1.206  17.13      1.21
fast_cold               17.28     1.60     -14.7     -17.3     1.189  17.28      1.22
slow_hot_fast_passives  15.97     3.50     -14.6     -16.4     1.189  15.93      1.12
tt, schematic           15.62     2.14     -20.7     -5.1      1.197
======================  ========  =======  ========  ========  =====  =========  ===========

The S21 spread is 2.08 dB and the supply power at tt is 18.7 mW. Over ten
mismatch samples at tt S21 lies from 17.88 to 18.14 dB. The last row is
``signoff sim signoff/euclna.toml sparam --corner tt --samples 0
--schematic`` and the same for noise. The coils are tuned on the extracted
cells, so the schematic is the one that misses S22: the extracted wiring at c2
(41 fF) is part of the output match.

The tran bench judges the idle power in a window from 28 to 32 ns and reads a
second window from 24 to 28 ns; the run fails unless the two agree within
0.5%, and every corner passed. The tones start at 32 ns, after the bias and
the self-heating of power-up have settled.

``make p1db`` reads the transistor chain's input P1dB at -18.40 (tt), -15.69
(slow_hot), -19.55 (slow_cold), -21.60 (fast_cold) and -15.09 dBm
(slow_hot_fast_passives), so every corner meets the -25 dBm limit and
fast_cold meets the plan's -22 dBm goal, by 0.40 dB. That run uses 1 ps at
ngspice's default Newton tolerance, under which the P1dB moves as the step is
halved: at 0.25 ps fast_cold reads -22.49 dBm, under the goal (see the
time-step table and the design failure "P1dB open item blamed the time
step").

The amplifier is close to unilateral in band, so mu is about 1 / abs(S22)
there. Below 15 GHz the damped return of the output coil sets abs(S22), and
mu's lowest point sits near 10 to 12 GHz at 1.19 to 1.21 (``make stability``
at 0 pH, extracted).

Cascade model
-------------

The model (``euclna/model.py``, run by the model bench ``euclna/model_bench.py``)
treats each stage as a noisy two-port cut at c1. The top level is drawn as its
two halves, ``lna_front`` (rfin to c1, with Cin, Lb1, Le1, Lc1 and stage 1)
and ``lna_back`` (c1 to rfout, with Le2, Lc2, stage 2 and the output match),
and ``lna`` is nothing but the two joined at c1, so the model cuts exactly
where the chain is joined and counts Lc1 once. At each corner the bench runs
four ngspice decks side by side, one thread each, on the netlists that
sign-off hands it (the extracted stage cells):

* ``tb/model_stages.spice`` has both halves, each between noiseless 50 ohm
  ports behind 1 F DC blocks. Two AC runs give their S-parameters from 1 to
  60 GHz, and .noise at five source terminations (50, 25, 100, 50 + j50 and
  50 - j50 ohm near the band) gives their noise parameters at every point
  from 22 to 26 GHz.
* ``tb/model_chain.spice`` has the whole chain for reference: its
  S-parameters, its noise figure, and every device's share of its output
  noise at 24.125 GHz (the noise budget).
* ``tb/model_tone.spice`` runs twice, once for each stage, with a 24.125 GHz
  tone stepped through eleven levels from the operating point (1 ps, trap).
  Stage 1 is read from the source EMF to c1 in its run (-40 to -3 dBm) and
  stage 2 from c1 to rfout in its own (-40 to -8 dBm, 1 dB apart from -20 to
  -16 dBm on its knee), both with the whole chain around them.

S-parameters cascade exactly, NF follows Friis with stage 2's noise factor at
stage 1's output impedance and stage 1's available gain, and mu comes from the
cascaded S-parameters. Each stage's curve is a Rapp curve with its small-signal
gain held at that of the -40 dBm level, fitted on the output in dB up to 3 dB
of compression plus the first level past it, and the input P1dB is that of the
two curves in cascade. A stage that never compresses by 1 dB is a straight
line, trusted only up to the drive it saw. ``make model`` runs the bench at
every corner and writes the table and curves at the end of these notes and
the datasheet's plots; each corner takes 112 to 310 s with two corners at a
time.

On the model's own figures (``make model``, extracted), S21 agrees with the
whole chain's .ac within 0.009 dB and NF with its .noise within 0.001 dB at
every corner, and the input P1dB reads -18.36 (tt), -15.74 (slow_hot), -19.43
(slow_cold), -22.23 (fast_cold) and -15.18 dBm (slow_hot_fast_passives),
from 0.13 dB over to 0.64 dB under ``make p1db``. The model mostly reads lower because each of its
levels is held for 160 periods after a step of 3 to 16 dB, where ``make p1db``
climbs in 1 dB steps, and the bias still moves within a level (the drift
columns). At ngspice's default Newton tolerance both transients move as the
step is halved at fast_cold, as ``make p1db`` does (see the time-step table
and the design failures): the model's P1dB reads -22.23 at 1 ps, -22.44 at
0.5 ps and -22.99 dBm at 0.25 ps.

Layout
------

``layout/lna_core.tcl`` draws both stage cells in Magic, each with its own
``lna_bias``, and ``make layout`` writes ``build/gds/lna_stage1.gds`` and
``build/gds/lna_stage2.gds``. A third cell, ``lna_core``, only places the two
side by side for the picture below (``make layout-png``). Every count and size
sits in a variable at the top of the script, named after the schematic's
device (``stage1(RDQ_w)``, ``stage2(CS_w)``), so a change in ``xschem/`` needs
one edited line there. The model of each de-Q resistor is a variable too
(``stage1(RDQ_model)``), because the two stages use different ones. The column
counts of the two lower blocks (``stage1(Q1_columns)`` and
``stage2(Q3_columns)``) are the script's own floorplan choice.

.. image:: layout.png

Each HBT is the kit's one-emitter npn13G2 cell, and the cells abut, so their
substrate rings merge into one salicided p+ grid inside a substrate contact
frame.

Floorplan
~~~~~~~~~

The lower devices form a compact block, 5 columns by 4 rows for Q1 and 6 by 6
for Q3, with the two cells left over from Q3's full rows placed right of its
middle rows. A TopMetal2 plate covers the block, every emitter rises straight
into it through its own via stack, and the e1 (e2) label sits at the centre of
the plate, where the emitter coil is meant to land. Stage 2's plate is wider
than 30 um both ways, so it has two 2.4 um holes between the emitter landings,
a row above and below the centre, in place of slits (Slt.c).

The cascode devices take two rows above the block and two below it. The row
next to the block is upright and the outer row is upside down, so each pair
faces itself with its collectors and the collector band (c1, c2) lies between
the two rows of the pair, one row away from the emitter plate. The cascode
node (mid, e4) rises from a Metal1 rail over each lower row to Metal3 straps
between the columns, which run through the block to Metal3 rails over the
upper emitters. The straps cross the collector bands, so the bands keep to the
middle of each pair and their via stacks are small (see the design failures).

The reference pair sits left of the lower block in its middle rows, the same
way up as Q1 (Q3), and its emitters reach the plate through a tab. The
start-up diode QD takes the next cell up in the same column, the same way up.
Its collector and base join the pair's collectors on the Metal3 iref strap,
and its emitter reaches the Metal2 nb strap beside it, so it stays off the
plate. Both are quiet DC nodes, so the straps are plain narrow wires. Rb and
Rr lie side by side along the bottom of the cell, both 0.5 um wide and both
along x, starting from iref on the left. Rb ends under the lower base spine,
and nb comes back from Rr's far end under the cell. CN and CF stand left of
the frame, CN's bottom plate joined to the first reference emitter on Metal5.

The cascode-base bypass is eight cmims in each stage, 10 um square in stage 1
and 9.1 um in stage 2, four in a row above the array and four in a row below
it. Each row sits on one Metal5 plate that reaches in over the substrate frame.
Every outer base rail carries a post up to TopMetal1 in each column, and a
TopMetal1 bar over the posts runs the length of the cap row, with a link as
wide as each cap's top plate. The inner rows reach the same bar on TopMetal2.
A post rises from the inner base rail in every column, and a TopMetal2 strap
runs from it straight over the pair's collector band to the post on the outer
rail. The Metal2 straps between the rails join the bases below the band as
well.

The script slides each cap row by up to a column pitch either way to where the
mean bypass path of its caps is shortest. Stage 1's lower row has to stop short
of the collector spine, because RDQ's vcc head lies below the frame there, so
it sits 4.7 um left of centre and its first cap is 5.7 um from the nearest
column.

The collector spine, the divider and the de-Q resistor are on the right, then
the supply caps: the snubber cap at the bottom, the decoupling above it, and
the snubber resistor between them.

The bypass rows sit on the substrate frame, which is the cascodes' AC ground.
The vss pin is on a Metal5 link right of the frame, and a 12 um TopMetal2 bar
runs over the link from the frame's bottom line to its top line. Via stacks
join the bar to each bypass row's Metal5 line just past the row's end (at a
4 um pitch, so the TopMetal1 pads keep 1.8 um apart) and to the link at the
pin. Without the bar the frame reached the pin only through a 0.6 um line and
the 2 um link (see the design failures).

Stage 1's de-Q resistor RDQ (rsil, 1 by 55.9 um) is longer than the array is
tall. A bend would change its value in LVS, so it stands as one straight bar
under the collector spine. Its c1 head sits at the upper band, where one via
stack joins it to the spine, and its vcc head lies 8 um below the frame, where
a TopMetal1 bar reaches the snubber cap's top plate. Stage 2's RQ (rppd, 0.5 by
2.65 um) is short and lies right of the spine, level with the upper band. The
script picks the way by length, so either stage follows a new size by itself.

==================  ============================================================
Net                 Drawn as
==================  ============================================================
b1, b3              Metal1 rail under each lower row, Metal2 spine on the left,
                    a thin Metal3 line down to Rb
e1, e2              a via stack from each emitter to the TopMetal2 plate
mid, e4             Metal1 rail over each lower row, Metal3 straps between the
                    columns, Metal3 rails over the upper emitters
b2, b4              Metal1 rail beside each upper row, Metal2 straps between the
                    columns, a Metal2 spine on the right, a post in every
                    column of each upper row, TopMetal2 straps from the inner
                    rows to a TopMetal1 bar on each outer rail, and links from
                    the bar to the bypass caps
c1, c2              a small stack in each column to a TopMetal1 band between
                    each pair of upper rows, and a TopMetal1 spine right of the
                    frame, 6 um or more from the emitter plate
vcc                 TopMetal1 plates of the supply caps, fed to the divider and
                    the de-Q resistor
iref, nb            a Metal3 strap (iref) and a Metal2 strap (nb) left of the
                    reference pair and the diode, led out to the bias caps and
                    resistors
vss                 substrate frame, Metal5 along its top and bottom, a Metal5
                    link on the right under a 12 um TopMetal2 bar, and the
                    bottom plates of the bypass, decoupling and CF caps
==================  ============================================================

Measured
~~~~~~~~

``signoff run signoff/lna_core.toml`` passes DRC, LVS, extraction, both stage
rows at every corner and the dropped-via fault (SIGNOFF PASS). The sizes are
the cells' bounding boxes in the GDS that ``make layout`` writes, and the
capacitances are the sums over the net pairs of the extracted netlists under
``build/extracted/`` (``make paths``).

===========  ================  ===========  ===================================
Cell         Size (um)         Wiring (fF)  Largest nets (fF)
===========  ================  ===========  ===================================
lna_stage1   134.6 x 88.5      296          b2 77, mid 56, e1 34, c1 34, b1 23
lna_stage2   140.2 x 99.5      364          b4 89, e4 84, e2 56, b3 47, c2 41
===========  ================  ===========  ===================================

The couplings that matter for feedback:

=================  ========  =================  ========
Stage 1            fF        Stage 2            fF
=================  ========  =================  ========
c1 to e1           0.32      c2 to e2           0.19
c1 to mid          6.10      c2 to e4           6.72
b1 to c1           0.06      b3 to c2           0.06
b1 to mid          3.26      b3 to e4           6.50
b1 to e1           5.31      b3 to e2           9.98
c1 to b2           8.65      c2 to b4           10.0
c1 to vss          18.1      c2 to vss          24.0
=================  ========  =================  ========

c1 carries 34 fF of wiring, and 8.7 fF of it goes to b2. The vss bar passes
over the collector spine and adds about 3.4 fF to c1 and 4.4 fF to c2, which
the coils are tuned with. The TopMetal2
straps cross the collector band in every column, and the bar on the outer rail
lies 3.2 um from the band. b2 is held at AC ground by the bypass, so this
loads c1 just like its capacitance to vss. In a scratch copy of the script
without the TopMetal2 straps, ``signoff extract signoff/euclna.toml`` gave
6.4 fF from c1 to b2 and 7.3 fF from c2 to b4, so the straps add about 2.3 fF
to c1 and 2.7 fF to c2 for their shorter paths. Magic reports the body of the
long rsil as a floating net of its own, with 9.9 fF to vss and 0.4 fF to c1.
That net floats in the extracted netlist, so it barely loads c1 there. The
kit's rsil model carries the body's own capacitance to the substrate, 3.9 fF
at each end of this bar (0.3 fF for the old rppd), in the schematic and the
extracted netlist alike. That figure is from an ngspice AC run of the bare device at 1 GHz with
its far end grounded.

Magic extracts no inductance, so the signed netlists add the emitter,
cascode node, bypass and ground wiring. ``make layout`` writes their lengths,
computed from the drawn coordinates, to ``build/gds/paths.txt``, one line a
path, and ``make paths`` (``scripts/path_inductance.py``) inserts them into
the extracted netlists at 1 pH per um of a 2 um strap, each in series with
the resistance of a 2 um TopMetal2 strap of its length (5.5 mohm per um), the
least that any of its metal gives. A device's own emitter path is the one
exception and carries its inductance alone (see the design failure "Stage 1's
noise fit missed"); its 18 to 127 mohm, in parallel over a stage's
devices, would come to 2.3 mohm in stage 1 and 1.7 mohm in stage 2, against
the plate's own 32 and 42 mohm. The emitter path runs
straight along the plate from the label to each emitter's via. The cascode
node path runs along the collector rail to the nearest strap and along it to
the nearest upper row. The bypass path of a cascode device rises straight
from its base to the MIM edge of its side's cap row, an inner row's on its
TopMetal2 strap, and then runs along the bar to the nearest top plate. Each
cap is given the mean path of the devices that it is nearest to, or of the
devices of its nearest column if it is nearest to none, and ``paths.txt``
lists the caps. The ground path of a bypass row runs along its Metal5 line to
the first tap of the vss bar and then down the bar to the pin. The supply
decoupling meets the top row's line just past its tap, so its return to the
pin is the upper half of the bar. A wide run (the vss bar, and the emitter
plate from the pin at its centre to its nearest edge, where the coil's lead
lands) counts as the 2 um strap of the same inductance by Grover's formula
for a flat strip, whose inductance falls only with the logarithm of the
width: the 28 um run of the 12 um bar counts as 18.8 um. The plate's run
carries the whole emitter current only at its edge, so its figure is an upper
bound.

==========================  ===========  ===========  ===========  ===========  =====  ===============
Path (um, max / mean)       Emitter      Reference    Cascode      Bypass       Plate  Ground, top and
                                         emitter      node                             bottom row
==========================  ===========  ===========  ===========  ===========  =====  ===============
lna_stage1 (20 + 20 cells)  16.1 / 11.0  19.2 / 19.2  17.2 / 13.0  12.2 / 7.6   5.7    21.4, 21.0
lna_stage2 (38 + 19 cells)  23.0 / 15.2  22.3 / 22.3  24.0 / 16.7  11.3 / 8.5   7.6    33.3, 28.0
==========================  ===========  ===========  ===========  ===========  =====  ===============

The plate and ground columns are in um of a 2 um strap, as counted.

The bypass figures are over the eight caps of each stage. An outer row's base
lies 1.8 um from the MIM edge and an inner row's 11.3 um. The longest path
belongs to the first cap of stage 1's lower row, which no column reaches
directly. Two of stage 2's emitter lines pass a plate hole by a corner, which
adds less than 0.1 um.

The matching rules of the architecture ask for emitter paths under 10 um. The
compact blocks bring the means to 11.0 um (stage 1) and 15.2 um (stage 2), with
the longest at 16.1 and 23.0 um, and the paths are symmetric about the label at
the plate's centre. Twenty one-emitter cells of 6.3 by 6.7 um cover 844 um2,
while a disc of 10 um radius holds 314 um2, so no placement of these cells
brings every emitter within 10 um of one landing point. Multi-emitter npn13G2
cells, which would shrink the block, were not tried. The item stays open in
``signoff/pending`` (emitter_paths).

Each lower device's emitter has its own branch, so the 20 branches of stage 1
act in parallel (0.45 pH) and, with the plate, add 6.2 pH to Le1 (stage 2:
0.32 pH for 38 branches and 7.9 pH with the plate, on Le2). Counted in series
at the mean path, as an earlier stability bench did, the branches alone would
have added 11 and 15 pH. The two ground rows in parallel put 10.6 pH (stage 1)
and 15.2 pH (stage 2) between the frame and the vss pin. Every path also
carries the resistance of a 2 um TopMetal2 strap of its counted length. Each
lower device gets one line of ``paths.txt`` for its emitter and its collector
together; the extraction lists the devices of an array in no drawn order, so
the lines are given to them in order, which is exact because the devices are
alike. The bypass is eight small caps because of these paths. The earlier 0.25 pF caps resonated at 87 GHz with 13.5 pH of
path, and above that the common-base device saw an inductive base, so mu fell
under 1 between 80 and 100 GHz. A 0.15 pF cap with 7.6 pH, or a 0.125 pF cap
with 8.5 pH, resonates near 150 GHz.

``signoff/euclna.toml`` gives both stage cells their layout and simulates the
netlists of ``build/paths/`` through its ``netlist`` key, so every bench of the
locked configuration runs on the extracted cells with their paths'
inductance; the whole chain table above is that run. The build writes those
netlists again on every ``make paths``, and the planted faults' builds call it
too, so a patched layout script reaches the netlist that is simulated.

Design failures
---------------

Input match at first
  With Le1 = 50 ohm / omega_T = 70 pH and Lb1 = 200 pH, S11 was -10.4 dB and
  Zin 36 - j23 ohm. Lb1 was too small, and the Miller capacitance across the
  input lowers the real part below omega_T Le1. Le1 went to 80 pH and Lb1 up.

Ballast out of reach in rppd
  The per-cell ballast (16 ohm in stage 1) is below the two contact heads of a
  2 um rppd (about 35 ohm), and a narrow rppd can't go below about 100 ohm at
  the minimum length, so the mirrors would have run about 1.9 times high. The
  ballast resistors of ``lna_bias`` are rsil (7 ohm per square, 4.5 ohm of heads
  at 2 um), with their length and width as parameters.

Empty coil in the netlist
  xschem wrote an empty ``.subckt coil`` into lna_outmatch's netlist because the
  coil symbol has no schematic. The symbol is marked ``spice_primitive``.

No coil for lna_outmatch in sign-off
  signoff refused the schematic of lna_outmatch with "has no .subckt coil"
  while the coil model came only through ``[spice] include``. The coil model is
  listed as a cell of the configuration, which serves both the cell and the
  top level.

Netlist with a missing subcircuit
  The machine sets PDK to another kit, and ``export PDK ?=`` did not override
  it, so xschem wrote ``lna_bias IS MISSING`` into the stage netlists and the
  rule still passed. The Makefile sets PDK outright, and the rule fails on any
  missing symbol.

Netlists without lna_bias in an empty environment
  ``env -i`` with only PATH, HOME and PDK_ROOT left xschem without PWD. The
  kit's xschemrc reads it, so its ``source`` failed without a message, the
  project's symbol path was never added, and the stage netlists came out with
  ``lna_bias IS MISSING`` (the rule stopped there). ``xschem/xschemrc`` now
  sets PWD where it is missing, and the Makefile gives an empty HOME a folder
  under ``build/``.

Idle power read before stage 1 had settled
  The first transient read 12.9 mW and a gain of -11 dB. Rb1 (6.2 kohm) charges
  Q1's base through Cin (1.36 pF then) with a time constant near 10 ns, so Q1
  was still off in the idle window at 9 to 11 ns. Cin went down to 0.39 pF with
  Lb1 up to 420 pH (0.08 dB of NF at tt), and the idle window moved to 20 to
  24 ns, where the supply current at tt stays within 0.1%.

Tone gain with a loose time step
  With a 10 ps step limit the transient read the tone gain 0.75 dB under S21.
  With 1 ps it agrees with S21 within 0.05 dB at tt, and the bench keeps 1 ps.

S21 spread of 4.4 dB
  With Le2 = 150 pH, S21 went from 20.7 dB (slow_hot) to 25.1 dB (fast_cold),
  over the 4 dB of the specification's spread goal. The input resistance of
  stage 2 (108 to 183 ohm in parallel form) moves stage 1's gain with fT. Le2
  of 300 pH brought it to 3.2 dB. The ballast of stage 2 had to follow, because
  doubling the coil's DC resistance without it dropped Ic2 from 7.5 to 6.5 mA.

Noise spectrum lost in a swept run
  With more than one frequency, ngspice leaves the integrated noise as the
  current plot and ``wrdata`` found no ``inoise_spectrum``. The deck selects
  ``noise1`` before writing.

Le2 of 120 pH
  It gave more gain, but the current peak for a 0.15 V tone at in2 (about
  9 mA) went over the 7.5 mA bias.

npn13G2 ring merged with the substrate frame
  The vss frame first abutted the outer rings of the array, and the kit's deck
  then asked for 0.2 um of pSD around the whole merged Activ (npnG2.c). The
  frame now keeps 0.22 um clear of the rings, and their pSD still overlaps.

A resistor cell shared by both stages
  Both dividers have the same lengths, so Magic made one rppd cell for the
  pair, and the second GDS that it wrote lost that cell's pSD. Stage 2's
  divider then vanished from LVS. Each stage now gets cells of its own.

Bypass caps too close
  With the tiles of the first drawing abutting, the TopMetal1 plates of
  neighbouring bypass caps came 1.2 um apart (TM1.b asks 1.64 um). The caps now
  stand in rows at a pitch that leaves their plates 2.6 um apart.

Output fed back through the emitter wiring
  The first drawing ran the emitter fingers and a TopMetal2 rail close to the
  collector fingers, with about 11 fF from c2 to e2 and 14 fF from c2 to e4.
  Charge put on the emitter comes out at the collector through the common-base
  device, so that coupling is positive feedback around stage 2. With the
  extracted stage cells in the whole chain, mu fell to 0.974 at 60 GHz at tt
  (``signoff sim signoff/euclna.toml sparam --corner tt`` on a scratch copy
  whose configuration gave both stage cells their layout). Dropping the rail,
  narrowing the fingers, turning every second tile upside down and lifting the
  collector stacks away from the emitter pads brought c2 to e2 to 3.1 fF and c2
  to e4 to 8.7 fF, and mu to 1.061 at tt, 1.064 at fast_cold and 1.070 at
  slow_hot in the same kind of run. S21 read 21.9 dB at tt there, and S22
  -6.6 dB, which misses its row.

Emitter spine at one side of a tall array
  The first drawing put the lower cells in tiles up a tall array with the
  emitter spine at one side. The paths from the label ran 7 to 54 um (mean
  30 um) in stage 1 and 6 to 66 um (mean 35 um) in stage 2, which is 30 to
  60 pH in series with an 80 pH Le1 at about 1 pH per um of narrow line.
  The lower devices now form a compact block under a plate with the label at
  its centre (means of 11.0 and 15.2 um).

Emitter plate too wide for the deck
  Stage 2's plate is 33.9 by 36 um, and the kit's deck asks for slits in any
  TopMetal2 wider than 30 um both ways (Slt.c). Two 2.4 um holes between the
  emitter landings, a row above and below the centre, break every 30 um square,
  and the straight emitter lines pass them.

Jogs from a post off the grid
  A post centred off the 0.01 um grid grew TopMetal1 with 0.005 um steps beside
  the wire that met it, and TM1.b flagged the notches at CF's iref link. Post
  centres and the wires that meet them are now on a 0.01 um grid.

Top row of Q3 left off the base spine
  In stage 2 the lower base spine first ended at the coupling cap's feed, below
  the top row's rail, and LVS found one npn13G2 base on a net of its own. The
  spine now runs to the top row's rail in both stages.

Collector band next to the cascode node
  The first bands had collector stacks 1.5 um wide over the whole band, a 4 um
  TopMetal1 band and Metal1 joins as wide as the cell's collector (1.85 um). c2
  to e4 read 12.9 fF, over the 9 fF we allow, because the e4 straps run between
  the stacks and under the band. A side extraction with the stacks left out
  (not kept), which leaves only the TopMetal1 band and spine on c2, read
  3.0 fF, so most of it sat on the collector metal under the band. One 1 um
  stack at the middle
  of the band, a 1.7 um band, 0.6 um joins and the upper emitter rails moved to
  the base side of the pads brought c2 to e4 to 6.8 fF and c2 to vss from 25.1
  to 19.9 fF, and the whole chain's mu at tt from 1.062 to 1.069.

Output match tuned with the shared supply inside it
  With one vcc node for both stages, Lc1 and Lc2 closed a loop through the
  decoupling around stage 2 (finding 22 of the design review), and the output
  match had been tuned with that loop in it. Once vcc1 and vcc2 were split,
  each on its own bond, S22 read about -6 dB at tt (sparam bench, schematic).
  The L-section was retuned for
  the separate supplies (now 63 fF and 900 pH) and Lc2 with it.

Supply bond resonance
  Each 0.5 nH bond resonates with its stage's decoupling near 5 GHz. Undamped,
  that resonance turned the input negative once vss had a few pH to the bench's
  ground (a scratch stability deck on the schematic, not kept). A snubber of 4 pF in series with 12 ohm of rsil across each stage's
  decoupling damps it.

mu of 0.64 with 10 pH under vss
  A scratch stability deck on the separate supplies (schematic, not kept, the
  forerunner of ``make stability``) found mu at 0.64
  with 10 pH from vss to the bench's ground. The inductance is shared by the
  input loop and the stages' returns, so it feeds the output back to the input
  with a loop gain that grows with the chain's gain. Le2 went from 300 to
  450 pH, which takes gain out of stage 2, and the output was matched again.
  With the later changes below, mu holds 1.19 up to 15 pH (``make stability``,
  extracted).

Compression in stage 2
  With only Lc1 and stage 2's input at c1, stage 2 took nearly all of Q1's
  signal current and compressed first, and the transistor chain's input P1dB
  at fast_cold fell short of the -22 dBm goal (a scratch P1dB deck on the
  schematic, not kept). A de-Q resistor at c1 (first rppd, now 400 ohm of
  rsil) holds c1 near 100 ohm and sets how hard Q3 is driven.

Reference base without its bypass
  CN, the cmim from the mirror's reference base to e1, was taken out because it
  slowed the start-up and seemed to do nothing at 24 GHz. ``make p1db`` on the
  extracted cells then read -27.6 dBm at fast_cold, against -18.6 dBm with it
  (the table of that run was not kept): without CN the
  reference cells rectify the swing on e1, their Vbe falls and the mirror
  starves the RF device. CN came back.

Inrush at power-up
  With CN back, Rr and CN charged the reference base in about 8 ns while iref
  and the RF base rose in about 3 ns, so the RF device turned on before its
  reference and drew up to 170 mA in the tran bench (extracted cells). The start-up diode QD
  (collector and base on iref, emitter on the reference base) conducts only
  then, about 40 mV across it in operation, and lets the reference base follow
  iref. The tail current settles by 24 ns (tran bench, extracted).

S21 spread of 4.77 dB on the extracted cells
  The first whole-chain run on the extracted cells (``signoff run
  signoff/euclna.toml``) spread S21 by 4.77 dB over the five corners. The de-Q at c1 went from rppd to rsil, whose rise with
  temperature offsets the fall of fT at 125 C, and Lc1 went to 230 pH, which
  puts the c1 tank a little above the band, where its slope works against fT.
  The spread came to 1.94 dB over the corners (whole chain table above).

Bypass caps resonating at 87 GHz
  Four 0.25 pF caps a stage with the drawn bypass path (13.5 pH) resonated at
  87 GHz, and the common-base device saw an inductive base above that, so mu
  fell under 1 between 80 and 100 GHz in ``make stability`` (extracted). Eight caps of
  0.15 pF (stage 1) and 0.125 pF (stage 2), each with its own short path,
  resonate near 150 GHz.

mu under 1 near 80 GHz
  Above 60 GHz the output is almost reactive, and the cascode bases' wiring,
  which Magic does not extract, took mu to 1.006 at 83 GHz at fast_cold on the
  bench's ground and under 1 with 5 pH under vss (``make stability``,
  extracted). A high-frequency load of
  50 ohm behind 40 fF at rfout, with the L-section retuned, brought mu over
  the whole 1 to 100 GHz range to 1.19 or more.

Idle power read while the bias still moved
  With the earlier, shorter start the two idle windows differed by more than
  0.5% at some corners (tran bench, extracted): the self-heating of the power-up current was still
  cooling off. The windows moved to 24 to 28 and 28 to 32 ns, and the
  tones to 32 ns, in both the tran bench and the P1dB bench.

Time steps that disagree below 0.5 ps
  On an earlier circuit, ``make timestep`` (extracted) read the gain at -25 dBm within
  0.02 dB between 1 and 0.5 ps but 0.9 dB lower at 0.25 ps, with P1dB at
  -31 dBm. That circuit changed (reference bypass, start-up diode, de-Q at c1)
  before the cause was traced. On the current circuit the gains and Vce agree
  within 0.1 dB and 10 mV from 1 ps, so the tran bench keeps 1 ps, but the
  P1dB of ``make p1db`` still moves by 0.20 and 0.34 dB at each halving
  (-21.33, -21.53 and -21.87 dBm at fast_cold). Beyond -22 dBm the output
  power falls with the drive and the finer steps read it lower, so the heavy
  compression is where the step matters. No step is chosen for ``make p1db``
  yet; ``signoff/pending`` lists it. The model's transients behave alike
  (``make timestep``, fast_cold): its P1dB reads -21.56 and -21.84 dBm at 1
  and 0.5 ps, and at 0.25 ps stage 2's output already falls at -17 dBm, so
  its fitted range holds only 0.95 dB of compression and the bench stops.
  Spectra of c1 and rfout at -17 and -11 dBm hold no tone other than the
  harmonics at either step (scratch script on the 0.5 and 0.25 ps runs), so
  the finer step does not show an oscillation; the fundamental itself comes
  out lower. The model bench run with its ``--step`` and ``--method`` options
  through a scratch configuration that includes ``signoff/euclna.toml`` (not
  kept) reads -21.54, -21.70 and -23.03 dBm with gear at 1, 0.5 and 0.125 ps,
  and -23.11 dBm with trap at 0.125 ps; at 0.25 ps the stage-2 fit refuses
  the data with either method. The chain's gain at -20 dBm still moves by
  0.2 dB between 0.25 and 0.125 ps with either method, so even 0.125 ps is not
  converged, and ``.options trtol=1`` or ``reltol=1e-4`` at 1 ps leaves every
  level within 0.03 dB of the default: the error control does not see what
  the step limit changes. At 0.125 ps the model bench takes about 13 min a
  corner, against the 3 min it is allowed.

Model compressing early with a free gain
  The first cascade read P1dB at -19.62 dBm at tt against -18.48 dBm from
  ``make p1db`` (model bench, extracted). The soft Rapp curve of stage 1
  (smoothness 0.58) bought its fit at the upper levels with a gain 0.2 dB
  over the small-signal one, so the fitted stage was already compressed at
  -40 dBm. Each curve now holds the gain of its -40 dBm level, and the P1dB
  reads -18.76 dBm.

Bias still moving when a level was read
  Eleven levels held for 72 periods each read the chain's gain at -18 dBm
  0.4 dB and at -14 dBm 1.3 dB under a run with 400-period holds (scratch
  decks at tt, extracted, not kept). After a step from -40 to -19 dBm the gain dips by
  1.7 dB and takes about 200 periods to settle within 0.1 dB. The model now
  holds each level for 160 periods in one transient per stage, with fewer
  levels, and prints what the gain still moves over the last 16 periods.

Stage 2's fit running off past saturation
  With a level whose output had already fallen in the fitted range, the
  Levenberg-Marquardt fit of stage 2 ran its smoothness towards zero and
  stopped without a result (model bench, tt, extracted). The fitted range now ends
  before any level whose output is not above the one before, and before a
  gain that rises again.

Model's chain noise figure 0.7 dB
  The reference noise figure of the whole chain read 0.71 dB at tt against
  2.30 dB from the noise bench (model bench and noise bench, extracted). The tone source in series with port 1 was
  written as V = v(drive_ac) + tone, so it doubled the AC drive and .noise
  referred the noise to twice the EMF. The tone source is now the tone alone,
  and the two agree within 0.001 dB.

Stage 1 expanding with Le2 shorted
  Under the planted fault, stage 2's input loads c1 heavily at small signal
  and less as it saturates, so stage 1's gain to c1 rises by 2.5 dB at heavy
  drive and the Rapp fit refused the data (model bench, tt and fast_cold, in
  a copy with the fault's patch, extracted). A crash is no catch, so the model now takes
  a stage that never compresses by 1 dB as a straight line within the drive
  it saw, and ends a fit where the gain rises again.

A +2 dBm level failing the transient
  A top level of +2 dBm for stage 1 stopped ngspice with "timestep too small"
  in a stage-2 HBT (model bench, tt, extracted). The top level is -3 dBm, which still
  takes stage 1 past 3 dB of compression at every corner.

Stage 1 oscillating near 105 GHz on its ground path
  The first path netlists hung each bypass row on its own Metal5 line to the
  vss pin, 37 to 58 um of narrow line (about 40 pH a row), with the rest of
  the cell's vss at the pin. The tran bench at tt then read 16.9 dB of tone
  gain against 18.5 dB of S21 and 18.29 mW against 18.70 mW, and rfout carried
  4 mV at 105 GHz in the idle window (tran bench at 1 and 0.25 ps, extracted,
  scratch netlists with one stage's ground path at a time, not kept). Stage
  1's cascode base saw the row's inductance behind its bypass. The model was
  wrong in one point: the rows sit on the substrate frame, which is also the
  HBTs' substrate and the local ground, so the long path lies between the
  frame and the pin. With that model the oscillation went, but the frame still
  reached the pin only through a 0.6 um line and the 2 um link, 17 pH (stage
  1) and 25 pH (stage 2), and S21 rose to 20.5 dB at tt while S22 fell to
  -6.4 dB at slow_hot (sparam bench, extracted). A 12 um TopMetal2 vss bar over
  the link, tied to both rows' lines and the link, shortened the narrow part
  of the path, and Lc2 went from 320 to 310 pH to centre S22 over the
  corners. The review of this change then counted the bar by Grover's formula
  rather than narrowed in proportion to its width (10.6 and 15.2 pH from
  frame to pin, not 3.6 and 6.1 pH) and put the supply decoupling at the top
  row's tap, where it is drawn, rather than at the pin. With that count S21
  at tt fell from 18.56 to 18.00 dB and S11 from -17.1 to -15.8 dB, and Lb1
  went from 420 to 390 pH, which brings S21 at tt back to 18.05 dB (sparam
  bench at the five corners, extracted).

Two inductors in parallel
  With the two rows' ground paths written as two inductors between the same
  two nodes, the operating point had a loop of zero-volt branches. ngspice
  fell back on gmin stepping, S21 read -62 dB at tt and the hot corners failed
  (sparam bench, extracted). Every path now carries the resistance of its
  metal in series (see the next note), so each row keeps its own line and
  bar, as drawn.

A mode between the two grounds near 100 GHz
  With vss1 and vss2 joined only by the substrate (then 7.4 kohm) and each on a
  20 pH bond, mu fell to 0.57 at 99.7 GHz with rfin on the bench's ground and
  rfout on vss2, and to 0.86 the other way round, at fast HBTs with slow
  passives, 1.4 V and 125 C (``make stability``, extracted). With both ports on
  the bench's ground it held at 1.022 (97 GHz). A resistor between the pins
  damps it: 1 kohm left 1.106, and 200 or 500 ohm brought every arrangement
  with each pin on its own path to 1.18 or more at every corner up to 30 pH
  (``signoff sim tb/stability.toml`` with ``--at rsub=...`` standing for the
  resistor). Rgnd is 500 ohm of rppd.

Le2 fault's model bench past 30 minutes
  With Le2 shorted in the top level (the planted fault), the model bench at
  slow_hot had not finished after 30 minutes and the fault counted as no
  catch (``signoff run signoff/euclna.toml``, faults step). One nanosecond of
  its tone transient took 52 s against 4.8 s without the fault, with the same
  step and about the same Newton iterations, and ``rusage`` put 34 of the
  38 s in the matrix factorisation. Without the path inductors it took 1.9 s.
  The paths were pure inductors of 1 to 60 pH, and the loops they close with
  the extracted capacitances make the matrix hard to factor. Each path now
  carries the resistance of a 2 um TopMetal2 strap of its length in series,
  which a drawn path has at the least: the same nanosecond takes 2.5 s with
  the fault and 2.5 s without it, the faulted model bench at slow_hot takes
  115 s, and the signed figures move by 0.03 dB at most (sparam bench at the
  five corners, extracted). A device's own emitter path has since lost its
  resistor again (next note), and the faulted model bench at slow_hot now
  takes 230 s (faults step of ``signoff run signoff/euclna.toml`` on commit
  f45db84), against 115 s with every resistor.

Stage 1's noise fit missed
  With the resistors on every path, the model bench stopped at
  slow_hot_fast_passives with "stage 1 noise at 25.625 GHz: the fit misses a
  noise factor by 0.0033" (``signoff run signoff/euclna.toml``, in CI). The
  noise factors of a linear two-port fit Fmin, Rn and Yopt exactly, and the
  fit allows a miss of 0.1% of F before it calls the input garbled. With a
  resistor of 18 to 127 mohm on both the emitter and the collector of each
  device, ngspice's .noise of stage 1 missed by 0.035% to 0.12% of F at the
  five corners even with the resistors made noiseless, and stage 2's by under
  1e-9. A pivot of a tenth of its column (0.082% at slow_hot_fast_passives,
  five times slower) or the resistors as current-controlled sources (0.038% to
  0.155%) did not cure it. Without the resistors on the emitter paths the miss
  is 5e-12 to 2e-9 at every corner, and without those on the collector paths
  6e-7, but then the model bench's tones at slow_hot_fast_passives ran past 16
  minutes against 5. So a device's emitter path carries its inductance alone,
  the model bench at slow_hot_fast_passives takes 5 minutes, and its figures
  are those of the netlist with every resistor (S21 15.97 dB, P1dB -15.18
  dBm). The resistors that stay are noisy: their noise adds 0.008 dB to
  stage 1's noise figure from 50 ohm at 24.125 GHz and tt. Each miss was read from the stage deck of the
  model bench, run on copies of the path netlists.

Model fit refused at tt and fast_cold
  On the path netlists the model bench stopped at tt and fast_cold with "the
  output compresses by only 0.85 dB" (``signoff run signoff/euclna.toml``,
  extracted). Stage 2's output now saturates within 2 to 3 dB of drive, and
  with levels 3 dB apart its output fell after the last level that had
  compressed by under 1 dB, so the fit had too little compression to use. The
  stage transients then stepped through nine levels, stage 2's 1 to 2 dB apart
  on its knee (-40, -24, -22, -20, -19, -17.5, -16, -12 and -8 dBm). A
  seven-level set that kept 3 dB steps below -20 dBm fitted, but with only two
  compressed levels at fast_cold it read -24.0 dBm there against -21.92 dBm
  from ``make p1db``; the nine levels read -22.40 dBm. With Lb1 at 390 pH the
  nine levels stopped at tt again, with "the output compresses by only 0.81
  dB" (``signoff sim signoff/euclna.toml model --corner tt``, extracted). The
  transients now step through eleven levels: stage 2's 1 dB apart from -20 to
  -16 dBm (-40, -24, -22, -20, -19, -18, -17, -16, -14.5, -12 and -8 dBm), and
  stage 1's with -13 and -9 dBm added.

Ground condition wider than S21 and S22 allow
  The datasheet and README allowed 30 pH from each ground pin to the
  assembly's ground on its own path and 10 pH with both pins on one path, the
  limits of mu alone. ``make stability`` prints S21 at 10 pH only and reads no
  S11 or S22, so no run had shown the rest. With the RF ports on the bench's
  ground, S21 at 24.125 GHz read 14.55 and 13.90 dB at
  slow_hot_fast_passives with 20 and 30 pH on each pin, and 14.85 dB at
  slow_hot and 15.00 dB (14.998) at slow_cold with 30 pH (``signoff sim
  tb/stability.toml separate --corner CORNERS --samples 0 -j 1 --at
  lvss=10p,20p,30p`` at the five locked corners and fast HBTs with slow
  passives, 1.4 V, 125 C, extracted). The ground path sits in series with Le1
  and Le2 and degenerates both stages further. With both pins on one 10 pH
  path, S22 over 24.0 to 24.25 GHz reached -7.42 to -7.84 dB at fast HBTs
  with slow passives at the four ends of supply and temperature (the shared
  bench at that crossing with ``--at vdd=1.4,1.6 --at temp=-40,125 --at
  lvss=5p,10p``, S11 and S22 read from the run folders' port waves with
  ``euclna.stability.read_network``): the shared path's mode that goes
  unstable at 15 pH already pulls the output match. The specification sets
  no ground inductance, so the documents now give 10 pH a pin and 5 pH
  shared. At those, the same benches at the five locked corners and at fast
  HBTs with slow passives, 1.4 V, 125 C read S21 at 24.125 GHz of 15.25 dB or
  more, S11 of -12.3 dB or less, S22 of -9.8 dB or less and mu of 1.187 or
  more, with separate paths of 10 pH, a shared path of 5 pH (also at the
  crossing's four ends), both mixed port returns at 10 pH, and the ports on
  the pins with 30 pH a pin or 10 pH shared. At slow HBTs with fast
  passives, 1.4 V and -40 C, the grid's lowest S21, 10 pH a pin leaves S21 at
  15.02 dB. With one port on a pin and the other on the bench's ground, 30 pH
  a pin read 14.35 dB at slow_hot_fast_passives (rfout on vss2). The noise
  bench was not run with the pins lifted.

P1dB open item blamed the time step
  The datasheet, the README and the pending row p1db_timestep said that the
  P1dB figures at fast_cold moved with the time step and might be high by
  0.9 dB or more. Every large-signal deck runs at ngspice's default Newton
  tolerance (reltol 1e-3; neither the decks nor signoff's header set it), and
  a review of the open item traced the movement to that tolerance rather
  than to the step. Halving the step at a loose tolerance shows that the
  figures are not converged, and it does not bound their error, so the
  documents now name the tolerance and no longer give a bound. No run of the
  project at a tighter tolerance has been made yet, and p1db_timestep stays
  open with its figures.

Side bench tables
-----------------

``make crossings``, ``make stability``, ``make p1db``, ``make model`` and
``make timestep`` run outside CI on the extracted stage cells and write the
tables that follow, misses included, to ``doc/crossings.rst``,
``doc/stability.rst``, ``doc/p1db.rst``, ``doc/model.rst`` and
``doc/timestep.rst``. Each table says how it was run. They are generated files:
their scripts in ``scripts/`` write them, and they are included here unedited.

.. include:: crossings.rst

.. include:: stability.rst

.. include:: p1db.rst

.. include:: model.rst

.. include:: timestep.rst
