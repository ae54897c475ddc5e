.. Written by make stability (scripts/stability.py) from signoff sim runs. Do not edit.

Stability against the ground inductance
=======================================

The macro has two ground pins, vss1 for stage 1 and vss2 for stage 2, which meet inside the macro
only through the substrate estimate Rsub (7.4 kohm) and the damping resistor Rgnd (500 ohm). An
assembly can bond each pin on a path of its own or tie both to one ground mesh, which brings back
one shared vss, and it can return the RF ports to its own ground or to the pins. The stability
benches compute Edwards-Sinsky mu from 1 to 100 GHz and S21 at 24.125 GHz from two AC runs (2001
logarithmic points up to 100.16 GHz, so that 24.125 GHz is one of them) in each of the six
arrangements below, with the inductance from each path to the bench's ground swept from 0 to 30 pH
in steps of 5 pH. The supply and the PTAT references always return to the bench's ground. Where a
port returns to a pin, its waves are taken against that pin.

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

=============================  ======================  ======================
Path                           lna_stage1              lna_stage2
=============================  ======================  ======================
Emitter plate to its pin       0.8                     0.9
Each lower HBT's emitter       3.4 / 11.0 / 16.1 (20)  4.6 / 15.2 / 23.0 (38)
Each lower HBT's collector     8.7 / 13.0 / 17.2 (20)  8.7 / 16.7 / 24.0 (38)
Each mirror reference emitter  19.2 / 19.2 / 19.2 (2)  22.3 / 22.3 / 22.3 (2)
Each cascode-base bypass cmim  6.6 / 7.6 / 12.2 (8)    6.6 / 8.5 / 11.3 (8)
Frame to the vss pin           3.6                     6.1
=============================  ======================  ======================

Assembly condition
------------------

The table gives the largest inductance that keeps mu above 1 at every corner, with every smaller
one, and the lowest mu of the first inductance that fails, with its corner and frequency, and the
span of frequencies over which the sweep's misses lie. The separate and shared paths set the
datasheet's assembly condition.

=======================  ==================  =====================================================================================  ===================
Arrangement              Largest inductance  First miss                                                                             Misses lie at (GHz)
=======================  ==================  =====================================================================================  ===================
separate                 30 pH or more       none up to 30 pH (lowest 1.183 at slow_hot_fast_passives and 30 pH, 12.0 GHz)          none
shared                   10 pH               0.635 at fast_hbt_slow_passives_hot_low and 15 pH, 23.6 GHz                            22.1 to 24.2
pads                     30 pH or more       none up to 30 pH (lowest 1.178 at fast_hbt_slow_passives_hot_low and 30 pH, 90.9 GHz)  none
pads_shared              30 pH or more       none up to 30 pH (lowest 1.188 at fast_cold and 30 pH, 12.0 GHz)                       none
input_bench_output_vss2  30 pH or more       none up to 30 pH (lowest 1.188 at fast_cold and 30 pH, 12.0 GHz)                       none
input_vss1_output_bench  30 pH or more       none up to 30 pH (lowest 1.184 at slow_hot_fast_passives and 30 pH, 12.0 GHz)          none
=======================  ==================  =====================================================================================  ===================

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
tt                              1.198 at 10.9  1.197 at 10.9  1.196 at 10.9  1.195 at 10.9  1.194 at 10.8  1.193 at 10.8  1.192 at 10.8
slow_hot                        1.205 at 9.9   1.204 at 9.9   1.203 at 9.9   1.202 at 9.9   1.201 at 9.9   1.200 at 9.9   1.199 at 9.9
slow_cold                       1.206 at 9.7   1.205 at 9.7   1.204 at 9.7   1.203 at 9.7   1.202 at 9.7   1.201 at 9.7   1.200 at 9.7
fast_cold                       1.188 at 12.0  1.188 at 12.0  1.187 at 12.0  1.186 at 11.9  1.185 at 11.9  1.184 at 11.9  1.183 at 11.9
slow_hot_fast_passives          1.189 at 12.2  1.188 at 12.1  1.187 at 12.1  1.186 at 12.1  1.185 at 12.1  1.184 at 12.0  1.183 at 12.0
fast_hbt_slow_passives_hot_low  1.205 at 10.0  1.204 at 9.9   1.203 at 9.9   1.202 at 9.9   1.201 at 9.9   1.200 at 9.9   1.199 at 9.9
==============================  =============  =============  =============  =============  =============  =============  =============

