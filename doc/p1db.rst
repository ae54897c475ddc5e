.. Written by make p1db (scripts/p1db.py) from signoff sim runs. Do not edit.

Input compression of the whole chain
====================================

The P1dB bench (tb/p1db.sp) drives the whole chain through the bench fixture with a 24.125 GHz tone
from 32 ns, as the tran bench does. The tone is held at -40 dBm and then at -30 to -10 dBm in 1 dB
steps, each level for 96 periods, and the gain of each level comes from a DFT of the input and
output over its last 24 periods. The input P1dB is the input level where the gain has fallen 1 dB
under the gain at -40 dBm, interpolated between the two levels around it. The settling column is the
largest gain change between the last 24 periods of a level and the 24 before them, which shows how
far the bias still moves within a level. Each corner is ``signoff sim tb/p1db.toml p1db --corner
CORNER --samples 0 -j 1`` with the deck's own step of 1 ps (trap). Signoff simulates coil,
lna_outmatch as schematics and every other cell as extracted from its layout.

======================  ================  ====================  ====================  ==================  =============
Corner                  Input P1dB (dBm)  Gain at -40 dBm (dB)  Gain at -25 dBm (dB)  Vce at -25 dBm (V)  Settling (dB)
======================  ================  ====================  ====================  ==================  =============
tt                      -18.40            18.03                 17.87                 1.209               0.590
slow_hot                -15.69            17.34                 17.26                 1.128               0.171
slow_cold               -19.55            17.15                 16.94                 1.213               0.661
fast_cold               -21.60            17.30                 16.92                 1.236               0.483
slow_hot_fast_passives  -15.09            15.95                 15.88                 1.117               0.104
======================  ================  ====================  ====================  ==================  =============

The limit is -25 dBm at every corner, and the goal at fast_cold is -22 dBm or better.

Compression
-----------

Gain in dB at each input level. The level is the available power that the DFT of the drive reads,
0.02 dB under the nominal one because the DFT resamples the waveform.

===========  =====  ========  =========  =========  ======================
Input (dBm)  tt     slow_hot  slow_cold  fast_cold  slow_hot_fast_passives
===========  =====  ========  =========  =========  ======================
-40.0        18.03  17.34     17.15      17.30      15.95
-30.0        17.97  17.31     17.06      17.16      15.93
-29.0        17.97  17.31     17.07      17.16      15.92
-28.0        17.96  17.30     17.05      17.12      15.92
-27.0        17.93  17.29     17.02      17.07      15.91
-26.0        17.90  17.28     16.99      17.01      15.90
-25.0        17.87  17.26     16.94      16.92      15.88
-24.0        17.82  17.24     16.88      16.81      15.86
-23.0        17.76  17.20     16.79      16.65      15.83
-22.0        17.68  17.16     16.68      16.43      15.80
-21.0        17.57  17.10     16.52      16.10      15.75
-20.0        17.42  17.03     16.30      15.60      15.69
-19.0        17.22  16.94     15.98      14.82      15.61
-18.0        16.92  16.83     15.48      13.73      15.51
-17.0        16.48  16.67     14.73      12.33      15.38
-16.0        15.83  16.45     13.63      10.71      15.20
-15.0        14.90  16.13     12.16      9.03       14.93
-14.0        13.66  15.71     10.35      7.43       14.58
-13.0        12.16  15.17     8.39       6.03       14.15
-12.0        10.44  14.45     6.50       4.82       13.61
-11.0        8.67   13.56     4.78       3.77       12.93
-10.0        7.00   12.56     3.25       2.84       12.10
===========  =====  ========  =========  =========  ======================
