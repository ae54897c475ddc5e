.. Written by make stability (scripts/stability.py) from signoff sim runs. Do not edit.

Stability against the ground inductance
=======================================

The stability bench runs Edwards-Sinsky mu from 1 to 100 GHz (2001 points, logarithmic) on the stage
cells as signoff extracts them from the layout, with the wiring that Magic does not extract added in
series at about 1 pH per um of the mean drawn path (build/gds/paths.txt): at the emitter pin,
between the lower HBTs' collectors and the cascode's emitters, and in every cmim of the cascode-base
bypass. The ports, the supply and the references return to the bench's ground, and an inductance
Lvss from the macro's vss to that ground is swept. In the probing case the ports return to vss
instead. The runs are ``signoff sim tb/stability.toml BENCH --corner
tt,slow_hot,slow_cold,fast_cold,slow_hot_fast_passives --samples 0 -j 2 --at
lvss=0p,5p,10p,20p,30p,40p,50p``.

==========  ============  =================  =====================
Cell        Emitter (pH)  Cascode node (pH)  Each bypass cmim (pH)
==========  ============  =================  =====================
lna_stage1  11.0          13.0               11.3
lna_stage2  15.2          16.7               13.5
==========  ============  =================  =====================

Ports and supply on the bench's ground
--------------------------------------

======================  ==================  ==================  ==================  ==================  ==================  ===================  ===================
Corner                  0 pH                5 pH                10 pH               20 pH               30 pH               40 pH                50 pH
======================  ==================  ==================  ==================  ==================  ==================  ===================  ===================
tt                      0.985 at 81.8 miss  0.974 at 79.8 miss  0.966 at 78.2 miss  0.592 at 24.1 miss  0.131 at 23.8 miss  -0.113 at 23.7 miss  -0.264 at 23.6 miss
slow_hot                1.014 at 71.0       1.007 at 68.9       1.002 at 67.0       0.651 at 22.9 miss  0.181 at 22.6 miss  -0.070 at 22.5 miss  -0.225 at 22.4 miss
slow_cold               0.997 at 77.8 miss  0.988 at 75.3 miss  0.981 at 73.3 miss  0.696 at 23.3 miss  0.231 at 22.9 miss  -0.025 at 22.8 miss  -0.186 at 22.6 miss
fast_cold               0.962 at 89.3 miss  0.947 at 87.7 miss  0.936 at 86.7 miss  0.715 at 25.3 miss  0.192 at 24.9 miss  -0.080 at 24.7 miss  -0.245 at 24.6 miss
slow_hot_fast_passives  1.024 at 72.1       1.019 at 69.7       1.015 at 67.6       1.008 at 64.3       0.585 at 23.5 miss  0.139 at 23.2 miss   -0.107 at 23.1 miss
======================  ==================  ==================  ==================  ==================  ==================  ===================  ===================

Each entry is the lowest mu and its frequency in GHz, marked miss at 1 or below.

mu stays above 1 at every corner for none of the inductances, not even 0 pH.

Ports on vss (probing)
----------------------

======================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
Corner                  0 pH                5 pH                10 pH               20 pH               30 pH               40 pH               50 pH
======================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
tt                      0.985 at 81.8 miss  0.985 at 81.8 miss  0.985 at 81.8 miss  0.985 at 81.8 miss  0.985 at 81.8 miss  0.985 at 81.8 miss  0.985 at 81.8 miss
slow_hot                1.014 at 71.0       1.014 at 71.0       1.014 at 71.0       1.014 at 71.0       1.014 at 71.0       1.014 at 71.0       1.014 at 71.0
slow_cold               0.997 at 77.8 miss  0.997 at 77.8 miss  0.997 at 77.8 miss  0.997 at 77.8 miss  0.997 at 77.8 miss  0.997 at 77.8 miss  0.997 at 77.8 miss
fast_cold               0.962 at 89.3 miss  0.962 at 89.3 miss  0.962 at 89.3 miss  0.962 at 89.3 miss  0.962 at 89.3 miss  0.962 at 89.3 miss  0.962 at 89.3 miss
slow_hot_fast_passives  1.024 at 72.1       1.024 at 72.1       1.024 at 72.1       1.024 at 72.1       1.024 at 72.1       1.024 at 72.1       1.024 at 72.1
======================  ==================  ==================  ==================  ==================  ==================  ==================  ==================

Each entry is the lowest mu and its frequency in GHz, marked miss at 1 or below.

mu stays above 1 at every corner for none of the inductances, not even 0 pH.
