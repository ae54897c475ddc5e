.. Written by make crossings (scripts/crossings.py) from signoff sim runs. Do not edit.

Crossings
=========

The whole-chain benches (sparam, noise, tran) and the stage benches (stage1, stage2) are run at 20
cases on the schematic netlists, each with ``signoff sim tb/crossings.toml BENCH --corner CASE
--samples 0 -j 1``. The cases are 5 locked corners, 5 crossings of HBT and passive corners with
supply and temperature, and the locked corners again with the coils' resistance following
aluminium's temperature coefficient from 27 C (``_coil_tc``) and with the coils' DC resistance at R0
(``_coil_r0``). A figure past a locked limit is marked miss, and a bench that gave no value at a
case reads failed.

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

==============================  ========  =======  ========  ========  =====  =========  =======  ==========  ========  ========
Case                            S21 (dB)  NF (dB)  S11 (dB)  S22 (dB)  mu     Tone (dB)  Vce (V)  Power (mW)  Ic1 (mA)  Ic2 (mA)
==============================  ========  =======  ========  ========  =====  =========  =======  ==========  ========  ========
tt                              19.23     1.97     -21.1     -25.3     1.122  19.22      1.234    18.7        3.98      7.48
slow_hot                        17.97     3.14     -14.8     -13.1     1.133  17.93      1.114    22.2        5.14      9.48
slow_cold                       19.14     1.81     -17.2     -14.0     1.128  failed     failed   failed      3.08      5.79
fast_cold                       18.98     1.33     -17.2     -11.1     1.118  failed     failed   failed      3.13      5.91
slow_hot_fast_passives          16.20     3.25     -15.9     -15.9     1.128  16.18      1.117    22.2        5.13      9.43
fast_hbt_slow_passives          21.09     1.26     -19.0     -14.4     1.119  failed     failed   failed      3.13      5.93
fast_hot_low                    18.40     2.31     -20.6     -11.9     1.117  18.42      1.157    23.1        5.28      9.91
slow_hot_high                   18.18     3.07     -15.9     -13.0     1.133  18.14      1.130    25.5        5.17      9.52
typical_cold_low                19.52     1.55     -20.7     -25.0     1.121  failed     failed   failed      3.08      5.81
fast_cold_low                   18.98     1.35     -17.8     -11.3     1.118  failed     failed   failed      3.08      5.82
tt_coil_tc                      19.23     1.97     -21.1     -25.3     1.122  19.22      1.234    18.7        3.98      7.48
slow_hot_coil_tc                17.71     3.18     -14.9     -12.6     1.141  17.66      1.103    22.2        5.14      9.47
slow_cold_coil_tc               19.43     1.77     -16.8     -14.4     1.121  failed     failed   failed      3.08      5.79
fast_cold_coil_tc               19.08     1.30     -16.8     -10.2     1.110  failed     failed   failed      3.13      5.91
slow_hot_fast_passives_coil_tc  16.01     3.30     -16.1     -16.4     1.135  16.00      1.108    22.1        5.13      9.43
tt_coil_r0                      19.24     1.97     -21.1     -25.6     1.104  failed     failed   failed      3.98      7.47
slow_hot_coil_r0                17.95     3.14     -14.8     -13.2     1.116  17.91      1.093    22.2        5.14      9.47
slow_cold_coil_r0               19.14     1.81     -17.2     -14.0     1.111  failed     failed   failed      3.08      5.79
fast_cold_coil_r0               18.99     1.33     -17.2     -11.1     1.100  failed     failed   failed      3.13      5.90
slow_hot_fast_passives_coil_r0  16.20     3.25     -15.9     -15.7     1.111  16.19      1.097    22.1        5.13      9.42
==============================  ========  =======  ========  ========  =====  =========  =======  ==========  ========  ========

Failed runs
-----------

