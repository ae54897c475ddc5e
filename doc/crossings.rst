.. Written by make crossings (scripts/crossings.py) from signoff sim runs. Do not edit.

Crossings
=========

The whole-chain benches (sparam, noise, tran) and the stage benches (stage1, stage2) are run at 20
cases, each with ``signoff sim tb/crossings.toml BENCH --corner CASE --samples 0 -j 1``. Signoff
simulates coil, lna_outmatch as schematics and every other cell as extracted from its layout. The
cases are 5 locked corners, 5 crossings of HBT and passive corners with supply and temperature, and
the locked corners again with the coils' resistance following aluminium's temperature coefficient
from 27 C (``_coil_tc``) and with the coils' DC resistance at R0 (``_coil_r0``). A figure past a
locked limit is marked miss, and a bench that gave no value at a case reads failed.

Cases
-----

==============================  =======  ===  ====  ====  =======  =====  =============
Case                            Process  HBT  rppd  cmim  vcc (V)  T (C)  Coils
==============================  =======  ===  ====  ====  =======  =====  =============
tt                              tt       typ  typ   typ   1.5      27     nominal
slow_hot                        ss       wcs  wcs   wcs   1.4      125    nominal
slow_cold                       ss       wcs  wcs   wcs   1.4      -40    nominal
fast_cold                       ff       bcs  bcs   bcs   1.6      -40    nominal
slow_hot_fast_passives          ss       wcs  bcs   bcs   1.4      125    nominal
fast_hbt_slow_passives          ff       bcs  wcs   wcs   1.6      -40    nominal
fast_hot_low                    ff       bcs  bcs   bcs   1.4      125    nominal
slow_hot_high                   ss       wcs  wcs   wcs   1.6      125    nominal
typical_cold_low                tt       typ  typ   typ   1.4      -40    nominal
fast_cold_low                   ff       bcs  bcs   bcs   1.4      -40    nominal
tt_coil_tc                      tt       typ  typ   typ   1.5      27     tc 3530 ppm/K
slow_hot_coil_tc                ss       wcs  wcs   wcs   1.4      125    tc 3530 ppm/K
slow_cold_coil_tc               ss       wcs  wcs   wcs   1.4      -40    tc 3530 ppm/K
fast_cold_coil_tc               ff       bcs  bcs   bcs   1.6      -40    tc 3530 ppm/K
slow_hot_fast_passives_coil_tc  ss       wcs  bcs   bcs   1.4      125    tc 3530 ppm/K
tt_coil_r0                      tt       typ  typ   typ   1.5      27     Rdc 1 R0
slow_hot_coil_r0                ss       wcs  wcs   wcs   1.4      125    Rdc 1 R0
slow_cold_coil_r0               ss       wcs  wcs   wcs   1.4      -40    Rdc 1 R0
fast_cold_coil_r0               ff       bcs  bcs   bcs   1.6      -40    Rdc 1 R0
slow_hot_fast_passives_coil_r0  ss       wcs  bcs   bcs   1.4      125    Rdc 1 R0
==============================  =======  ===  ====  ====  =======  =====  =============

Figures
-------

S21 is at 24.125 GHz, S11 and S22 are the worst over 24.0 to 24.25 GHz, mu is the lowest from 1 to
60 GHz, tone is the gain of a -40 dBm tone, Vce the highest of any HBT at a -25 dBm tone, and power
the idle supply power (limit at tt only).

==============================  ==========  =======  ========  =========  =====  ==========  =======  ==========  ========  ========
Case                            S21 (dB)    NF (dB)  S11 (dB)  S22 (dB)   mu     Tone (dB)   Vce (V)  Power (mW)  Ic1 (mA)  Ic2 (mA)
==============================  ==========  =======  ========  =========  =====  ==========  =======  ==========  ========  ========
tt                              18.27       2.16     -17.0     -13.6      1.072  18.18       1.138    18.7        3.98      7.48
slow_hot                        15.64       3.47     -13.2     -8.2       1.079  15.56       1.046    22.2        5.14      9.48
slow_cold                       17.11       2.02     -14.7     -8.9       1.075  failed      failed   failed      3.08      5.79
fast_cold                       19.36       1.43     -16.9     -20.3      1.072  19.19       1.113    15.9        3.13      5.91
slow_hot_fast_passives          14.59 miss  3.62     -14.1     -12.6      1.080  14.53 miss  1.067    22.2        5.13      9.43
fast_hbt_slow_passives          21.10       1.35     -18.0     -11.2      1.068  failed      failed   failed      3.13      5.93
fast_hot_low                    18.35       2.50     -17.7     -20.8      1.070  18.29       1.105    23.1        5.28      9.91
slow_hot_high                   16.15       3.37     -14.0     -8.3       1.077  16.07       1.066    25.5        5.17      9.52
typical_cold_low                18.49       1.70     -17.0     -13.9      1.072  failed      failed   failed      3.08      5.81
fast_cold_low                   19.15       1.46     -17.0     -20.2      1.072  19.00       1.106    13.7        3.08      5.82
tt_coil_tc                      18.27       2.16     -17.0     -13.6      1.072  18.18       1.138    18.7        3.98      7.48
slow_hot_coil_tc                15.21       3.54     -13.3     -7.9 miss  1.085  15.13       1.034    22.2        5.14      9.47
slow_cold_coil_tc               17.58       1.97     -14.5     -9.2       1.069  failed      failed   failed      3.08      5.79
fast_cold_coil_tc               19.70       1.39     -16.4     -19.2      1.065  19.53       1.118    16.0        3.13      5.91
slow_hot_fast_passives_coil_tc  14.22 miss  3.68     -14.2     -11.7      1.087  14.16 miss  1.055    22.2        5.13      9.43
tt_coil_r0                      18.25       2.16     -17.0     -13.6      1.057  18.16       1.129    18.7        3.98      7.47
slow_hot_coil_r0                15.54       3.48     -13.2     -8.2       1.065  15.46       1.025    22.2        5.14      9.47
slow_cold_coil_r0               17.09       2.02     -14.7     -8.9       1.062  failed      failed   failed      3.08      5.79
fast_cold_coil_r0               19.35       1.43     -17.0     -20.2      1.057  19.19       1.109    15.9        3.13      5.90
slow_hot_fast_passives_coil_r0  14.52 miss  3.62     -14.1     -12.5      1.067  14.46 miss  1.046    22.2        5.13      9.42
==============================  ==========  =======  ========  =========  =====  ==========  =======  ==========  ========  ========

