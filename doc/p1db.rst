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
tt                      -18.51            18.62                 18.43                 1.244               0.419
slow_hot                -16.61            18.51                 18.41                 1.166               0.099
slow_cold               -19.93            18.19                 17.94                 1.243               0.525
fast_cold               -21.27            17.14                 16.80                 1.259               0.341
slow_hot_fast_passives  -15.97            16.61                 16.53                 1.158               0.059
======================  ================  ====================  ====================  ==================  =============

The limit is -25 dBm at every corner, and the goal at fast_cold is -22 dBm or better.

Compression
-----------

Gain in dB at each input level. The level is the available power that the DFT of the drive reads,
0.02 dB under the nominal one because the DFT resamples the waveform.

===========  =====  ========  =========  =========  ======================
Input (dBm)  tt     slow_hot  slow_cold  fast_cold  slow_hot_fast_passives
===========  =====  ========  =========  =========  ======================
-40.0        18.62  18.51     18.19      17.14      16.61
-30.0        18.55  18.48     18.09      17.02      16.59
-29.0        18.55  18.48     18.10      17.01      16.58
-28.0        18.53  18.47     18.08      16.98      16.57
-27.0        18.50  18.46     18.04      16.93      16.56
-26.0        18.47  18.44     18.00      16.88      16.55
-25.0        18.43  18.41     17.94      16.80      16.53
-24.0        18.38  18.38     17.87      16.70      16.50
-23.0        18.32  18.34     17.77      16.56      16.47
-22.0        18.23  18.28     17.64      16.36      16.43
-21.0        18.12  18.21     17.47      16.07      16.37
-20.0        17.97  18.12     17.22      15.62      16.30
-19.0        17.76  18.01     16.88      14.95      16.20
-18.0        17.47  17.86     16.39      14.02      16.08
-17.0        17.06  17.64     15.70      12.83      15.89
-16.0        16.46  17.34     14.78      11.46      15.62
-15.0        15.64  16.95     13.62      10.01      15.28
-14.0        14.62  16.48     12.26      8.59       14.88
-13.0        13.42  15.88     10.73      7.32       14.41
-12.0        12.07  15.13     9.12       6.25       13.85
-11.0        10.61  14.26     7.55       5.35       13.14
-10.0        9.12   13.32     6.14       4.47       12.32
===========  =====  ========  =========  =========  ======================
