.. Written by make stability (scripts/stability.py) from signoff sim runs. Do not edit.

Stability against the ground inductance
=======================================

The macro has two ground pins, vss1 for stage 1 and vss2 for stage 2, which meet inside the macro
only through the substrate estimate Rsub (7.6 kohm) and the damping resistor Rgnd (500 ohm). An
assembly can bond each pin on a path of its own or tie both to one ground mesh, which brings back
one shared vss, and it can return the RF ports to its own ground or to the pins. The stability
benches compute Edwards-Sinsky mu from 1 to 100 GHz, the span that the assembly condition is set on,
and from 1 to 200 GHz, and S21 at 24.125 GHz, from two AC runs (2303 logarithmic points up to 200.8
GHz, so that 24.125 GHz is one of them) in each of the six arrangements below, with the inductance
from each path to the bench's ground swept from 0 to 30 pH in steps of 5 pH. The supply and the PTAT
references always return to the bench's ground. Where a port returns to a pin, its waves are taken
against that pin.

============================================================  ===============  ================  ===================
Arrangement (bench)                                           rfin returns to  rfout returns to  vss1 and vss2 paths
============================================================  ===============  ================  ===================
Separate paths (separate)                                     bench's ground   bench's ground    each on its own
Shared path (shared)                                          bench's ground   bench's ground    joined, one shared
Ports on the pins, separate paths (pads)                      vss1             vss2              each on its own
Ports on the pins, shared path (pads_shared)                  vss1             vss2              joined, one shared
Input on the bench, output on vss2 (input_bench_output_vss2)  bench's ground   vss2              each on its own
Input on vss1, output on the bench (input_vss1_output_bench)  vss1             bench's ground    each on its own
============================================================  ===============  ================  ===================

Signoff simulates coil, lna_outmatch as schematics and every other cell as extracted from its
layout. The stage cells carry the estimated inductance of their drawn paths, which make paths
inserts (build/paths/). The corners are the five locked corners and fast_hbt_slow_passives_hot_low,
a crossing of fast HBTs with slow passives, hot at low supply. The runs are the first command for
each arrangement's bench and the second for the substrate case below:

- ``signoff sim tb/stability.toml BENCH --corner tt,slow_hot,slow_cold,fast_cold,slow_hot_fast_passives,fast_hbt_slow_passives_hot_low --samples 0 -j 1 --at lvss=0p,5p,10p,15p,20p,25p,30p``
- ``signoff sim tb/stability.toml separate --corner tt,slow_hot,slow_cold,fast_cold,slow_hot_fast_passives,fast_hbt_slow_passives_hot_low --samples 0 -j 1 --at lvss=0p,5p,10p,15p,20p,25p,30p --at rsub=20``

==============================  =======  ===  ====  ====  =======  =====
Corner                          Process  HBT  rppd  cmim  vcc (V)  T (C)
==============================  =======  ===  ====  ====  =======  =====
tt                              tt       typ  typ   typ   1.5      27
slow_hot                        ss       wcs  wcs   wcs   1.4      125
slow_cold                       ss       wcs  wcs   wcs   1.4      -40
fast_cold                       ff       bcs  bcs   bcs   1.6      -40
slow_hot_fast_passives          ss       wcs  bcs   bcs   1.4      125
fast_hbt_slow_passives_hot_low  ff       bcs  wcs   wcs   1.4      125
==============================  =======  ===  ====  ====  =======  =====

Wiring of the stage cells
-------------------------

The path netlists carry these inductances (pH). Where a cell has several paths of a kind, the entry
gives the least, mean and greatest, with their count in parentheses.

=====================================  ======================  ======================
Path                                   lna_stage1              lna_stage2
=====================================  ======================  ======================
Emitter plate to its pin               5.7                     7.6
Each lower HBT's emitter               3.4 / 11.0 / 16.1 (20)  4.6 / 15.2 / 23.0 (38)
Each lower HBT's collector             8.7 / 13.0 / 17.2 (20)  8.7 / 16.7 / 24.0 (38)
Each mirror reference emitter          19.2 / 19.2 / 19.2 (2)  22.3 / 22.3 / 22.3 (2)
Each cascode-base bypass cmim          6.6 / 7.6 / 12.2 (8)    6.6 / 8.5 / 11.3 (8)
Each bypass row's line to its bar tap  2.5 / 2.5 / 2.5 (2)     4.5 / 7.0 / 9.5 (2)
The vss bar from each tap to the pin   18.5 / 18.7 / 18.9 (2)  23.5 / 23.7 / 23.8 (2)
=====================================  ======================  ======================

Assembly condition
------------------

