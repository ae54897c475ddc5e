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
tt                              18.56     2.27     -17.1     -16.8     1.198  18.55      1.222    18.7        3.98      7.48
slow_hot                        18.29     3.40     -13.1     -12.4     1.205  18.23      1.157    22.2        5.14      9.48
slow_cold                       17.91     2.11     -15.0     -12.8     1.206  17.86      1.225    13.5        3.08      5.79
fast_cold                       17.30     1.64     -16.4     -13.6     1.188  17.32      1.228    15.9        3.13      5.91
slow_hot_fast_passives          16.59     3.59     -14.0     -18.7     1.189  16.56      1.137    22.2        5.13      9.43
fast_hbt_slow_passives          19.42     1.49     -17.5     -11.3     1.205  19.41      1.233    15.8        3.13      5.93
fast_hot_low                    18.42     2.61     -17.3     -15.8     1.188  18.46      1.162    23.0        5.28      9.91
slow_hot_high                   18.48     3.34     -13.9     -12.1     1.205  18.44      1.174    25.5        5.17      9.52
typical_cold_low                18.07     1.84     -17.3     -17.0     1.198  18.05      1.228    13.6        3.08      5.81
fast_cold_low                   17.36     1.65     -16.7     -14.1     1.188  17.38      1.219    13.7        3.08      5.82
tt_coil_tc                      18.56     2.27     -17.1     -16.8     1.198  18.55      1.222    18.7        3.98      7.48
slow_hot_coil_tc                17.88     3.45     -13.3     -12.0     1.221  17.82      1.140    22.2        5.14      9.47
slow_cold_coil_tc               18.32     2.06     -14.7     -12.7     1.196  18.28      1.236    13.5        3.08      5.79
fast_cold_coil_tc               17.44     1.60     -15.9     -12.0     1.183  17.47      1.234    15.9        3.13      5.91
slow_hot_fast_passives_coil_tc  16.29     3.63     -14.2     -16.6     1.198  16.25      1.125    22.1        5.13      9.43
tt_coil_r0                      18.58     2.27     -17.1     -16.8     1.296  18.58      1.209    18.7        3.98      7.47
slow_hot_coil_r0                18.27     3.39     -13.2     -12.4     1.323  18.22      1.135    22.2        5.14      9.47
slow_cold_coil_r0               17.92     2.11     -15.0     -12.8     1.330  17.87      1.219    13.5        3.08      5.79
fast_cold_coil_r0               17.32     1.64     -16.4     -13.7     1.268  17.34      1.217    15.9        3.13      5.90
slow_hot_fast_passives_coil_r0  16.61     3.58     -14.0     -18.5     1.268  16.59      1.117    22.1        5.13      9.42
==============================  ========  =======  ========  ========  =====  =========  =======  ==========  ========  ========

S21 spread
----------

==================================================================  ===========  ======================================  ==============================  ====
Cases                                                               Spread (dB)  Lowest                                  Highest                         Note
==================================================================  ===========  ======================================  ==============================  ====
locked corners                                                      1.97         slow_hot_fast_passives (16.59)          tt (18.56)
locked corners and crossings, coils nominal or with aluminium's tc  3.14         slow_hot_fast_passives_coil_tc (16.29)  fast_hbt_slow_passives (19.42)
every case, coils at R0 too                                         3.14         slow_hot_fast_passives_coil_tc (16.29)  fast_hbt_slow_passives (19.42)
==================================================================  ===========  ======================================  ==============================  ====

The limit is 4 dB.

Causes of the spread
--------------------

Each line compares two cases that differ in one cause only, as the change of S21 from the first case
to the second. The process letter goes with the HBT corner, because the design has no MOS.

============================  ========================================================  ===============  ============
Cause                         Pair                                                      S21 change (dB)  Largest (dB)
============================  ========================================================  ===============  ============
HBT                           slow_hot_fast_passives to fast_hot_low                    +1.83            1.83
passives                      slow_hot to slow_hot_fast_passives                        -1.70            2.12
                              fast_cold to fast_hbt_slow_passives                       +2.12
                              slow_hot_coil_tc to slow_hot_fast_passives_coil_tc        -1.60
                              slow_hot_coil_r0 to slow_hot_fast_passives_coil_r0        -1.66
supply                        slow_hot to slow_hot_high                                 +0.19            0.19
                              fast_cold to fast_cold_low                                +0.06
temperature                   slow_hot to slow_cold                                     -0.37            1.06
                              fast_hot_low to fast_cold_low                             -1.06
                              slow_hot_coil_tc to slow_cold_coil_tc                     +0.44
                              slow_hot_coil_r0 to slow_cold_coil_r0                     -0.35
coil temperature coefficient  tt to tt_coil_tc                                          +0.00            0.41
                              slow_hot to slow_hot_coil_tc                              -0.41
                              slow_cold to slow_cold_coil_tc                            +0.41
                              fast_cold to fast_cold_coil_tc                            +0.13
                              slow_hot_fast_passives to slow_hot_fast_passives_coil_tc  -0.30
