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
tt                      -18.48            18.06                 17.88                 1.210               0.451
slow_hot                -16.02            17.75                 17.66                 1.138               0.113
slow_cold               -19.81            17.43                 17.19                 1.218               0.542
fast_cold               -21.33            17.04                 16.69                 1.232               0.360
slow_hot_fast_passives  -15.26            16.11                 16.04                 1.120               0.073
======================  ================  ====================  ====================  ==================  =============

The limit is -25 dBm at every corner, and the goal at fast_cold is -22 dBm or better.

Compression
-----------

Gain in dB at each input level. The level is the available power that the DFT of the drive reads,
0.02 dB under the nominal one because the DFT resamples the waveform.

===========  =====  ========  =========  =========  ======================
Input (dBm)  tt     slow_hot  slow_cold  fast_cold  slow_hot_fast_passives
===========  =====  ========  =========  =========  ======================
-40.0        18.06  17.75     17.43      17.04      16.11
-30.0        17.99  17.72     17.34      16.91      16.09
-29.0        17.99  17.72     17.34      16.91      16.08
-28.0        17.98  17.71     17.32      16.88      16.08
-27.0        17.95  17.70     17.29      16.83      16.07
-26.0        17.92  17.68     17.24      16.77      16.05
-25.0        17.88  17.66     17.19      16.69      16.04
-24.0        17.83  17.63     17.12      16.59      16.01
-23.0        17.76  17.59     17.02      16.45      15.99
-22.0        17.68  17.54     16.90      16.25      15.95
-21.0        17.57  17.48     16.73      15.95      15.90
-20.0        17.42  17.40     16.50      15.50      15.83
-19.0        17.21  17.30     16.17      14.83      15.75
-18.0        16.93  17.17     15.70      13.87      15.65
-17.0        16.52  17.00     15.02      12.66      15.51
-16.0        15.94  16.75     14.10      11.25      15.32
-15.0        15.14  16.41     12.92      9.75       15.04
-14.0        14.10  15.97     11.52      8.31       14.69
-13.0        12.86  15.42     9.94       7.03       14.26
-12.0        11.45  14.72     8.28       5.95       13.74
-11.0        9.94   13.88     6.70       5.04       13.10
-10.0        8.43   12.95     5.28       4.16       12.33
===========  =====  ========  =========  =========  ======================
