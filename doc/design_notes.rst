Design notes
============

euclna is two npn13G2 cascode stages between 50 ohm ports. Stage 1 is matched
for noise and power at once by inductive emitter degeneration. Stage 2 is
degenerated too, so its gain is set by a coil and not by a resistor, and an
L-section brings its collector to 50 ohm. Every figure below is from the
schematic netlists that ``make netlists`` writes, and names the command that
made it.

Stage 1
-------

``make zopt`` sweeps the current per one-emitter cell (0.10 to 0.50 mA) and the
cell count N1 (8 to 32) at tt, 27 C and 1.5 V. Each point is a common-emitter
array under a cascode array of the same size, so the Miller effect on Cbc is as
in the cell. The noise parameters come from ``.noise`` at 24.125 GHz with seven
noiseless source terminations, so the VBIC base shot noise is included, fitted
to F(Ys) = Fmin + Rn / Gs abs(Ys - Yopt)^2 by linear least squares. fT is
abs(h21) x 15 GHz. The table lands in ``build/zopt/zopt.txt``.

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
gives 41 ohm, and trade the rest for noise and gain. Lb1 (420 pH) and Cin
(0.39 pF) cancel the reactance.

The cascode has the same 20 cells as Q1, so both run at the same density. Its
base sits at 0.95 vcc on an rppd divider (750 ohm over 14.3 kohm, 0.1 mA), and
its bypass is five 0.25 pF cmims, one beside each group of four cascode cells.
The mirror is ``lna_bias`` with Rb1 = 6.2 kohm and Rr = 10 Rb1. Its per-cell
emitter ballast is 20 x 0.81 ohm = 16.2 ohm, the DC resistance of the 80 pH
coil times N1.

Stage 2
-------

Q3 is 38 cells at 0.2 mA each (7.5 mA from the 0.40 mA reference through the
two-cell mirror) and Q4 is 19 cells. The cascode output loss at 24 GHz grows
with its cell count (5.3 mS for 38 cells, 3.0 mS for 19), and with 38 cells it
held the stage gain near 1.66 with S22 matched. Le2 is 300 pH. With the
transit-time phase of the model (about 60 degrees at 24 GHz) the input of Q3
looks like 30 - j78 ohm in series form through Cc, not omega_T Le2, and the
larger coil halves how far the whole chain's gain follows fT over the corners.
The de-Q rppd across Lc2 (0.8 kohm) is a trim only. Moving it by 10% moves S21
by 0.05 dB at tt (``signoff sim signoff/euclna.toml sparam --corner tt`` with
the netlist edited by hand, not kept).

lna_outmatch is a series cmim of 92 fF from c2 to rfout and a 500 pH shunt coil
at rfout. With Lc2 (225 pH) at c2 as the shunt arm, 50 ohm is lifted to about
120 ohm, and Q4 sees about 87 ohm with the loss of Lc2. The shunt coil also
gives rfout a DC path to ground.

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
     - parallel resistance of node c1 from a current probe: Lc1, stage 2's
       input and Q2's own output together, so it reads lower than Lc1 and
       stage 2 alone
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
CORNER`` and the same for stage2, on the schematic.

======================  ========  ========  ========  ==========  =========  =============  ==========  ========  ========  ==========
Corner                  Ic1 (mA)  Vce1 (V)  S11 (dB)  Gain1 (dB)  rc1 (ohm)  Re Zopt (ohm)  NFmin (dB)  Ic2 (mA)  Vce3 (V)  Gain2 (dB)
======================  ========  ========  ========  ==========  =========  =============  ==========  ========  ========  ==========
tt                      3.98      0.61      -21.1     18.82       89         63.8           1.81        7.48      0.57      1.20
slow_hot                5.14      0.57      -14.8     17.22       84         56.3           2.96        9.48      0.51      1.68
slow_cold               3.08      0.45      -17.2     18.57       89         60.8           1.69        5.79      0.42      1.57
fast_cold               3.13      0.66      -17.2     19.11       91         71.2           1.15        5.91      0.63      0.06
slow_hot_fast_passives  5.13      0.57      -15.9     16.29       75         55.8           3.03        9.43      0.52      0.97
======================  ========  ========  ========  ==========  =========  =============  ==========  ========  ========  ==========

The resistance at c1 stays at 75 ohm or more, above the 64 ohm that keeps
stage 2's noise small. Re[Zopt] at rfin lies from 56 to 71 ohm, so the 50 ohm
port is slightly off the noise optimum. At tt the 50 ohm termination of the
source pull reads 1.85 dB with the output at c1, 0.04 dB over NFmin. The
resistance at c2 reads 103 to 128 ohm (116 ohm at tt), and the lowest Vce4 is
0.86 V at slow_hot_fast_passives.

Both benches will also run in the layout configuration on the extracted cells,
where only the two stage cells are listed. ``tb/chain.spice`` therefore
includes the coil model and lna_outmatch itself, and signoff drops those copies
where they are listed cells. The inner probes ``xdut.x1.mid`` and
``xdut.x2.e4`` need those nets labelled in the layout. A missing label stops the
bench with an ngspice error, so the bench fails rather than passing unseen.

Whole chain
-----------

``signoff run signoff/euclna.toml`` on the schematic gives:

