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
tt                      0.989 at 85.9 miss  0.972 at 82.8 miss  0.956 at 80.7 miss  0.682 at 23.1 miss  0.109 at 22.6 miss  -0.184 at 22.4 miss  -0.353 at 22.3 miss
slow_hot                1.027 at 76.4       1.017 at 73.3       1.007 at 71.3       0.953 at 22.1 miss  0.315 at 21.5 miss  -0.034 at 21.2 miss  -0.239 at 21.1 miss
slow_cold               1.003 at 82.4       0.989 at 78.9 miss  0.977 at 76.4 miss  0.683 at 22.1 miss  0.126 at 21.7 miss  -0.165 at 21.5 miss  -0.335 at 21.4 miss
fast_cold               0.960 at 93.1 miss  0.936 at 90.2 miss  0.913 at 88.3 miss  0.580 at 24.1 miss  0.018 at 23.7 miss  -0.257 at 23.5 miss  -0.414 at 23.4 miss
slow_hot_fast_passives  1.039 at 78.0       1.032 at 74.6       1.025 at 72.4       1.014 at 69.3       0.980 at 23.1 miss  0.466 at 22.4 miss   0.095 at 22.1 miss
======================  ==================  ==================  ==================  ==================  ==================  ===================  ===================

Each entry is the lowest mu and its frequency in GHz, marked miss at 1 or below.

mu stays above 1 at every corner for none of the inductances, not even 0 pH.

Ports on vss (probing)
----------------------

======================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
Corner                  0 pH                5 pH                10 pH               20 pH               30 pH               40 pH               50 pH
======================  ==================  ==================  ==================  ==================  ==================  ==================  ==================
tt                      0.989 at 85.9 miss  0.989 at 85.9 miss  0.989 at 85.9 miss  0.989 at 85.9 miss  0.989 at 85.9 miss  0.989 at 85.9 miss  0.989 at 85.9 miss
slow_hot                1.027 at 76.4       1.027 at 76.4       1.027 at 76.4       1.027 at 76.4       1.027 at 76.4       1.027 at 76.4       1.027 at 76.4
slow_cold               1.003 at 82.4       1.003 at 82.4       1.003 at 82.4       1.003 at 82.4       1.003 at 82.4       1.003 at 82.4       1.003 at 82.4
fast_cold               0.960 at 93.1 miss  0.960 at 93.1 miss  0.960 at 93.1 miss  0.960 at 93.1 miss  0.960 at 93.1 miss  0.960 at 93.1 miss  0.960 at 93.1 miss
slow_hot_fast_passives  1.039 at 78.0       1.039 at 78.0       1.039 at 78.0       1.039 at 78.0       1.039 at 78.0       1.039 at 78.0       1.039 at 78.0
======================  ==================  ==================  ==================  ==================  ==================  ==================  ==================

Each entry is the lowest mu and its frequency in GHz, marked miss at 1 or below.

mu stays above 1 at every corner for none of the inductances, not even 0 pH.