coil DC resistance            tt to tt_coil_r0                                          +0.02            0.02
                              slow_hot to slow_hot_coil_r0                              -0.01
                              slow_cold to slow_cold_coil_r0                            +0.01
                              fast_cold to fast_cold_coil_r0                            +0.02
                              slow_hot_fast_passives to slow_hot_fast_passives_coil_r0  +0.02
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

Corner grid
-----------

The grid crosses both HBT corners (wcs with process ss, bcs with ff) with both resistor corners,
both cmim corners, 1.4 and 1.6 V and -40 and 125 C, which makes 32 corners, and adds typical
process, HBTs and passives at the four supply and temperature ends. The kit's resistor corner sets
rppd and rsil together. A name gives the corners and the ends in that order, so
hbt_bcs_res_wcs_cap_bcs_1v4_125c is bcs HBTs, wcs resistors and bcs cmim at 1.4 V and 125 C, and
m40c stands for -40 C. The sparam and noise benches are run at each of the 36 corners with ``signoff
sim tb/grid.toml BENCH --corner CASE --samples 0 -j 1``. Signoff simulates coil, lna_outmatch as
schematics and every other cell as extracted from its layout. The stage cells are read from
build/paths in every run, which holds the extracted cells with the estimated inductance of their
drawn paths (make paths).

S21 is at 24.125 GHz, NF at 24.125 GHz, S11 and S22 are the worst over 24.0 to 24.25 GHz and mu is
the lowest from 1 to 60 GHz. A figure past its limit is marked miss. The last column names the
earlier case with the same conditions, where there is one.

================================  ========  =======  ========  ========  =====  ======================
Corner                            S21 (dB)  NF (dB)  S11 (dB)  S22 (dB)  mu     Same as
================================  ========  =======  ========  ========  =====  ======================
hbt_wcs_res_wcs_cap_wcs_1v4_m40c  17.91     2.11     -15.0     -12.8     1.206  slow_cold
hbt_wcs_res_wcs_cap_wcs_1v4_125c  18.29     3.40     -13.1     -12.4     1.205  slow_hot
hbt_wcs_res_wcs_cap_wcs_1v6_m40c  18.02     2.08     -15.7     -12.7     1.206
hbt_wcs_res_wcs_cap_wcs_1v6_125c  18.48     3.34     -13.9     -12.1     1.205  slow_hot_high
hbt_wcs_res_wcs_cap_bcs_1v4_m40c  17.06     2.18     -15.6     -23.4     1.190
hbt_wcs_res_wcs_cap_bcs_1v4_125c  17.51     3.48     -13.8     -19.1     1.189
hbt_wcs_res_wcs_cap_bcs_1v6_m40c  17.14     2.15     -16.2     -24.0     1.190
hbt_wcs_res_wcs_cap_bcs_1v6_125c  17.61     3.43     -14.6     -19.5     1.189
hbt_wcs_res_bcs_cap_wcs_1v4_m40c  16.78     2.21     -15.2     -13.2     1.206
hbt_wcs_res_bcs_cap_wcs_1v4_125c  17.38     3.50     -13.3     -12.6     1.205
hbt_wcs_res_bcs_cap_wcs_1v6_m40c  16.88     2.18     -15.9     -13.2     1.206
hbt_wcs_res_bcs_cap_wcs_1v6_125c  17.55     3.44     -14.0     -12.5     1.205
hbt_wcs_res_bcs_cap_bcs_1v4_m40c  15.99     2.29     -15.8     -23.0     1.189
hbt_wcs_res_bcs_cap_bcs_1v4_125c  16.59     3.59     -14.0     -18.7     1.189  slow_hot_fast_passives
hbt_wcs_res_bcs_cap_bcs_1v6_m40c  16.08     2.26     -16.5     -24.0     1.189
hbt_wcs_res_bcs_cap_bcs_1v6_125c  16.69     3.54     -14.8     -19.4     1.189
hbt_bcs_res_wcs_cap_wcs_1v4_m40c  19.51     1.51     -17.5     -11.5     1.205
hbt_bcs_res_wcs_cap_wcs_1v4_125c  20.56     2.44     -17.6     -11.8     1.205
hbt_bcs_res_wcs_cap_wcs_1v6_m40c  19.42     1.49     -17.5     -11.3     1.205  fast_hbt_slow_passives
hbt_bcs_res_wcs_cap_wcs_1v6_125c  20.35     2.43     -18.1     -11.4     1.204
hbt_bcs_res_wcs_cap_bcs_1v4_m40c  18.30     1.57     -16.3     -13.3     1.190
hbt_bcs_res_wcs_cap_bcs_1v4_125c  19.25     2.54     -16.9     -14.9     1.188
hbt_bcs_res_wcs_cap_bcs_1v6_m40c  18.21     1.56     -16.1     -12.9     1.190
hbt_bcs_res_wcs_cap_bcs_1v6_125c  19.03     2.52     -17.1     -14.0     1.188
hbt_bcs_res_bcs_cap_wcs_1v4_m40c  18.46     1.58     -17.9     -12.5     1.205
hbt_bcs_res_bcs_cap_wcs_1v4_125c  19.68     2.52     -17.9     -12.8     1.205
hbt_bcs_res_bcs_cap_wcs_1v6_m40c  18.40     1.57     -17.8     -12.2     1.205
hbt_bcs_res_bcs_cap_wcs_1v6_125c  19.51     2.50     -18.5     -12.4     1.205
hbt_bcs_res_bcs_cap_bcs_1v4_m40c  17.36     1.65     -16.7     -14.1     1.188  fast_cold_low
hbt_bcs_res_bcs_cap_bcs_1v4_125c  18.42     2.61     -17.3     -15.8     1.188  fast_hot_low
hbt_bcs_res_bcs_cap_bcs_1v6_m40c  17.30     1.64     -16.4     -13.6     1.188  fast_cold
hbt_bcs_res_bcs_cap_bcs_1v6_125c  18.24     2.60     -17.5     -14.9     1.188
tt_1v4_m40c                       18.07     1.84     -17.3     -17.0     1.198  typical_cold_low
tt_1v4_125c                       18.98     2.94     -15.7     -16.6     1.197
tt_1v6_m40c                       18.07     1.82     -17.8     -16.7     1.198
tt_1v6_125c                       18.93     2.91     -16.5     -16.2     1.197
================================  ========  =======  ========  ========  =====  ======================

