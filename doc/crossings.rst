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
tt                              18.59     2.28     -16.6     -25.6     1.038  18.60      1.237    18.7        3.98      7.48
slow_hot                        18.53     3.40     -12.6     -11.8     1.046  18.50      1.163    22.2        5.14      9.48
slow_cold                       18.21     2.11     -14.3     -13.0     1.043  18.18      1.235    13.5        3.08      5.79
fast_cold                       17.09     1.64     -16.5     -10.5     1.036  17.13      1.248    15.9        3.13      5.91
slow_hot_fast_passives          16.60     3.59     -13.5     -15.4     1.047  16.59      1.157    22.2        5.13      9.43
fast_hbt_slow_passives          19.48     1.50     -17.4     -14.0     1.033  19.48      1.248    15.8        3.13      5.93
fast_hot_low                    18.11     2.63     -17.0     -12.4     1.035  18.16      1.176    23.0        5.28      9.91
slow_hot_high                   18.64     3.35     -13.3     -11.6     1.045  18.61      1.177    25.5        5.17      9.52
typical_cold_low                18.19     1.84     -16.8     -26.2     1.038  18.18      1.249    13.6        3.08      5.81
fast_cold_low                   17.16     1.65     -16.6     -10.8     1.036  17.20      1.240    13.7        3.08      5.82
tt_coil_tc                      18.59     2.28     -16.6     -25.6     1.038  18.60      1.237    18.7        3.98      7.48
slow_hot_coil_tc                18.23     3.45     -12.7     -11.2     1.050  18.19      1.150    22.2        5.14      9.47
slow_cold_coil_tc               18.55     2.07     -14.1     -13.5     1.039  18.52      1.247    13.5        3.08      5.79
fast_cold_coil_tc               17.15     1.60     -15.9     -9.4      1.032  17.20      1.252    15.9        3.13      5.91
slow_hot_fast_passives_coil_tc  16.38     3.63     -13.7     -14.2     1.051  16.37      1.146    22.1        5.13      9.43
tt_coil_r0                      18.62     2.27     -16.6     -25.3     1.030  18.63      1.224    18.7        3.98      7.47
slow_hot_coil_r0                18.54     3.39     -12.6     -11.9     1.038  18.52      1.142    22.2        5.14      9.47
slow_cold_coil_r0               18.22     2.11     -14.3     -12.9     1.034  18.19      1.228    13.5        3.08      5.79
fast_cold_coil_r0               17.11     1.64     -16.5     -10.5     1.027  17.15      1.237    15.9        3.13      5.90
slow_hot_fast_passives_coil_r0  16.63     3.58     -13.5     -15.1     1.040  16.63      1.137    22.1        5.13      9.42
==============================  ========  =======  ========  ========  =====  =========  =======  ==========  ========  ========

S21 spread
----------

==================================================================  ===========  ======================================  ==============================  ====
Cases                                                               Spread (dB)  Lowest                                  Highest                         Note
==================================================================  ===========  ======================================  ==============================  ====
locked corners                                                      2.00         slow_hot_fast_passives (16.60)          tt (18.59)
locked corners and crossings, coils nominal or with aluminium's tc  3.10         slow_hot_fast_passives_coil_tc (16.38)  fast_hbt_slow_passives (19.48)
every case, coils at R0 too                                         3.10         slow_hot_fast_passives_coil_tc (16.38)  fast_hbt_slow_passives (19.48)
==================================================================  ===========  ======================================  ==============================  ====

The limit is 4 dB.

Causes of the spread
--------------------

Each line compares two cases that differ in one cause only, as the change of S21 from the first case
to the second. The process letter goes with the HBT corner, because the design has no MOS.

============================  ========================================================  ===============  ============
Cause                         Pair                                                      S21 change (dB)  Largest (dB)
============================  ========================================================  ===============  ============
HBT                           slow_hot_fast_passives to fast_hot_low                    +1.51            1.51
passives                      slow_hot to slow_hot_fast_passives                        -1.93            2.39
                              fast_cold to fast_hbt_slow_passives                       +2.39
                              slow_hot_coil_tc to slow_hot_fast_passives_coil_tc        -1.85
                              slow_hot_coil_r0 to slow_hot_fast_passives_coil_r0        -1.91
supply                        slow_hot to slow_hot_high                                 +0.11            0.11
                              fast_cold to fast_cold_low                                +0.08
temperature                   slow_hot to slow_cold                                     -0.31            0.94
                              fast_hot_low to fast_cold_low                             -0.94
                              slow_hot_coil_tc to slow_cold_coil_tc                     +0.32
                              slow_hot_coil_r0 to slow_cold_coil_r0                     -0.32
coil temperature coefficient  tt to tt_coil_tc                                          +0.00            0.34
                              slow_hot to slow_hot_coil_tc                              -0.30
                              slow_cold to slow_cold_coil_tc                            +0.34
                              fast_cold to fast_cold_coil_tc                            +0.06
                              slow_hot_fast_passives to slow_hot_fast_passives_coil_tc  -0.22
coil DC resistance            tt to tt_coil_r0                                          +0.02            0.03
                              slow_hot to slow_hot_coil_r0                              +0.02
                              slow_cold to slow_cold_coil_r0                            +0.01
                              fast_cold to fast_cold_coil_r0                            +0.02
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
