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
tt                      -19.28            18.57                 18.35                 1.231               0.485
slow_hot                -16.84            18.25                 18.13                 1.160               0.149
slow_cold               -20.60            17.88                 17.59                 1.234               0.603
fast_cold               -21.92            17.34                 16.94                 1.242               0.398
slow_hot_fast_passives  -15.92            16.58                 16.49                 1.139               0.098
======================  ================  ====================  ====================  ==================  =============

The limit is -25 dBm at every corner, and the goal at fast_cold is -22 dBm or better.

Compression
-----------

Gain in dB at each input level. The level is the available power that the DFT of the drive reads,
0.02 dB under the nominal one because the DFT resamples the waveform.

===========  =====  ========  =========  =========  ======================
Input (dBm)  tt     slow_hot  slow_cold  fast_cold  slow_hot_fast_passives
===========  =====  ========  =========  =========  ======================
-40.0        18.57  18.25     17.88      17.34      16.58
-30.0        18.48  18.21     17.76      17.19      16.55
-29.0        18.49  18.21     17.77      17.19      16.55
-28.0        18.47  18.19     17.74      17.15      16.54
-27.0        18.44  18.18     17.70      17.10      16.53
-26.0        18.40  18.16     17.65      17.03      16.51
-25.0        18.35  18.13     17.59      16.94      16.49
-24.0        18.29  18.10     17.50      16.81      16.47
-23.0        18.21  18.05     17.38      16.63      16.43
-22.0        18.10  17.99     17.22      16.38      16.39
-21.0        17.96  17.92     17.00      15.98      16.33
-20.0        17.77  17.82     16.69      15.38      16.25
-19.0        17.49  17.70     16.24      14.49      16.16
-18.0        17.10  17.54     15.59      13.30      16.03
-17.0        16.53  17.31     14.69      11.87      15.86
-16.0        15.73  16.99     13.51      10.28      15.61
-15.0        14.68  16.57     12.07      8.68       15.27
-14.0        13.41  16.04     10.42      7.22       14.86
-13.0        11.94  15.35     8.67       5.95       14.35
-12.0        10.34  14.52     6.95       4.88       13.73
-11.0        8.72   13.59     5.38       3.96       12.96
-10.0        7.19   12.55     3.98       3.16       12.08
===========  =====  ========  =========  =========  ======================
