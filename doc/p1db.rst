.. Written by make p1db (scripts/p1db.py) from signoff sim runs. Do not edit.

Input compression of the whole chain
====================================

The P1dB bench (tb/p1db.sp) drives the whole chain through the bench fixture with a 24.125 GHz tone
from 24 ns, as the tran bench does. The tone is held at -40 dBm and then at -30 to -10 dBm in 1 dB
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
tt                      -24.84            18.20                 17.25                 1.142               0.124
slow_hot                -16.55            15.57                 15.46                 1.047               0.070
slow_cold               -25.46 miss       17.01                 15.89                 1.128               0.924
fast_cold               -31.21 miss       19.21                 14.97                 1.108               0.470
slow_hot_fast_passives  -16.35            14.55                 14.43                 1.067               0.050
======================  ================  ====================  ====================  ==================  =============

The limit is -25 dBm at every corner, and the goal at fast_cold is -22 dBm or better.

Compression
-----------

Gain in dB at each input level. The level is the available power that the DFT of the drive reads,
0.02 dB under the nominal one because the DFT resamples the waveform.

===========  =====  ========  =========  =========  ======================
Input (dBm)  tt     slow_hot  slow_cold  fast_cold  slow_hot_fast_passives
===========  =====  ========  =========  =========  ======================
-40.0        18.20  15.57     17.01      19.21      14.55
-30.0        17.91  15.53     16.70      18.08      14.51
-29.0        17.84  15.53     16.63      17.75      14.50
-28.0        17.74  15.51     16.51      17.33      14.49
-27.0        17.62  15.50     16.36      16.77      14.48
-26.0        17.46  15.48     16.16      16.01      14.46
-25.0        17.25  15.46     15.89      14.97      14.43
-24.0        16.97  15.43     15.50      13.61      14.40
-23.0        16.58  15.39     14.91      11.98      14.37
-22.0        16.03  15.34     14.00      10.28      14.32
-21.0        15.21  15.27     12.59      8.68       14.25
-20.0        14.00  15.19     10.65      7.23       14.17
-19.0        12.36  15.07     8.51       5.88       14.06
-18.0        10.44  14.92     6.48       4.58       13.91
-17.0        8.57   14.71     4.54       3.28       13.72
-16.0        6.88   14.42     2.61       1.93       13.46
-15.0        5.32   13.99     0.44       0.44       13.10
-14.0        3.81   13.34     -2.22      -1.14      12.58
-13.0        2.27   12.31     -5.84      -3.46      11.78
-12.0        0.66   10.79     -10.82     -6.57      10.57
-11.0        -1.14  8.93      -15.65     -10.56     8.91
-10.0        -3.39  7.09      -17.90     -14.86     7.03
===========  =====  ========  =========  =========  ======================
