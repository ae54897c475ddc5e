.. Written by make stability (scripts/stability.py) from signoff sim runs. Do not edit.

Stability against the ground inductance
=======================================

The stability bench runs Edwards-Sinsky mu from 1 to 100 GHz (2001 points, logarithmic) on the stage
cells as signoff extracts them from the layout, with the wiring that Magic does not extract added in
series at about 1 pH per um of the mean drawn path (build/gds/paths.txt): at the emitter pin,
between the lower HBTs' collectors and each cascode emitter (one wire a device, because each has its
own strap), and in every cmim of the cascode-base bypass. The ports, the supply and the references
return to the bench's ground, and an inductance Lvss from the macro's vss to that ground is swept.
In the probing case the ports return to vss instead. The runs are ``signoff sim tb/stability.toml
BENCH --corner tt,slow_hot,slow_cold,fast_cold,slow_hot_fast_passives --samples 0 -j 2 --at
lvss=0p,5p,10p,12p,15p,20p,30p,40p,50p``.

==========  ============  =========================  =====================
Cell        Emitter (pH)  Each cascode emitter (pH)  Each bypass cmim (pH)
==========  ============  =========================  =====================
lna_stage1  11.0          13.0                       7.6
lna_stage2  15.2          16.7                       8.5
==========  ============  =========================  =====================

Ports and supply on the bench's ground
--------------------------------------

======================  =============  =============  =============  =============  =============  ==================  ==================  ==================  ==================
Corner                  0 pH           5 pH           10 pH          12 pH          15 pH          20 pH               30 pH               40 pH               50 pH
======================  =============  =============  =============  =============  =============  ==================  ==================  ==================  ==================
tt                      1.198 at 10.9  1.197 at 10.9  1.197 at 10.9  1.196 at 10.9  1.196 at 10.9  0.860 at 23.2 miss  0.412 at 23.2 miss  0.162 at 23.1 miss  0.001 at 23.1 miss
slow_hot                1.205 at 9.9   1.204 at 9.9   1.204 at 9.9   1.203 at 9.9   1.203 at 9.9   0.873 at 22.1 miss  0.441 at 22.1 miss  0.195 at 22.0 miss  0.036 at 22.0 miss
slow_cold               1.206 at 9.6   1.205 at 9.7   1.204 at 9.7   1.204 at 9.7   1.203 at 9.7   0.916 at 22.3 miss  0.488 at 22.3 miss  0.240 at 22.2 miss  0.078 at 22.2 miss
fast_cold               1.189 at 12.0  1.188 at 12.0  1.187 at 12.0  1.187 at 12.0  1.186 at 12.0  0.985 at 24.1 miss  0.482 at 24.2 miss  0.205 at 24.0 miss  0.031 at 24.0 miss
slow_hot_fast_passives  1.189 at 12.1  1.188 at 12.1  1.188 at 12.1  1.187 at 12.1  1.187 at 12.1  1.186 at 12.1       0.796 at 22.7 miss  0.408 at 22.6 miss  0.176 at 22.6 miss
======================  =============  =============  =============  =============  =============  ==================  ==================  ==================  ==================

Each entry is the lowest mu and its frequency in GHz, marked miss at 1 or below.

The largest inductance that keeps mu above 1 at every corner, with every smaller one, is 15 pH.

Ports on vss (probing)
----------------------

======================  =============  =============  =============  =============  =============  =============  =============  =============  =============
Corner                  0 pH           5 pH           10 pH          12 pH          15 pH          20 pH          30 pH          40 pH          50 pH
======================  =============  =============  =============  =============  =============  =============  =============  =============  =============
tt                      1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9  1.198 at 10.9
slow_hot                1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9   1.205 at 9.9
slow_cold               1.206 at 9.6   1.206 at 9.6   1.206 at 9.6   1.206 at 9.6   1.206 at 9.6   1.206 at 9.6   1.206 at 9.6   1.206 at 9.6   1.206 at 9.6
fast_cold               1.189 at 12.0  1.189 at 12.0  1.189 at 12.0  1.189 at 12.0  1.189 at 12.0  1.189 at 12.0  1.189 at 12.0  1.189 at 12.0  1.189 at 12.0
slow_hot_fast_passives  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1  1.189 at 12.1
======================  =============  =============  =============  =============  =============  =============  =============  =============  =============

Each entry is the lowest mu and its frequency in GHz, marked miss at 1 or below.

The largest inductance that keeps mu above 1 at every corner, with every smaller one, is 50 pH.
