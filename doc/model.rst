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
tt                      18.57     0.011           2.27     0.002          -17.2     -17.1     1.198  -19.26
slow_hot                18.28     0.003           3.40     0.001          -13.3     -12.9     1.205  -16.97
slow_cold               17.91     0.001           2.11     0.001          -15.1     -13.2     1.206  -20.64
fast_cold               17.32     0.014           1.64     0.001          -16.8     -14.6     1.188  -22.40
slow_hot_fast_passives  16.59     0.001           3.58     0.002          -14.1     -20.6     1.189  -15.91
======================  ========  ==============  =======  =============  ========  ========  =====  ==========

P1dB of the model and of make p1db
----------------------------------

The two must agree within 1 dB. make p1db steps the tone in 1 dB steps of 96 periods after a
power-up, and its table is read from build/p1db. The drift columns give the largest gain change of a
stage over the last 16 periods of the levels that its fit used.

======================  ===========  ===============  ===============  ==================  ==================
Corner                  Model (dBm)  make p1db (dBm)  Difference (dB)  Stage 1 drift (dB)  Stage 2 drift (dB)
======================  ===========  ===============  ===============  ==================  ==================
tt                      -19.26       -19.28           +0.02 agree      0.023               0.029
slow_hot                -16.97       -16.84           -0.14 agree      0.004               0.007
slow_cold               -20.64       -20.60           -0.03 agree      0.031               0.035
fast_cold               -22.40       -21.92           -0.48 agree      0.038               0.025
slow_hot_fast_passives  -15.91       -15.92           +0.01 agree      0.002               0.025
======================  ===========  ===============  ===============  ==================  ==================

Stage curves
------------

Stage 1 maps the source EMF to the amplitude at c1 and stage 2 the amplitude at c1 to the one at
rfout, each fitted with its small-signal gain held. A stage that compresses by less than 1 dB at
every level is a straight line, trusted up to the largest amplitude it saw.

======================  =====  =====  =====  ==============  ==========
Corner                  Stage  Curve  Gain   Saturation (V)  Smoothness
======================  =====  =====  =====  ==============  ==========
tt                      1      Rapp   4.658  0.860           0.92
                        2      Rapp   0.910  0.343           3.08
slow_hot                1      Rapp   4.296  1.261           0.84
                        2      Rapp   0.951  0.462           2.47
slow_cold               1      Rapp   4.223  0.922           0.76
                        2      Rapp   0.927  0.275           2.99
fast_cold               1      Rapp   4.439  1.051           0.66
                        2      Rapp   0.829  0.207           3.26
slow_hot_fast_passives  1      Rapp   3.657  1.317           0.79
                        2      Rapp   0.922  0.412           2.84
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
stage 1 HBTs               0.366  0.743     0.355      0.201      0.739
stage 1 resistors          0.064  0.080     0.056      0.055      0.107
Lb1                        0.088  0.117     0.068      0.068      0.117
Le1                        0.008  0.010     0.006      0.007      0.011
Lc1                        0.026  0.047     0.022      0.016      0.049
stage 2 HBTs               0.115  0.166     0.101      0.092      0.228
stage 2 resistors          0.008  0.011     0.007      0.008      0.016
Le2 and Lc2                0.008  0.009     0.006      0.009      0.014
output match               0.001  0.003     0.002      0.001      0.003
references and bond wires  0.000  0.000     0.000      0.000      0.000
other                      0.000  0.000     0.000      0.000      0.000
F - 1 of the chain         0.686  1.186     0.625      0.458      1.284
NF of the chain (dB)       2.27   3.40      2.11       1.64       3.59
=========================  =====  ========  =========  =========  ======================