Shared path (shared)
~~~~~~~~~~~~~~~~~~~~

==============================  =============  =============  =============  ==================  ==================  ==================  ==================
Corner                          0 pH           5 pH           10 pH          15 pH               20 pH               25 pH               30 pH
==============================  =============  =============  =============  ==================  ==================  ==================  ==================
tt                              1.198 at 10.9  1.197 at 10.9  1.196 at 10.9  1.018 at 23.3       0.666 at 23.3 miss  0.430 at 23.3 miss  0.262 at 23.2 miss
slow_hot                        1.205 at 9.9   1.204 at 9.9   1.203 at 9.9   1.001 at 22.2       0.672 at 22.2 miss  0.447 at 22.2 miss  0.285 at 22.1 miss
slow_cold                       1.206 at 9.7   1.205 at 9.7   1.204 at 9.7   1.061 at 22.4       0.734 at 22.4 miss  0.507 at 22.4 miss  0.342 at 22.4 miss
fast_cold                       1.188 at 12.0  1.187 at 12.0  1.186 at 12.0  1.185 at 12.0       0.790 at 24.2 miss  0.521 at 24.1 miss  0.331 at 24.1 miss
slow_hot_fast_passives          1.189 at 12.2  1.188 at 12.1  1.187 at 12.1  1.186 at 12.1       1.186 at 12.1       0.833 at 22.7 miss  0.568 at 22.7 miss
fast_hbt_slow_passives_hot_low  1.205 at 10.0  1.204 at 10.0  1.050 at 23.6  0.635 at 23.6 miss  0.376 at 23.5 miss  0.198 at 23.5 miss  0.068 at 23.4 miss
==============================  =============  =============  =============  ==================  ==================  ==================  ==================

Ports on the pins, separate paths (pads)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============================  =============  =============  =============  =============  =============  =============  =============
Corner                          0 pH           5 pH           10 pH          15 pH          20 pH          25 pH          30 pH
==============================  =============  =============  =============  =============  =============  =============  =============
tt                              1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9
slow_hot                        1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9
slow_cold                       1.206 at 9.7   1.206 at 9.7   1.206 at 9.7   1.206 at 9.7   1.206 at 9.7   1.205 at 9.7   1.205 at 9.7
fast_cold                       1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0
slow_hot_fast_passives          1.189 at 12.2  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1
fast_hbt_slow_passives_hot_low  1.205 at 10.0  1.204 at 10.0  1.204 at 10.0  1.204 at 10.0  1.204 at 10.0  1.118 at 96.8  1.178 at 90.9
==============================  =============  =============  =============  =============  =============  =============  =============

Ports on the pins, shared path (pads_shared)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============================  =============  =============  =============  =============  =============  =============  =============
Corner                          0 pH           5 pH           10 pH          15 pH          20 pH          25 pH          30 pH
==============================  =============  =============  =============  =============  =============  =============  =============
tt                              1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9
slow_hot                        1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9
slow_cold                       1.206 at 9.7   1.206 at 9.7   1.206 at 9.7   1.206 at 9.7   1.206 at 9.7   1.206 at 9.7   1.206 at 9.7
fast_cold                       1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0
slow_hot_fast_passives          1.189 at 12.2  1.189 at 12.2  1.189 at 12.2  1.189 at 12.2  1.189 at 12.2  1.189 at 12.2  1.189 at 12.2
fast_hbt_slow_passives_hot_low  1.205 at 10.0  1.204 at 10.0  1.204 at 10.0  1.204 at 10.0  1.204 at 10.0  1.204 at 10.0  1.204 at 10.0
==============================  =============  =============  =============  =============  =============  =============  =============