======================  =====  ===================================================================================================================================================================================
Case                    Bench  Reason
======================  =====  ===================================================================================================================================================================================
slow_cold               tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 13.68 mW to 13.57 mW between its two windows, more than 0.5%, so the bias has not settled
fast_cold               tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 16.69 mW to 16.29 mW between its two windows, more than 0.5%, so the bias has not settled
fast_hbt_slow_passives  tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 18.34 mW to 16.7 mW between its two windows, more than 0.5%, so the bias has not settled
typical_cold_low        tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 13.87 mW to 13.69 mW between its two windows, more than 0.5%, so the bias has not settled
fast_cold_low           tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 14.06 mW to 13.82 mW between its two windows, more than 0.5%, so the bias has not settled
slow_cold_coil_tc       tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 13.66 mW to 13.57 mW between its two windows, more than 0.5%, so the bias has not settled
fast_cold_coil_tc       tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 16.63 mW to 16.29 mW between its two windows, more than 0.5%, so the bias has not settled
tt_coil_r0              tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 18.84 mW to 18.73 mW between its two windows, more than 0.5%, so the bias has not settled
slow_cold_coil_r0       tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 14.04 mW to 13.64 mW between its two windows, more than 0.5%, so the bias has not settled
fast_cold_coil_r0       tran   the post of bench tran exited with 1: euclna.tran_bench failed: the idle power moved from 18.3 mW to 16.64 mW between its two windows, more than 0.5%, so the bias has not settled
======================  =====  ===================================================================================================================================================================================

S21 spread
----------

==================================================================  ===========  ======================================  ==============================  ====
Cases                                                               Spread (dB)  Lowest                                  Highest                         Note
==================================================================  ===========  ======================================  ==============================  ====
locked corners                                                      3.03         slow_hot_fast_passives (16.20)          tt (19.23)
locked corners and crossings, coils nominal or with aluminium's tc  5.07 miss    slow_hot_fast_passives_coil_tc (16.01)  fast_hbt_slow_passives (21.09)
every case, coils at R0 too                                         5.07 miss    slow_hot_fast_passives_coil_tc (16.01)  fast_hbt_slow_passives (21.09)
==================================================================  ===========  ======================================  ==============================  ====

The limit is 4 dB.

Causes of the spread
--------------------

Each line compares two cases that differ in one cause only, as the change of S21 from the first case
to the second. The process letter goes with the HBT corner, because the design has no MOS.

============================  ========================================================  ===============  ============
Cause                         Pair                                                      S21 change (dB)  Largest (dB)
============================  ========================================================  ===============  ============
HBT                           slow_hot_fast_passives to fast_hot_low                    +2.20            2.20
passives                      slow_hot to slow_hot_fast_passives                        -1.77            2.11
                              fast_cold to fast_hbt_slow_passives                       +2.11
                              slow_hot_coil_tc to slow_hot_fast_passives_coil_tc        -1.69
                              slow_hot_coil_r0 to slow_hot_fast_passives_coil_r0        -1.76
supply                        slow_hot to slow_hot_high                                 +0.21            0.21
                              fast_cold to fast_cold_low                                +0.01
temperature                   slow_hot to slow_cold                                     +1.17            1.73
                              fast_hot_low to fast_cold_low                             +0.59
                              slow_hot_coil_tc to slow_cold_coil_tc                     +1.73
                              slow_hot_coil_r0 to slow_cold_coil_r0                     +1.18
coil temperature coefficient  tt to tt_coil_tc                                          +0.00            0.30
                              slow_hot to slow_hot_coil_tc                              -0.26
                              slow_cold to slow_cold_coil_tc                            +0.30
                              fast_cold to fast_cold_coil_tc                            +0.10
                              slow_hot_fast_passives to slow_hot_fast_passives_coil_tc  -0.18
coil DC resistance            tt to tt_coil_r0                                          +0.01            0.02
                              slow_hot to slow_hot_coil_r0                              -0.02
                              slow_cold to slow_cold_coil_r0                            +0.00
                              fast_cold to fast_cold_coil_r0                            +0.01
                              slow_hot_fast_passives to slow_hot_fast_passives_coil_r0  -0.00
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