The table gives the largest inductance that keeps mu above 1 at every corner, with every smaller
one, and the lowest mu of the first inductance that fails, with its corner and frequency, and the
span of frequencies over which the sweep's misses lie. The separate and shared paths from 1 to 100
GHz set the datasheet's assembly condition.

From 1 to 100 GHz:

=======================  ==================  ================================================================  ===================
Arrangement              Largest inductance  First miss                                                        Misses lie at (GHz)
=======================  ==================  ================================================================  ===================
separate                 30 pH or more       none up to 30 pH (lowest 1.184 at fast_cold and 30 pH, 11.8 GHz)  none
shared                   10 pH               0.768 at fast_hbt_slow_passives_hot_low and 15 pH, 23.0 GHz       21.7 to 23.7
pads                     30 pH or more       none up to 30 pH (lowest 1.188 at fast_cold and 30 pH, 12.0 GHz)  none
pads_shared              30 pH or more       none up to 30 pH (lowest 1.189 at fast_cold and 30 pH, 12.0 GHz)  none
input_bench_output_vss2  30 pH or more       none up to 30 pH (lowest 1.188 at fast_cold and 30 pH, 12.0 GHz)  none
input_vss1_output_bench  30 pH or more       none up to 30 pH (lowest 1.184 at fast_cold and 30 pH, 11.8 GHz)  none
=======================  ==================  ================================================================  ===================

From 1 to 200 GHz:

=======================  ==================  ======================================================================================  ===================
Arrangement              Largest inductance  First miss                                                                              Misses lie at (GHz)
=======================  ==================  ======================================================================================  ===================
separate                 30 pH or more       none up to 30 pH (lowest 1.130 at fast_hbt_slow_passives_hot_low and 30 pH, 199.9 GHz)  none
shared                   5 pH                0.983 at fast_hbt_slow_passives_hot_low and 10 pH, 125.2 GHz                            21.7 to 125.2
pads                     30 pH or more       none up to 30 pH (lowest 1.071 at fast_hbt_slow_passives_hot_low and 30 pH, 196.2 GHz)  none
pads_shared              30 pH or more       none up to 30 pH (lowest 1.041 at fast_hbt_slow_passives_hot_low and 30 pH, 125.2 GHz)  none
input_bench_output_vss2  30 pH or more       none up to 30 pH (lowest 1.068 at fast_hbt_slow_passives_hot_low and 30 pH, 191.8 GHz)  none
input_vss1_output_bench  30 pH or more       none up to 30 pH (lowest 1.171 at fast_hbt_slow_passives_hot_low and 30 pH, 199.9 GHz)  none
=======================  ==================  ======================================================================================  ===================

With 20 pH on each pin's own path (separate and pads), mu stays above 1 at every corner. The lowest
is 1.185 (separate, fast_cold and 20 pH, 11.9 GHz). With one port on a pin and the other on the
bench's ground (input_bench_output_vss2 and input_vss1_output_bench), again each pin on its own
path, mu stays above 1 at 20 pH as well, with its lowest at 1.185 (input_vss1_output_bench,
fast_cold and 20 pH, 11.9 GHz).

Lowest mu by arrangement
------------------------

Each entry is the lowest mu from 1 to 100 GHz and its frequency in GHz, marked miss at 1 or below. A
run that gave no value reads failed.

Separate paths (separate)
~~~~~~~~~~~~~~~~~~~~~~~~~

==============================  =============  =============  =============  =============  =============  =============  =============
Corner                          0 pH           5 pH           10 pH          15 pH          20 pH          25 pH          30 pH
==============================  =============  =============  =============  =============  =============  =============  =============
tt                              1.198 at 10.9  1.197 at 10.9  1.196 at 10.8  1.195 at 10.8  1.194 at 10.8  1.194 at 10.8  1.193 at 10.8
slow_hot                        1.195 at 99.9  1.192 at 99.7  1.203 at 9.9   1.202 at 9.9   1.201 at 9.9   1.200 at 9.9   1.199 at 9.9
slow_cold                       1.206 at 9.6   1.205 at 9.6   1.204 at 9.6   1.203 at 9.6   1.202 at 9.6   1.201 at 9.6   1.200 at 9.7
fast_cold                       1.189 at 12.0  1.188 at 12.0  1.187 at 11.9  1.186 at 11.9  1.185 at 11.9  1.184 at 11.9  1.184 at 11.8
slow_hot_fast_passives          1.189 at 12.1  1.188 at 12.1  1.187 at 12.0  1.186 at 12.0  1.185 at 12.0  1.185 at 12.0  1.184 at 11.9
fast_hbt_slow_passives_hot_low  1.205 at 9.9   1.204 at 9.9   1.203 at 9.9   1.202 at 9.9   1.201 at 9.9   1.200 at 9.9   1.199 at 9.9
==============================  =============  =============  =============  =============  =============  =============  =============