Extremes over the grid and over every case
------------------------------------------

Every case holds the 20 earlier cases (locked corners, crossings and coil cases) and the 36 grid
corners. A figure reads failed where a corner gave no value, and the corner column then names the
corners without one. The S21 spread is the highest S21 less the lowest, and a spread above its goal
of 4 dB is marked miss too.

================  =========  ====================================================================  ==========  ====================================================================
Figure            Grid       Grid corner                                                           Every case  Case
================  =========  ====================================================================  ==========  ====================================================================
Lowest S21 (dB)   15.99      hbt_wcs_res_bcs_cap_bcs_1v4_m40c                                      15.99       hbt_wcs_res_bcs_cap_bcs_1v4_m40c
Highest S21 (dB)  20.56      hbt_bcs_res_wcs_cap_wcs_1v4_125c                                      20.56       hbt_bcs_res_wcs_cap_wcs_1v4_125c
Worst NF (dB)     3.59       hbt_wcs_res_bcs_cap_bcs_1v4_125c                                      3.63        slow_hot_fast_passives_coil_tc
Worst S11 (dB)    -13.1      hbt_wcs_res_wcs_cap_wcs_1v4_125c                                      -13.1       slow_hot
Worst S22 (dB)    -11.3      hbt_bcs_res_wcs_cap_wcs_1v6_m40c                                      -11.3       fast_hbt_slow_passives
Lowest mu         1.188      hbt_bcs_res_bcs_cap_bcs_1v6_125c                                      1.183       fast_cold_coil_tc
S21 spread (dB)   4.57 miss  hbt_wcs_res_bcs_cap_bcs_1v4_m40c to hbt_bcs_res_wcs_cap_wcs_1v4_125c  4.57 miss   hbt_wcs_res_bcs_cap_bcs_1v4_m40c to hbt_bcs_res_wcs_cap_wcs_1v4_125c
================  =========  ====================================================================  ==========  ====================================================================

Causes of the grid's spread
---------------------------

Each line takes the pairs of grid corners that differ in the one cause alone, every other condition
equal, and gives the largest change of S21 from the first corner to the second. The temperature
lines hold the HBT corner, and the HBT line flips the process letter with it, because the design has
no MOS.

=======================  ===================  ================================  ================================  =====
Cause                    Largest change (dB)  From                              To                                Pairs
=======================  ===================  ================================  ================================  =====
rppd and rsil            -1.13                hbt_wcs_res_wcs_cap_wcs_1v4_m40c  hbt_wcs_res_bcs_cap_wcs_1v4_m40c  16
cmim                     -1.32                hbt_bcs_res_wcs_cap_wcs_1v6_125c  hbt_bcs_res_wcs_cap_bcs_1v6_125c  16
temperature at bcs HBTs  +1.22                hbt_bcs_res_bcs_cap_wcs_1v4_m40c  hbt_bcs_res_bcs_cap_wcs_1v4_125c  8
temperature at wcs HBTs  +0.67                hbt_wcs_res_bcs_cap_wcs_1v6_m40c  hbt_wcs_res_bcs_cap_wcs_1v6_125c  8
HBT with process         +2.30                hbt_wcs_res_bcs_cap_wcs_1v4_125c  hbt_bcs_res_bcs_cap_wcs_1v4_125c  16
supply                   -0.22                hbt_bcs_res_wcs_cap_bcs_1v4_125c  hbt_bcs_res_wcs_cap_bcs_1v6_125c  18
=======================  ===================  ================================  ================================  =====
