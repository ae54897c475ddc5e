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
tt                              18.05     2.21     -16.1     -17.6     1.198  18.02      1.203    18.7        3.98      7.48
slow_hot                        17.39     3.32     -13.8     -13.0     1.205  17.33      1.126    22.2        5.14      9.48
slow_cold                       17.19     2.06     -15.2     -13.3     1.206  17.13      1.205    13.5        3.08      5.79
fast_cold                       17.28     1.60     -14.7     -17.3     1.189  17.28      1.224    15.9        3.13      5.91
slow_hot_fast_passives          15.97     3.50     -14.6     -16.4     1.189  15.93      1.116    22.2        5.13      9.43
fast_hbt_slow_passives          19.11     1.45     -15.6     -12.9     1.205  19.08      1.227    15.8        3.13      5.93
fast_hot_low                    18.22     2.54     -15.6     -22.0     1.188  18.22      1.147    23.0        5.28      9.91
slow_hot_high                   17.65     3.26     -14.3     -12.7     1.205  17.60      1.145    25.5        5.17      9.52
typical_cold_low                17.59     1.80     -16.2     -17.9     1.198  17.55      1.215    13.6        3.08      5.81
fast_cold_low                   17.28     1.61     -15.0     -18.1     1.189  17.27      1.214    13.7        3.08      5.82
tt_coil_tc                      18.05     2.21     -16.1     -17.6     1.198  18.02      1.203    18.7        3.98      7.48
slow_hot_coil_tc                17.00     3.37     -14.1     -12.5     1.222  16.93      1.112    22.2        5.14      9.47
slow_cold_coil_tc               17.60     2.02     -14.8     -13.4     1.196  17.54      1.217    13.5        3.08      5.79
fast_cold_coil_tc               17.49     1.56     -14.2     -15.1     1.183  17.49      1.231    15.9        3.13      5.91
slow_hot_fast_passives_coil_tc  15.66     3.55     -14.9     -15.0     1.199  15.62      1.104    22.1        5.13      9.43
tt_coil_r0                      18.06     2.21     -16.1     -17.6     1.298  18.03      1.189    18.7        3.98      7.47
slow_hot_coil_r0                17.36     3.31     -14.0     -13.1     1.326  17.30      1.105    22.2        5.14      9.47
slow_cold_coil_r0               17.19     2.06     -15.2     -13.3     1.332  17.14      1.198    13.5        3.08      5.79
fast_cold_coil_r0               17.29     1.59     -14.7     -17.4     1.270  17.29      1.213    15.9        3.13      5.90
slow_hot_fast_passives_coil_r0  15.97     3.49     -14.7     -16.3     1.271  15.93      1.095    22.1        5.13      9.42
==============================  ========  =======  ========  ========  =====  =========  =======  ==========  ========  ========

S21 spread
----------

==================================================================  ===========  ======================================  ==============================  ====
Cases                                                               Spread (dB)  Lowest                                  Highest                         Note
==================================================================  ===========  ======================================  ==============================  ====
locked corners                                                      2.08         slow_hot_fast_passives (15.97)          tt (18.05)
locked corners and crossings, coils nominal or with aluminium's tc  3.45         slow_hot_fast_passives_coil_tc (15.66)  fast_hbt_slow_passives (19.11)
every case, coils at R0 too                                         3.45         slow_hot_fast_passives_coil_tc (15.66)  fast_hbt_slow_passives (19.11)
==================================================================  ===========  ======================================  ==============================  ====

The limit is 4 dB.

Causes of the spread
--------------------

Each line compares two cases that differ in one cause only, as the change of S21 from the first case
to the second. The process letter goes with the HBT corner, because the design has no MOS.

============================  ========================================================  ===============  ============
Cause                         Pair                                                      S21 change (dB)  Largest (dB)
============================  ========================================================  ===============  ============
HBT                           slow_hot_fast_passives to fast_hot_low                    +2.24            2.24
passives                      slow_hot to slow_hot_fast_passives                        -1.42            1.83
                              fast_cold to fast_hbt_slow_passives                       +1.83
                              slow_hot_coil_tc to slow_hot_fast_passives_coil_tc        -1.34
                              slow_hot_coil_r0 to slow_hot_fast_passives_coil_r0        -1.39
