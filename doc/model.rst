.. Written by make model (scripts/model.py) from signoff sim runs. Do not edit.

Cascade model at the corners
============================

Each corner is ``signoff sim tb/model.toml model --corner CORNER --samples 0 -j 1``. The model's
S21, NF, S11, S22 and mu come from the two halves of the chain cut at c1, cascaded, and its P1dB
from the two fitted stage curves in cascade. The error columns compare the model with the whole
chain's .ac and .noise at 24.125 GHz in the same run. Signoff simulates lna_outmatch as a schematic
and every other cell as extracted from its layout.

======================  ========  ==============  =======  =============  ========  ========  =====  ==========
Corner                  S21 (dB)  S21 error (dB)  NF (dB)  NF error (dB)  S11 (dB)  S22 (dB)  mu     P1dB (dBm)
======================  ========  ==============  =======  =============  ========  ========  =====  ==========
tt                      18.06     0.006           2.30     0.001          -16.6     -18.3     1.198  -18.76
slow_hot                17.77     0.001           3.44     0.001          -12.6     -14.4     1.205  -16.12
slow_cold               17.47     0.002           2.13     0.001          -14.4     -14.5     1.206  -20.59
fast_cold               17.02     0.007           1.65     0.001          -17.1     -14.9     1.189  -21.56
slow_hot_fast_passives  16.11     0.002           3.63     0.001          -13.6     -20.7     1.189  -15.43
======================  ========  ==============  =======  =============  ========  ========  =====  ==========

P1dB of the model and of make p1db
----------------------------------

The two must agree within 1 dB. make p1db steps the tone in 1 dB steps of 96 periods after a
power-up, and its table is read from build/p1db. The drift columns give the largest gain change of a
stage over the last 16 periods of the levels that its fit used.

======================  ===========  ===============  ===============  ==================  ==================
Corner                  Model (dBm)  make p1db (dBm)  Difference (dB)  Stage 1 drift (dB)  Stage 2 drift (dB)
======================  ===========  ===============  ===============  ==================  ==================
tt                      -18.76       -18.48           -0.28 agree      0.032               0.075
slow_hot                -16.12       -16.02           -0.10 agree      0.005               0.009
slow_cold               -20.59       -19.81           -0.78 agree      0.030               0.061
fast_cold               -21.56       -21.33           -0.23 agree      0.039               0.071
slow_hot_fast_passives  -15.43       -15.26           -0.17 agree      0.003               0.005
======================  ===========  ===============  ===============  ==================  ==================

Stage curves
------------

Stage 1 maps the source EMF to the amplitude at c1 and stage 2 the amplitude at c1 to the one at
rfout, each fitted with its small-signal gain held. A stage that compresses by less than 1 dB at
every level is a straight line, trusted up to the largest amplitude it saw.

======================  =====  =====  =====  ==============  ==========
Corner                  Stage  Curve  Gain   Saturation (V)  Smoothness
======================  =====  =====  =====  ==============  ==========
tt                      1      Rapp   4.279  1.395           0.66
                        2      Rapp   0.935  0.326           4.34
slow_hot                1      Rapp   3.961  1.231           0.85
                        2      Rapp   0.974  0.475           2.58
slow_cold               1      Rapp   3.913  1.501           0.59
                        2      Rapp   0.951  0.285           2.72
fast_cold               1      Rapp   4.178  2.146           0.49
                        2      Rapp   0.851  0.193           7.20
slow_hot_fast_passives  1      Rapp   3.370  1.394           0.74
                        2      Rapp   0.948  0.439           2.61
======================  =====  =====  =====  ==============  ==========

Noise budget
------------

Each part's share of F - 1 of the whole chain from 50 ohm at 24.125 GHz, from the per-device output
noise of .noise in the model bench's chain run. The shares add up to the chain's F - 1. Stage 1's
resistors are those inside the stage cell (bias, de-Q and snubber).

=========================  =====  ========  =========  =========  ======================
Part                       tt     slow_hot  slow_cold  fast_cold  slow_hot_fast_passives
=========================  =====  ========  =========  =========  ======================
Cin                        0.001  0.002     0.001      0.001      0.002
stage 1 HBTs               0.366  0.744     0.355      0.201      0.740
stage 1 resistors          0.064  0.079     0.056      0.054      0.106
Lb1                        0.088  0.117     0.068      0.068      0.117
Le1                        0.008  0.010     0.006      0.007      0.011
Lc1                        0.026  0.047     0.022      0.015      0.048
stage 2 HBTs               0.127  0.184     0.110      0.098      0.248
stage 2 resistors          0.009  0.011     0.007      0.009      0.017
Le2 and Lc2                0.009  0.009     0.007      0.009      0.014
output match               0.001  0.003     0.002      0.001      0.003
references and bond wires  0.000  0.000     0.000      0.000      0.000
other                      0.000  0.000     0.000      0.000      0.000
F - 1 of the chain         0.698  1.206     0.635      0.464      1.306
NF of the chain (dB)       2.30   3.44      2.13       1.66       3.63
=========================  =====  ========  =========  =========  ======================