==========  ========  =======  ========  ========  =====  ==========  ===========
Corner      S21 (dB)  NF (dB)  S11 (dB)  S22 (dB)  mu     tone (dB)   Vce max (V)
==========  ========  =======  ========  ========  =====  ==========  ===========
tt          22.63     1.64     -20.9     -16.2     1.15   22.65       1.20
slow_hot    20.26     2.75     -14.5     -12.3     1.16   20.25       1.07
slow_cold   21.77     1.54     -16.7     -13.7     1.15   21.78       1.19
fast_cold   23.49     1.05     -18.9     -14.6     1.14   23.52       1.30
==========  ========  =======  ========  ========  =====  ==========  ===========

The S21 spread is 3.23 dB and the supply power at tt is 18.7 mW. Over ten
mismatch samples at tt S21 lies from 22.43 to 22.78 dB.

The amplifier is close to unilateral (S12 near -56 dB in band), so mu is about
1 / abs(S22). Below 15 GHz the 5 ohm series resistance of the 500 pH output
coil sets abs(S22) and mu sits near 1.22. Near 60 GHz the output is almost
reactive and mu falls to 1.14. A stronger de-Q across Lc2 (about 400 ohm)
raises the lowest mu to 1.21 at a cost of 0.6 dB of S21 (same kind of hand-edited
run, not kept). It is left for the stability work, because it also makes gain
follow rppd more closely.

Layout
------

``layout/lna_core.tcl`` draws both stage cells in Magic, each with its own
``lna_bias``, and ``make layout`` writes ``build/gds/lna_stage1.gds`` and
``build/gds/lna_stage2.gds``. A third cell, ``lna_core``, only places the two
side by side for the picture below (``make layout-png``). Every count and size
sits in a variable at the top of the script, named after the schematic's
device, so a change in ``xschem/`` needs one edited line there.

.. image:: layout.png

Each HBT is the kit's one-emitter npn13G2 cell, and the cells abut, so their
substrate rings merge into one salicided p+ grid. The grid is cut into tiles,
one per cascode bypass cap. A tile holds the lower devices (one row in stage 1,
two in stage 2) under a row of upper devices, and each lower device sits
straight below its cascode device, so the cascode node (mid, e4) is a Metal2
strap of about 5 um in each column. A thin Metal3 bus joins the columns of a
tile, and a spine on the right joins the tiles. Every second tile is drawn
upside down, so that neighbouring tiles meet collector row to collector row and
emitter row to emitter row. The two reference devices take the first lower row
of the first tile, left of column 0, the same way up as the RF devices there.

==================  =====================================================
Net                 Drawn as
==================  =====================================================
b1, b3              Metal1 rail under each lower row, Metal2 and Metal3 spine on the left
e1, e2              stacks from each emitter up to TopMetal2 fingers over the lower rows, joined by a spine left of column 0
mid, e4             Metal2 strap in each column, Metal3 bus and spine
b2, b4              Metal1 rail under each upper row, Metal2 spine on the right, a link to each bypass cap
c1, c2              stacks from each collector up to TopMetal1 fingers over the upper rows and a spine on the right
vss                 substrate contact frame around the array, tied to a Metal5 plane under every cap
==================  =====================================================

Rr and Rb lie side by side along the bottom, with the same width and
direction, and Rb ends under the lower base spine. The bypass caps stand in a
column right of the array, one beside each tile, and the divider and the
supply decoupling follow to the right.

The figures below come from ``make layout`` and ``signoff run
signoff/lna_core.toml`` (DRC, LVS and capacitance extraction pass on both
cells). Sizes are the cells' bounding boxes, and the capacitances are the sums
over each net in the extracted netlists under ``build/signoff/lna_core/``,
coupling included.

===========  ================  ===========  =========================================
Cell         Size (um)         Wiring (fF)  Largest nets (fF)
===========  ================  ===========  =========================================
lna_stage1   140.1 x 81.9      221          mid 55, b2 51, e1 48, c1 37, b1 27
lna_stage2   148.6 x 93.1      282          e4 73, e2 73, b3 54, b4 50, c2 35
===========  ================  ===========  =========================================

Magic extracts no inductance, so the stability bench has to add the emitter
and bypass wiring. The emitter paths are longer than we wanted. Measured along
the TopMetal2 from each emitter to the middle of the emitter spine, where the
port is labelled, they run from 7 to 54 um (mean 30 um) in stage 1 and from 6
to 66 um (mean 35 um) in stage 2. Every emitter reaches the TopMetal2 straight
up through its own stack, and the paths share fingers 5.2 um wide and a spine
3 um wide. They can't all stay under 10 um, because 20 one-emitter cells at
6.3 by 6.71 um cover about 850 um2, and with the cascode cells interleaved about
twice that. From each cascode base along its rail, spine and link to the edge
of its bypass cap's top plate, the paths run from 16 to 34 um (mean 25 um) in
stage 1 and from 19 to 44 um (mean 32 um) in stage 2.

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
  With the tiles abutting, the TopMetal1 plates of neighbouring bypass caps came
  1.2 um apart (TM1.b asks 1.64 um). The tile pitch is now at least the cap's
  side plus 1.3 um.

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