Failed runs
-----------

======================  =====  ===================================================================================================================================================================================
Case                    Bench  Reason
======================  =====  ===================================================================================================================================================================================
slow_cold               tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 13.38 mW to 13.53 mW between its two windows, more than 0.5%, so the bias has not settled
fast_hbt_slow_passives  tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 15.45 mW to 15.74 mW between its two windows, more than 0.5%, so the bias has not settled
typical_cold_low        tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 13.52 mW to 13.61 mW between its two windows, more than 0.5%, so the bias has not settled
slow_cold_coil_tc       tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 13.39 mW to 13.54 mW between its two windows, more than 0.5%, so the bias has not settled
slow_cold_coil_r0       tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 13.28 mW to 13.49 mW between its two windows, more than 0.5%, so the bias has not settled
======================  =====  ===================================================================================================================================================================================

S21 spread
----------

==================================================================  ===========  ======================================  ==============================  ====
Cases                                                               Spread (dB)  Lowest                                  Highest                         Note
==================================================================  ===========  ======================================  ==============================  ====
locked corners                                                      4.77 miss    slow_hot_fast_passives (14.59)          fast_cold (19.36)
locked corners and crossings, coils nominal or with aluminium's tc  6.88 miss    slow_hot_fast_passives_coil_tc (14.22)  fast_hbt_slow_passives (21.10)
every case, coils at R0 too                                         6.88 miss    slow_hot_fast_passives_coil_tc (14.22)  fast_hbt_slow_passives (21.10)
==================================================================  ===========  ======================================  ==============================  ====

The limit is 4 dB.

Causes of the spread
--------------------

Each line compares two cases that differ in one cause only, as the change of S21 from the first case
to the second. The process letter goes with the HBT corner, because the design has no MOS.

============================  ========================================================  ===============  ============
Cause                         Pair                                                      S21 change (dB)  Largest (dB)
============================  ========================================================  ===============  ============
HBT                           slow_hot_fast_passives to fast_hot_low                    +3.76            3.76
passives                      slow_hot to slow_hot_fast_passives                        -1.05            1.74
                              fast_cold to fast_hbt_slow_passives                       +1.74
                              slow_hot_coil_tc to slow_hot_fast_passives_coil_tc        -0.99
                              slow_hot_coil_r0 to slow_hot_fast_passives_coil_r0        -1.02
supply                        slow_hot to slow_hot_high                                 +0.51            0.51
                              fast_cold to fast_cold_low                                -0.21
temperature                   slow_hot to slow_cold                                     +1.47            2.37
                              fast_hot_low to fast_cold_low                             +0.80
                              slow_hot_coil_tc to slow_cold_coil_tc                     +2.37
                              slow_hot_coil_r0 to slow_cold_coil_r0                     +1.55
coil temperature coefficient  tt to tt_coil_tc                                          +0.00            0.47
                              slow_hot to slow_hot_coil_tc                              -0.43
                              slow_cold to slow_cold_coil_tc                            +0.47
                              fast_cold to fast_cold_coil_tc                            +0.33
                              slow_hot_fast_passives to slow_hot_fast_passives_coil_tc  -0.37
coil DC resistance            tt to tt_coil_r0                                          -0.02            0.10
                              slow_hot to slow_hot_coil_r0                              -0.10
                              slow_cold to slow_cold_coil_r0                            -0.03
                              fast_cold to fast_cold_coil_r0                            -0.01
                              slow_hot_fast_passives to slow_hot_fast_passives_coil_r0  -0.08
============================  ========================================================  ===============  ============

Mirror currents against the coils' DC resistance
------------------------------------------------

Ic1 and Ic2 must move by less than 10% when the coils' DC resistance goes from 0.3 R0 to R0.

======================  =======  ===========  =======  ==========
Corner                  Current  0.3 R0 (mA)  R0 (mA)  Change (%)
======================  =======  ===========  =======  ==========
tt                      Ic1      3.984        3.984    -0.01
tt                      Ic2      7.478        7.468    -0.13
slow_hot                Ic1      5.143        5.142    -0.01
slow_hot                Ic2      9.476        9.468    -0.09
slow_cold               Ic1      3.083        3.082    -0.01
slow_cold               Ic2      5.792        5.786    -0.11
fast_cold               Ic1      3.129        3.129    -0.02
fast_cold               Ic2      5.912        5.902    -0.17
slow_hot_fast_passives  Ic1      5.129        5.129    -0.01
slow_hot_fast_passives  Ic2      9.427        9.419    -0.09
======================  =======  ===========  =======  ==========