supply                        slow_hot to slow_hot_high                                 +0.27            0.27
                              fast_cold to fast_cold_low                                -0.00
temperature                   slow_hot to slow_cold                                     -0.19            0.94
                              fast_hot_low to fast_cold_low                             -0.94
                              slow_hot_coil_tc to slow_cold_coil_tc                     +0.60
                              slow_hot_coil_r0 to slow_cold_coil_r0                     -0.16
coil temperature coefficient  tt to tt_coil_tc                                          +0.00            0.40
                              slow_hot to slow_hot_coil_tc                              -0.39
                              slow_cold to slow_cold_coil_tc                            +0.40
                              fast_cold to fast_cold_coil_tc                            +0.20
                              slow_hot_fast_passives to slow_hot_fast_passives_coil_tc  -0.31
coil DC resistance            tt to tt_coil_r0                                          +0.01            0.03
                              slow_hot to slow_hot_coil_r0                              -0.03
                              slow_cold to slow_cold_coil_r0                            -0.00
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
slow_hot                Ic1      5.142        5.142    -0.01
slow_hot                Ic2      9.476        9.467    -0.09
slow_cold               Ic1      3.083        3.082    -0.01
slow_cold               Ic2      5.792        5.786    -0.11
fast_cold               Ic1      3.129        3.129    -0.02
fast_cold               Ic2      5.912        5.902    -0.17
slow_hot_fast_passives  Ic1      5.129        5.129    -0.01
slow_hot_fast_passives  Ic2      9.427        9.418    -0.09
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
hbt_wcs_res_wcs_cap_wcs_1v4_m40c  17.19     2.06     -15.2     -13.3     1.206  slow_cold
hbt_wcs_res_wcs_cap_wcs_1v4_125c  17.39     3.32     -13.8     -13.0     1.205  slow_hot
hbt_wcs_res_wcs_cap_wcs_1v6_m40c  17.34     2.03     -15.7     -13.2     1.206
hbt_wcs_res_wcs_cap_wcs_1v6_125c  17.65     3.26     -14.3     -12.7     1.205  slow_hot_high
hbt_wcs_res_wcs_cap_bcs_1v4_m40c  16.53     2.14     -15.4     -19.8     1.190
hbt_wcs_res_wcs_cap_bcs_1v4_125c  16.78     3.40     -14.4     -17.0     1.189
hbt_wcs_res_wcs_cap_bcs_1v6_m40c  16.66     2.10     -15.7     -20.2     1.190
hbt_wcs_res_wcs_cap_bcs_1v6_125c  16.99     3.35     -14.8     -17.1     1.189
hbt_wcs_res_bcs_cap_wcs_1v4_m40c  16.19     2.17     -15.5     -13.4     1.206
hbt_wcs_res_bcs_cap_wcs_1v4_125c  16.60     3.42     -14.0     -13.0     1.205
hbt_wcs_res_bcs_cap_wcs_1v6_m40c  16.33     2.13     -16.0     -13.3     1.206
hbt_wcs_res_bcs_cap_wcs_1v6_125c  16.85     3.36     -14.6     -12.8     1.205
hbt_wcs_res_bcs_cap_bcs_1v4_m40c  15.56     2.24     -15.7     -19.1     1.190
hbt_wcs_res_bcs_cap_bcs_1v4_125c  15.97     3.50     -14.6     -16.4     1.189  slow_hot_fast_passives
hbt_wcs_res_bcs_cap_bcs_1v6_m40c  15.69     2.21     -16.0     -19.7     1.189
hbt_wcs_res_bcs_cap_bcs_1v6_125c  16.16     3.45     -15.1     -16.7     1.189
hbt_bcs_res_wcs_cap_wcs_1v4_m40c  19.12     1.47     -15.7     -13.2     1.205
hbt_bcs_res_wcs_cap_wcs_1v4_125c  19.97     2.37     -15.8     -13.5     1.205
hbt_bcs_res_wcs_cap_wcs_1v6_m40c  19.11     1.45     -15.6     -12.9     1.205  fast_hbt_slow_passives
hbt_bcs_res_wcs_cap_wcs_1v6_125c  19.92     2.36     -15.9     -12.9     1.205
hbt_bcs_res_wcs_cap_bcs_1v4_m40c  18.20     1.53     -14.7     -17.3     1.190
hbt_bcs_res_wcs_cap_bcs_1v4_125c  19.02     2.46     -15.2     -20.8     1.189
hbt_bcs_res_wcs_cap_bcs_1v6_m40c  18.19     1.52     -14.5     -16.5     1.190
hbt_bcs_res_wcs_cap_bcs_1v6_125c  18.94     2.45     -15.1     -19.0     1.189
hbt_bcs_res_bcs_cap_wcs_1v4_m40c  18.13     1.54     -16.1     -13.9     1.205
hbt_bcs_res_bcs_cap_wcs_1v4_125c  19.16     2.45     -16.3     -14.2     1.205
hbt_bcs_res_bcs_cap_wcs_1v6_m40c  18.14     1.53     -15.9     -13.6     1.205
hbt_bcs_res_bcs_cap_wcs_1v6_125c  19.12     2.43     -16.4     -13.7     1.205
hbt_bcs_res_bcs_cap_bcs_1v4_m40c  17.28     1.61     -15.0     -18.1     1.189  fast_cold_low
hbt_bcs_res_bcs_cap_bcs_1v4_125c  18.22     2.54     -15.6     -22.0     1.188  fast_hot_low
hbt_bcs_res_bcs_cap_bcs_1v6_m40c  17.28     1.60     -14.7     -17.3     1.189  fast_cold
hbt_bcs_res_bcs_cap_bcs_1v6_125c  18.16     2.53     -15.5     -20.2     1.188
tt_1v4_m40c                       17.59     1.80     -16.2     -17.9     1.198  typical_cold_low
tt_1v4_125c                       18.28     2.87     -15.4     -17.1     1.197
tt_1v6_m40c                       17.66     1.78     -16.3     -17.6     1.198
tt_1v6_125c                       18.36     2.83     -15.8     -16.7     1.197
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
Lowest S21 (dB)   15.56      hbt_wcs_res_bcs_cap_bcs_1v4_m40c                                      15.56       hbt_wcs_res_bcs_cap_bcs_1v4_m40c
Highest S21 (dB)  19.97      hbt_bcs_res_wcs_cap_wcs_1v4_125c                                      19.97       hbt_bcs_res_wcs_cap_wcs_1v4_125c
Worst NF (dB)     3.50       hbt_wcs_res_bcs_cap_bcs_1v4_125c                                      3.55        slow_hot_fast_passives_coil_tc
Worst S11 (dB)    -13.8      hbt_wcs_res_wcs_cap_wcs_1v4_125c                                      -13.8       slow_hot
Worst S22 (dB)    -12.7      hbt_wcs_res_wcs_cap_wcs_1v6_125c                                      -12.5       slow_hot_coil_tc
Lowest mu         1.188      hbt_bcs_res_bcs_cap_bcs_1v6_125c                                      1.183       fast_cold_coil_tc
S21 spread (dB)   4.41 miss  hbt_wcs_res_bcs_cap_bcs_1v4_m40c to hbt_bcs_res_wcs_cap_wcs_1v4_125c  4.41 miss   hbt_wcs_res_bcs_cap_bcs_1v4_m40c to hbt_bcs_res_wcs_cap_wcs_1v4_125c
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
rppd and rsil            -1.01                hbt_wcs_res_wcs_cap_wcs_1v6_m40c  hbt_wcs_res_bcs_cap_wcs_1v6_m40c  16
cmim                     -0.97                hbt_bcs_res_wcs_cap_wcs_1v6_125c  hbt_bcs_res_wcs_cap_bcs_1v6_125c  16
temperature at bcs HBTs  +1.03                hbt_bcs_res_bcs_cap_wcs_1v4_m40c  hbt_bcs_res_bcs_cap_wcs_1v4_125c  8
temperature at wcs HBTs  +0.51                hbt_wcs_res_bcs_cap_wcs_1v6_m40c  hbt_wcs_res_bcs_cap_wcs_1v6_125c  8
HBT with process         +2.58                hbt_wcs_res_wcs_cap_wcs_1v4_125c  hbt_bcs_res_wcs_cap_wcs_1v4_125c  16
supply                   +0.27                hbt_wcs_res_wcs_cap_wcs_1v4_125c  hbt_wcs_res_wcs_cap_wcs_1v6_125c  18
=======================  ===================  ================================  ================================  =====