Input on the bench, output on vss2 (input_bench_output_vss2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============================  =============  =============  =============  =============  =============  =============  =============
Corner                          0 pH           5 pH           10 pH          15 pH          20 pH          25 pH          30 pH
==============================  =============  =============  =============  =============  =============  =============  =============
tt                              1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9
slow_hot                        1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9
slow_cold                       1.206 at 9.7   1.206 at 9.7   1.206 at 9.7   1.206 at 9.7   1.206 at 9.7   1.205 at 9.7   1.205 at 9.7
fast_cold                       1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0  1.188 at 12.0
slow_hot_fast_passives          1.189 at 12.2  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1
fast_hbt_slow_passives_hot_low  1.205 at 10.0  1.204 at 10.0  1.204 at 10.0  1.204 at 10.0  1.204 at 10.0  1.204 at 10.0  1.204 at 10.0
==============================  =============  =============  =============  =============  =============  =============  =============

Input on vss1, output on the bench (input_vss1_output_bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============================  =============  =============  =============  =============  =============  =============  =============
Corner                          0 pH           5 pH           10 pH          15 pH          20 pH          25 pH          30 pH
==============================  =============  =============  =============  =============  =============  =============  =============
tt                              1.198 at 10.9  1.197 at 10.9  1.196 at 10.9  1.195 at 10.9  1.194 at 10.8  1.193 at 10.8  1.193 at 10.8
slow_hot                        1.205 at 9.9   1.204 at 9.9   1.203 at 9.9   1.202 at 9.9   1.201 at 9.9   1.200 at 9.9   1.199 at 9.9
slow_cold                       1.206 at 9.7   1.205 at 9.7   1.204 at 9.7   1.203 at 9.7   1.202 at 9.7   1.201 at 9.7   1.200 at 9.7
fast_cold                       1.188 at 12.0  1.188 at 12.0  1.187 at 12.0  1.186 at 11.9  1.185 at 11.9  1.184 at 11.9  1.184 at 11.9
slow_hot_fast_passives          1.189 at 12.2  1.188 at 12.1  1.187 at 12.1  1.186 at 12.1  1.185 at 12.0  1.184 at 12.0  1.184 at 12.0
fast_hbt_slow_passives_hot_low  1.205 at 10.0  1.204 at 9.9   1.203 at 9.9   1.202 at 9.9   1.201 at 9.9   1.200 at 9.9   1.199 at 9.9
==============================  =============  =============  =============  =============  =============  =============  =============

S21 at 10 pH
------------

==============================  ===================  ================
Corner                          Separate paths (dB)  Shared path (dB)
==============================  ===================  ================
tt                              18.01                19.29
slow_hot                        17.24                17.94
slow_cold                       17.11                17.91
fast_cold                       17.33                18.43
slow_hot_fast_passives          15.84                16.74
fast_hbt_slow_passives_hot_low  20.02                21.65
==============================  ===================  ================

S21 is at 24.125 GHz with 10 pH on each path.

Substrate at 20 ohm
-------------------

The separate paths again, with Rsub at 20 ohm (the earlier estimate of the substrate between the
cells) in place of 7.4 kohm, and Rgnd still in parallel with it.

==============================  =============  =============  =============  =============  =============  =============  =============
Corner                          0 pH           5 pH           10 pH          15 pH          20 pH          25 pH          30 pH
==============================  =============  =============  =============  =============  =============  =============  =============
tt                              1.198 at 10.9  1.197 at 10.9  1.196 at 10.9  1.195 at 10.9  1.194 at 10.9  1.193 at 11.0  1.192 at 11.0
slow_hot                        1.205 at 9.9   1.204 at 9.9   1.203 at 9.9   1.202 at 9.9   1.201 at 10.0  1.200 at 10.0  1.200 at 10.1
slow_cold                       1.206 at 9.7   1.205 at 9.7   1.204 at 9.7   1.203 at 9.7   1.202 at 9.7   1.201 at 9.8   1.200 at 9.8
fast_cold                       1.188 at 12.0  1.188 at 12.0  1.187 at 12.0  1.186 at 12.0  1.185 at 12.0  1.184 at 12.0  1.183 at 12.1
slow_hot_fast_passives          1.189 at 12.2  1.188 at 12.1  1.187 at 12.1  1.186 at 12.1  1.185 at 12.1  1.184 at 12.2  1.183 at 12.2
fast_hbt_slow_passives_hot_low  1.205 at 10.0  1.204 at 10.0  1.203 at 10.0  1.202 at 10.0  1.201 at 10.0  1.200 at 10.1  1.199 at 10.1
==============================  =============  =============  =============  =============  =============  =============  =============

mu then stays above 1 at every corner up to 30 pH, the end of the sweep, with its lowest at 1.183
(fast_cold and 30 pH, 12.1 GHz). With Rsub at 7.4 kohm the separate paths hold to 30 pH.

Runs without a value
--------------------

Every run gave a value at every corner and inductance.