Shared path (shared)
~~~~~~~~~~~~~~~~~~~~

==============================  =============  =============  =============  ==================  ==================  ==================  ==================
Corner                          0 pH           5 pH           10 pH          15 pH               20 pH               25 pH               30 pH
==============================  =============  =============  =============  ==================  ==================  ==================  ==================
tt                              1.198 at 10.9  1.197 at 10.9  1.196 at 10.9  1.188 at 22.5       0.801 at 22.8 miss  0.535 at 22.8 miss  0.346 at 22.8 miss
slow_hot                        1.195 at 99.9  1.204 at 9.9   1.203 at 9.9   1.202 at 9.9        0.838 at 21.7 miss  0.577 at 21.7 miss  0.390 at 21.7 miss
slow_cold                       1.206 at 9.6   1.205 at 9.7   1.204 at 9.7   1.203 at 9.7        0.868 at 21.9 miss  0.614 at 22.0 miss  0.429 at 22.0 miss
fast_cold                       1.189 at 12.0  1.188 at 12.0  1.186 at 12.0  1.185 at 12.0       0.912 at 23.6 miss  0.616 at 23.7 miss  0.406 at 23.7 miss
slow_hot_fast_passives          1.189 at 12.1  1.188 at 12.1  1.187 at 12.1  1.186 at 12.1       1.186 at 12.1       1.054 at 22.2       0.747 at 22.3 miss
fast_hbt_slow_passives_hot_low  1.205 at 9.9   1.204 at 10.0  1.203 at 10.0  0.768 at 23.0 miss  0.474 at 23.0 miss  0.274 at 23.0 miss  0.130 at 22.9 miss
==============================  =============  =============  =============  ==================  ==================  ==================  ==================

Ports on the pins, separate paths (pads)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============================  =============  =============  =============  =============  =============  =============  =============
Corner                          0 pH           5 pH           10 pH          15 pH          20 pH          25 pH          30 pH
==============================  =============  =============  =============  =============  =============  =============  =============
tt                              1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9
slow_hot                        1.195 at 99.9  1.162 at 99.9  1.177 at 95.9  1.202 at 89.5  1.205 at 9.9   1.205 at 9.9   1.205 at 9.9
slow_cold                       1.206 at 9.6   1.190 at 99.9  1.187 at 98.3  1.206 at 9.6   1.206 at 9.6   1.206 at 9.6   1.206 at 9.6
fast_cold                       1.189 at 12.0  1.189 at 12.0  1.189 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0
slow_hot_fast_passives          1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1
fast_hbt_slow_passives_hot_low  1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9
==============================  =============  =============  =============  =============  =============  =============  =============

Ports on the pins, shared path (pads_shared)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============================  =============  =============  =============  =============  =============  =============  =============
Corner                          0 pH           5 pH           10 pH          15 pH          20 pH          25 pH          30 pH
==============================  =============  =============  =============  =============  =============  =============  =============
tt                              1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9
slow_hot                        1.195 at 99.9  1.195 at 99.9  1.195 at 99.9  1.195 at 99.9  1.195 at 99.9  1.195 at 99.9  1.195 at 99.9
slow_cold                       1.206 at 9.6   1.206 at 9.6   1.206 at 9.6   1.206 at 9.6   1.206 at 9.6   1.206 at 9.6   1.206 at 9.6
fast_cold                       1.189 at 12.0  1.189 at 12.0  1.189 at 12.0  1.189 at 12.0  1.189 at 12.0  1.189 at 12.0  1.189 at 12.0
slow_hot_fast_passives          1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1
fast_hbt_slow_passives_hot_low  1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9
==============================  =============  =============  =============  =============  =============  =============  =============

