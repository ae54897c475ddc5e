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

Both benches also run in the layout configuration on the extracted cells,
where only the two stage cells are listed, and each has a row there
(stage1_match and stage2_gain). ``tb/chain.spice`` therefore includes the coil
model and lna_outmatch itself, and signoff drops those copies where they are
listed cells. The inner probes ``xdut.x1.mid`` and ``xdut.x2.e4`` need those
nets labelled in the layout, which they are. A missing label stops the bench
with an ngspice error, so the bench fails rather than passing unseen. On the
extracted cells, ``signoff sim signoff/lna_core.toml stage1 --corner tt``
reads S11 -16.6 dB, a stage gain of 20.0 dB, rc1 105 ohm, Re[Zopt] 58 ohm and
NFmin 1.98 dB, and the stage2 bench reads a gain of -0.05 dB. The same runs
with ``--schematic`` (no wire estimates) read -25.9 dB, 16.1 dB, 96 ohm,
72 ohm, 1.75 dB and 0.46 dB.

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
                    link on the right and the bottom plates of the bypass,
                    decoupling and CF caps, all one plate
==================  ============================================================

Measured
~~~~~~~~

``signoff run signoff/lna_core.toml`` passes DRC, LVS, extraction, both stage
rows at every corner and the dropped-via fault (SIGNOFF PASS). The sizes are
the cells' bounding boxes in the GDS that ``make layout`` writes, and the
capacitances are the sums over the net pairs of the extracted netlists under
``build/signoff/lna_core/netlists/``.

===========  ================  ===========  ===================================
Cell         Size (um)         Wiring (fF)  Largest nets (fF)
===========  ================  ===========  ===================================
lna_stage1   134.6 x 88.5      288          b2 76, mid 56, e1 34, c1 31, b1 23
lna_stage2   140.2 x 99.5      355          b4 89, e4 84, e2 56, b3 47, c2 37
===========  ================  ===========  ===================================

The couplings that matter for feedback:

=================  ========  =================  ========
Stage 1            fF        Stage 2            fF
=================  ========  =================  ========
c1 to e1           0.40      c2 to e2           0.22
c1 to mid          6.10      c2 to e4           6.72
b1 to c1           0.06      b3 to c2           0.06
b1 to mid          3.26      b3 to e4           6.50
b1 to e1           5.31      b3 to e2           9.98
c1 to b2           8.71      c2 to b4           10.0
c1 to vss          14.7      c2 to vss          19.6
=================  ========  =================  ========

c1 carries 30.5 fF of wiring, and 8.7 fF of it goes to b2. The TopMetal2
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

Magic extracts no inductance, so the stability bench has to add the emitter,
cascode node and bypass wiring. ``make layout`` writes their lengths, computed
from the drawn coordinates, to ``build/gds/paths.txt``. The emitter path runs
straight along the plate from the label to each emitter's via. The cascode
node path runs along the collector rail to the nearest strap and along it to
the nearest upper row. The bypass path of a cascode device rises straight
from its base to the MIM edge of its side's cap row, an inner row's on its
TopMetal2 strap, and then runs along the bar to the nearest top plate. Each
cap is given the mean path of the devices that it is nearest to, or of the
devices of its nearest column if it is nearest to none, and ``paths.txt``
lists the caps.

==========================  ===========  ===========  ===========  ===========
Path (um, max / mean)       Emitter      Reference    Cascode      Bypass
                                         emitter      node
==========================  ===========  ===========  ===========  ===========
lna_stage1 (20 + 20 cells)  16.1 / 11.0  19.2 / 19.2  17.2 / 13.0  12.2 / 7.6
lna_stage2 (38 + 19 cells)  23.0 / 15.2  22.3 / 22.3  24.0 / 16.7  11.3 / 8.5
==========================  ===========  ===========  ===========  ===========

The bypass figures are over the eight caps of each stage. An outer row's base
lies 1.8 um from the MIM edge and an inner row's 11.3 um. The longest path
belongs to the first cap of stage 1's lower row, which no column reaches
directly. Two of stage 2's emitter lines pass a plate hole by a corner, which
adds less than 0.1 um.

``make stability`` puts about 1 pH per um of these means in series with every
bypass cmim of the extracted cells (``doc/stability.rst``), and that is why
the bypass is eight small caps. The earlier 0.25 pF caps resonated at 87 GHz
with 13.5 pH of path, and above that the common-base device saw an inductive
base, so mu fell under 1 between 80 and 100 GHz. A 0.15 pF cap with 7.6 pH,
or a 0.125 pF cap with 8.5 pH, resonates near 150 GHz.

With vss on the bench's ground, mu now stays above 1 at every corner (lowest
1.006 at 83 GHz, fast_cold). fast_cold still misses with 5 and 10 pH from vss
to ground (0.993 and 0.985 near 80 GHz), and stage 2's bypass wiring accounts
for most of that. With its series inductance set to zero in a scratch copy of
``build/stability/lna_stage2.spice``, ``signoff sim tb/stability.toml
stability --corner fast_cold --samples 0 --at lvss=0p,5p`` read 1.018 and
1.005.

``signoff/euclna.toml`` gives both stage cells their layout, so
``signoff sim signoff/euclna.toml sparam --corner CORNER`` and the same for
noise run on the extracted cells. They give the rows below. The last row is
the tt runs with ``--schematic``, which has no wire estimates. The coils are
tuned on the extracted cells, so the schematic is the one that misses S22.

==================================  ========  ========  ========  ======  =======
Corner                              S21 (dB)  S11 (dB)  S22 (dB)  mu      NF (dB)
==================================  ========  ========  ========  ======  =======
tt                                  18.36     -16.5     -18.8     1.039   2.30
slow_hot                            18.08     -12.5     -10.4     1.047   3.43
fast_cold                           17.13     -16.8     -13.3     1.037   1.65
slow_hot_fast_passives              16.22     -13.5     -13.0     1.048   3.62
tt, schematic                       16.26     -25.9     -5.6      1.105   2.15
==================================  ========  ========  ========  ======  =======

b1's 23 fF of wiring (the base rails over the p+ grid, the spine and the line
to Rb) accounts for most of the difference at the input. In a side run on the
earlier drawing, the stage 1 bench with b1's couplings taken out of the
extracted netlist read S11 -42 dB instead of -18.6 dB.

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
