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
tt                      18.05     0.005           2.21     0.001          -16.2     -18.4     1.198  -18.36
slow_hot                17.38     0.006           3.32     0.001          -13.9     -13.6     1.205  -15.74
slow_cold               17.19     0.002           2.06     0.001          -15.3     -13.8     1.206  -19.43
fast_cold               17.29     0.009           1.59     0.001          -15.0     -18.7     1.189  -22.23
slow_hot_fast_passives  15.97     0.002           3.50     0.001          -14.6     -17.6     1.189  -15.18
======================  ========  ==============  =======  =============  ========  ========  =====  ==========

P1dB of the model and of make p1db
----------------------------------

The two must agree within 1 dB. make p1db steps the tone in 1 dB steps of 96 periods after a
power-up, and its table is read from build/p1db. The drift columns give the largest gain change of a
stage over the last 16 periods of the levels that its fit used.

======================  ===========  ===============  ===============  ==================  ==================
Corner                  Model (dBm)  make p1db (dBm)  Difference (dB)  Stage 1 drift (dB)  Stage 2 drift (dB)
======================  ===========  ===============  ===============  ==================  ==================
tt                      -18.36       -18.40           +0.04 agree      0.018               0.046
slow_hot                -15.74       -15.69           -0.04 agree      0.009               0.004
slow_cold               -19.43       -19.55           +0.13 agree      0.033               0.045
fast_cold               -22.23       -21.60           -0.64 agree      0.029               0.021
slow_hot_fast_passives  -15.18       -15.09           -0.10 agree      0.003               0.021
======================  ===========  ===============  ===============  ==================  ==================

Stage curves
------------

Stage 1 maps the source EMF to the amplitude at c1 and stage 2 the amplitude at c1 to the one at
rfout, each fitted with its small-signal gain held. A stage that compresses by less than 1 dB at
every level is a straight line, trusted up to the largest amplitude it saw.

======================  =====  =====  =====  ==============  ==========
Corner                  Stage  Curve  Gain   Saturation (V)  Smoothness
======================  =====  =====  =====  ==============  ==========
tt                      1      Rapp   4.259  1.453           0.69
                        2      Rapp   0.936  0.331           3.90
slow_hot                1      Rapp   3.839  1.382           0.87
                        2      Rapp   0.959  0.481           2.24
slow_cold               1      Rapp   3.830  1.657           0.62
                        2      Rapp   0.940  0.266           3.57
fast_cold               1      Rapp   4.207  1.523           0.57
                        2      Rapp   0.870  0.225           2.77
slow_hot_fast_passives  1      Rapp   3.328  1.446           0.79
                        2      Rapp   0.942  0.420           2.51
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
stage 1 HBTs               0.358  0.715     0.346      0.200      0.715
stage 1 resistors          0.062  0.076     0.054      0.053      0.102
Lb1                        0.082  0.108     0.063      0.063      0.108
Le1                        0.009  0.011     0.007      0.008      0.011
Lc1                        0.025  0.045     0.022      0.015      0.046
stage 2 HBTs               0.109  0.165     0.099      0.085      0.220
stage 2 resistors          0.009  0.012     0.007      0.008      0.017
Le2 and Lc2                0.008  0.010     0.007      0.008      0.014
output match               0.002  0.004     0.002      0.001      0.004
references and bond wires  0.000  0.000     0.000      0.000      0.000
other                      0.000  0.000     0.000      0.000      0.000
F - 1 of the chain         0.664  1.147     0.608      0.444      1.240
NF of the chain (dB)       2.21   3.32      2.06       1.60       3.50
=========================  =====  ========  =========  =========  ======================