Input on the bench, output on vss2 (input_bench_output_vss2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============================  =============  =============  =============  =============  =============  =============  =============
Corner                          0 pH           5 pH           10 pH          15 pH          20 pH          25 pH          30 pH
==============================  =============  =============  =============  =============  =============  =============  =============
tt                              1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9
slow_hot                        1.195 at 99.9  1.161 at 99.9  1.194 at 94.6  1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9
slow_cold                       1.206 at 9.6   1.187 at 99.9  1.206 at 97.7  1.206 at 9.6   1.206 at 9.6   1.206 at 9.6   1.206 at 9.6
fast_cold                       1.189 at 12.0  1.189 at 12.0  1.189 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0
slow_hot_fast_passives          1.189 at 12.1  1.189 at 99.9  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1
fast_hbt_slow_passives_hot_low  1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9
==============================  =============  =============  =============  =============  =============  =============  =============

Input on vss1, output on the bench (input_vss1_output_bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============================  =============  =============  =============  =============  =============  =============  =============
Corner                          0 pH           5 pH           10 pH          15 pH          20 pH          25 pH          30 pH
==============================  =============  =============  =============  =============  =============  =============  =============
tt                              1.198 at 10.9  1.197 at 10.9  1.196 at 10.8  1.195 at 10.8  1.194 at 10.8  1.194 at 10.8  1.193 at 10.8
slow_hot                        1.195 at 99.9  1.183 at 99.9  1.203 at 9.9   1.202 at 9.9   1.201 at 9.9   1.200 at 9.9   1.199 at 9.9
slow_cold                       1.206 at 9.6   1.201 at 99.9  1.204 at 9.6   1.203 at 9.6   1.202 at 9.6   1.201 at 9.6   1.200 at 9.6
fast_cold                       1.189 at 12.0  1.188 at 12.0  1.187 at 11.9  1.186 at 11.9  1.185 at 11.9  1.185 at 11.9  1.184 at 11.8
slow_hot_fast_passives          1.189 at 12.1  1.188 at 12.1  1.187 at 12.0  1.186 at 12.0  1.186 at 12.0  1.185 at 12.0  1.184 at 11.9
fast_hbt_slow_passives_hot_low  1.205 at 9.9   1.204 at 9.9   1.203 at 9.9   1.202 at 9.9   1.201 at 9.9   1.200 at 9.9   1.199 at 9.9
==============================  =============  =============  =============  =============  =============  =============  =============

Note that some entries keep mu above 1 with its lowest value at 99 GHz or more, at the top of the
sweep (input_bench_output_vss2 at 0 pH, input_bench_output_vss2 at 5 pH, input_vss1_output_bench at
0 pH, input_vss1_output_bench at 5 pH, pads at 0 pH, pads at 5 pH, pads_shared at 0 pH, pads_shared
at 5 pH, pads_shared at 10 pH, pads_shared at 15 pH, pads_shared at 20 pH, pads_shared at 25 pH,
pads_shared at 30 pH, separate at 0 pH, separate at 5 pH, shared at 0 pH). mu can fall further just
above 200 GHz, which these benches do not cover.

S21 at 10 pH
------------

==============================  ===================  ================
Corner                          Separate paths (dB)  Shared path (dB)
==============================  ===================  ================
tt                              17.42                18.56
slow_hot                        16.46                17.04
slow_cold                       16.43                17.12
fast_cold                       17.10                18.28
slow_hot_fast_passives          15.25                16.03
fast_hbt_slow_passives_hot_low  19.26                20.72
==============================  ===================  ================

S21 is at 24.125 GHz with 10 pH on each path.

Substrate at 20 ohm
-------------------

The separate paths again, with Rsub at 20 ohm (the earlier estimate of the substrate between the
cells) in place of 7.6 kohm, and Rgnd still in parallel with it.

==============================  =============  =============  =============  =============  =============  =============  =============
Corner                          0 pH           5 pH           10 pH          15 pH          20 pH          25 pH          30 pH
==============================  =============  =============  =============  =============  =============  =============  =============
tt                              1.198 at 10.9  1.197 at 10.9  1.196 at 10.9  1.195 at 10.9  1.194 at 10.9  1.193 at 10.9  1.192 at 11.0
slow_hot                        1.195 at 99.9  1.204 at 9.9   1.203 at 9.9   1.202 at 9.9   1.201 at 9.9   1.201 at 10.0  1.200 at 10.0
slow_cold                       1.206 at 9.6   1.205 at 9.6   1.204 at 9.7   1.203 at 9.7   1.202 at 9.7   1.201 at 9.8   1.200 at 9.8
fast_cold                       1.189 at 12.0  1.188 at 12.0  1.187 at 11.9  1.186 at 12.0  1.185 at 12.0  1.184 at 12.0  1.183 at 12.1
slow_hot_fast_passives          1.189 at 12.1  1.188 at 12.1  1.187 at 12.1  1.186 at 12.1  1.185 at 12.1  1.184 at 12.1  1.183 at 12.1
fast_hbt_slow_passives_hot_low  1.205 at 9.9   1.204 at 9.9   1.203 at 9.9   1.202 at 10.0  1.201 at 10.0  1.200 at 10.0  1.199 at 10.1
==============================  =============  =============  =============  =============  =============  =============  =============

mu then stays above 1 at every corner up to 30 pH, the end of the sweep, with its lowest at 1.183
(fast_cold and 30 pH, 12.1 GHz). With Rsub at 7.6 kohm the separate paths hold to 30 pH.

Runs without a value
--------------------

Every run gave a value at every corner and inductance.
