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

==============================  ========  =======  ========  ========  =====  =========  =======  ==========  ========  ========
Case                            S21 (dB)  NF (dB)  S11 (dB)  S22 (dB)  mu     Tone (dB)  Vce (V)  Power (mW)  Ic1 (mA)  Ic2 (mA)
==============================  ========  =======  ========  ========  =====  =========  =======  ==========  ========  ========
tt                              18.05     2.30     -16.5     -18.0     1.198  18.04      1.203    18.7        3.98      7.48
slow_hot                        17.77     3.44     -12.5     -13.9     1.205  17.73      1.136    22.2        5.14      9.48
slow_cold                       17.46     2.13     -14.3     -14.0     1.206  17.42      1.211    13.5        3.08      5.79
fast_cold                       17.01     1.66     -16.8     -13.9     1.189  17.03      1.221    15.9        3.13      5.91
slow_hot_fast_passives          16.11     3.63     -13.4     -19.2     1.189  16.09      1.119    22.2        5.13      9.43
fast_hbt_slow_passives          18.96     1.51     -17.7     -11.7     1.206  18.95      1.226    15.8        3.13      5.93
fast_hot_low                    17.95     2.65     -17.1     -16.6     1.188  17.98      1.141    23.0        5.28      9.91
slow_hot_high                   17.91     3.38     -13.2     -13.4     1.205  17.88      1.151    25.5        5.17      9.52
typical_cold_low                17.64     1.87     -16.8     -18.2     1.198  17.62      1.218    13.6        3.08      5.81
fast_cold_low                   17.05     1.67     -16.9     -14.4     1.189  17.07      1.211    13.7        3.08      5.82
tt_coil_tc                      18.05     2.30     -16.5     -18.0     1.198  18.04      1.203    18.7        3.98      7.48
slow_hot_coil_tc                17.45     3.48     -12.6     -13.5     1.222  17.40      1.123    22.2        5.14      9.47
slow_cold_coil_tc               17.82     2.09     -14.0     -13.9     1.196  17.78      1.221    13.5        3.08      5.79
fast_cold_coil_tc               17.14     1.62     -16.2     -12.3     1.184  17.16      1.226    15.9        3.13      5.91
slow_hot_fast_passives_coil_tc  15.86     3.67     -13.6     -17.1     1.199  15.83      1.109    22.1        5.13      9.43
tt_coil_r0                      18.07     2.30     -16.5     -18.0     1.298  18.07      1.190    18.7        3.98      7.47
slow_hot_coil_r0                17.78     3.43     -12.6     -14.1     1.325  17.74      1.115    22.2        5.14      9.47
slow_cold_coil_r0               17.47     2.13     -14.3     -14.0     1.332  17.43      1.204    13.5        3.08      5.79
fast_cold_coil_r0               17.02     1.65     -16.8     -13.9     1.270  17.05      1.210    15.9        3.13      5.90
slow_hot_fast_passives_coil_r0  16.14     3.61     -13.5     -18.9     1.270  16.13      1.098    22.1        5.13      9.42
==============================  ========  =======  ========  ========  =====  =========  =======  ==========  ========  ========

S21 spread
----------

==================================================================  ===========  ======================================  ==============================  ====
Cases                                                               Spread (dB)  Lowest                                  Highest                         Note
==================================================================  ===========  ======================================  ==============================  ====
locked corners                                                      1.94         slow_hot_fast_passives (16.11)          tt (18.05)
locked corners and crossings, coils nominal or with aluminium's tc  3.09         slow_hot_fast_passives_coil_tc (15.86)  fast_hbt_slow_passives (18.96)
every case, coils at R0 too                                         3.09         slow_hot_fast_passives_coil_tc (15.86)  fast_hbt_slow_passives (18.96)
==================================================================  ===========  ======================================  ==============================  ====

The limit is 4 dB.

Causes of the spread
--------------------

Each line compares two cases that differ in one cause only, as the change of S21 from the first case
to the second. The process letter goes with the HBT corner, because the design has no MOS.

============================  ========================================================  ===============  ============
Cause                         Pair                                                      S21 change (dB)  Largest (dB)
============================  ========================================================  ===============  ============
HBT                           slow_hot_fast_passives to fast_hot_low                    +1.84            1.84
passives                      slow_hot to slow_hot_fast_passives                        -1.66            1.95
                              fast_cold to fast_hbt_slow_passives                       +1.95
                              slow_hot_coil_tc to slow_hot_fast_passives_coil_tc        -1.59
                              slow_hot_coil_r0 to slow_hot_fast_passives_coil_r0        -1.64
supply                        slow_hot to slow_hot_high                                 +0.14            0.14
                              fast_cold to fast_cold_low                                +0.04
temperature                   slow_hot to slow_cold                                     -0.31            0.90
                              fast_hot_low to fast_cold_low                             -0.90
                              slow_hot_coil_tc to slow_cold_coil_tc                     +0.37
                              slow_hot_coil_r0 to slow_cold_coil_r0                     -0.31
coil temperature coefficient  tt to tt_coil_tc                                          +0.00            0.35
                              slow_hot to slow_hot_coil_tc                              -0.32
                              slow_cold to slow_cold_coil_tc                            +0.35
                              fast_cold to fast_cold_coil_tc                            +0.13
                              slow_hot_fast_passives to slow_hot_fast_passives_coil_tc  -0.25
coil DC resistance            tt to tt_coil_r0                                          +0.02            0.03
                              slow_hot to slow_hot_coil_r0                              +0.01
                              slow_cold to slow_cold_coil_r0                            +0.01
                              fast_cold to fast_cold_coil_r0                            +0.01
                              slow_hot_fast_passives to slow_hot_fast_passives_coil_r0  +0.03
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
