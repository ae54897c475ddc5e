.. Written by make p1db (scripts/p1db.py) from signoff sim runs. Do not edit.

Input compression of the whole chain
====================================

The P1dB bench (tb/p1db.sp) drives the whole chain through the bench fixture with a 24.125 GHz tone
from 24 ns, as the tran bench does. The tone is held at -40 dBm and then at -30 to -10 dBm in 1 dB
steps, each level for 96 periods, and the gain of each level comes from a DFT of the input and
output over its last 24 periods. The input P1dB is the input level where the gain has fallen 1 dB
under the gain at -40 dBm, interpolated between the two levels around it. The settling column is the
largest gain change between the last 24 periods of a level and the 24 before them, which shows how
far the bias still moves within a level. The netlists are the schematic ones, and each corner is
``signoff sim tb/p1db.toml p1db --corner CORNER --samples 0 -j 1`` with the deck's own step of 1 ps
(trap).

======================  ================  ====================  ====================  ==================  =============
Corner                  Input P1dB (dBm)  Gain at -40 dBm (dB)  Gain at -25 dBm (dB)  Vce at -25 dBm (V)  Settling (dB)
======================  ================  ====================  ====================  ==================  =============
tt                      -16.48            19.24                 19.14                 1.235               0.019
slow_hot                -15.10            17.94                 17.87                 1.114               0.004
slow_cold               -18.12            19.11                 18.96                 1.243               0.029
fast_cold               -18.72            19.08                 18.89                 1.309               0.038
slow_hot_fast_passives  -14.57            16.20                 16.14                 1.117               0.003
======================  ================  ====================  ====================  ==================  =============

The limit is -25 dBm at every corner, and the goal at fast_cold is -22 dBm or better.

Compression
-----------

Gain in dB at each input level. The level is the available power that the DFT of the drive reads,
0.02 dB under the nominal one because the DFT resamples the waveform.

===========  =====  ========  =========  =========  ======================
Input (dBm)  tt     slow_hot  slow_cold  fast_cold  slow_hot_fast_passives
===========  =====  ========  =========  =========  ======================
-40.0        19.24  17.94     19.11      19.08      16.20
-30.0        19.21  17.92     19.07      19.02      16.18
-29.0        19.20  17.92     19.05      19.00      16.18
-28.0        19.19  17.91     19.04      18.98      16.17
-27.0        19.18  17.90     19.02      18.95      16.16
-26.0        19.16  17.88     18.99      18.93      16.15
-25.0        19.14  17.87     18.96      18.89      16.14
-24.0        19.11  17.84     18.91      18.85      16.12
-23.0        19.08  17.82     18.85      18.80      16.10
-22.0        19.03  17.78     18.78      18.72      16.07
-21.0        18.97  17.73     18.68      18.61      16.03
-20.0        18.89  17.67     18.54      18.45      15.98
-19.0        18.79  17.59     18.35      18.19      15.92
-18.0        18.64  17.48     18.09      17.80      15.84
-17.0        18.42  17.35     17.72      17.28      15.73
-16.0        18.08  17.17     17.24      16.69      15.57
-15.0        17.61  16.92     16.67      16.06      15.34
-14.0        17.02  16.58     16.03      15.44      15.03
-13.0        16.35  16.15     15.35      14.88      14.65
-12.0        15.62  15.61     14.67      14.38      14.20
-11.0        14.87  14.94     13.99      13.96      13.64
-10.0        14.11  14.18     13.33      13.58      12.96
===========  =====  ========  =========  =========  ======================
