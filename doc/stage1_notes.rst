Stage 1
=======

Stage 1 is a common-emitter npn13G2 stage (Q1) with a cascode (Q2) on top and inductive
emitter degeneration. We size Q1 so that the real part of its optimum source impedance is
50 ohm, then pick Le1 so that the real part of the input impedance is near 50 ohm as well,
and let Lb1 and Cin cancel what is left of the reactance.

Operating point
---------------

``make zopt`` sweeps the current per one-emitter cell (0.10 to 0.50 mA) and the cell count
N1 (8 to 32) at tt, 27 C and 1.5 V. Each point is a common-emitter array with a cascode
array of the same size, so the Miller effect on Cbc is as in the cell. The noise parameters
come from ``.noise`` at 24.125 GHz with seven noiseless source terminations, so the VBIC base
shot noise is included, fitted to F(Ys) = Fmin + Rn / Gs |Ys - Yopt|^2 by linear least
squares. fT is |h21| x 15 GHz, with Q1's collector current taken into the cascode emitters.
The table lands in ``build/zopt/zopt.txt``.

Fmin is nearly flat above 0.25 mA a cell (0.95 to 0.98 dB), and only 0.06 dB worse at
0.2 mA, so the current budget decides. The chosen point (``make zopt``, schematic level):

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

Le1 ends up at 80 pH rather than 70 pH. The Miller capacitance of Cbc sits across the whole
base-emitter branch, so the resistance that Le1 reflects into the base is lower than
omega_T Le1 (36 ohm at 70 pH in the bench below). We take 80 pH, which gives 41 ohm, and
trade the rest for noise and gain.

Cell contents
-------------

The cascode has the same 20 cells as Q1, so both run at the same density and Q1's collector
follows its base with a gain near -1. The cascode base sits at 0.95 vcc on an rppd divider
(750 ohm over 14.3 kohm, 0.1 mA). Its bypass is five 0.25 pF cmims, one beside each group
of four cascode cells, because a loop of under 10 pH around 0.25 pF stays above 100 GHz.

The mirror is ``lna_bias`` with Rb1 = 6.2 kohm and Rr = 10 Rb1 = 62.3 kohm. Its per-cell
emitter ballast is 20 x 0.81 ohm = 16.2 ohm, the DC resistance of the 80 pH coil times N1.
That is below the two contact heads of an rppd alone (about 35 ohm at 2 um width), so the
ballast resistors of ``lna_bias`` are rsil.

Match and figures
-----------------

The bench ``tb/stage1.sp`` drives stage 1 from a 50 ohm source through Cin and the coils,
and loads c1 with 150 ohm in parallel with 100 fF in place of stage 2. The 150 ohm is
noiseless, so nf_db is stage 1's own. Gain is 20 log |2 V(c1) / V(source)|.

=====  ==================  ====================
Part   Value               Reason
=====  ==================  ====================
Cin    cmim 30 x 30 um     DC block, -j5 ohm
Lb1    325 pH              cancels Im[Zin]
Le1    80 pH               Re[Zin] = 41 ohm
Lc1    280 pH              c1 resonates at 24.1 GHz with the stand-in
=====  ==================  ====================

Lc1 will change once the real stage 2 replaces the stand-in.

Each corner was run by ``signoff sim build/dev_stage1.toml stage1 --corner CORNER`` on the
schematic:

==========  ========  ========  =========  =======  ========
Corner      Ic1 (mA)  S11 (dB)  Gain (dB)  NF (dB)  Vce1 (V)
==========  ========  ========  =========  =======  ========
tt          3.99      -20.6     19.9       1.47     0.61
slow_hot    5.21      -15.2     18.3       2.44     0.57
slow_cold   3.07      -17.4     19.2       1.37     0.45
fast_cold   3.06      -18.6     20.9       0.94     0.66
==========  ========  ========  =========  =======  ========
