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
lna_stage1  11.0          13.0               7.6
lna_stage2  15.2          16.7               8.5
==========  ============  =================  =====================

Ports and supply on the bench's ground
--------------------------------------

======================  =============  ==================  ==================  ==================  ==================  ===================  ===================
Corner                  0 pH           5 pH                10 pH               20 pH               30 pH               40 pH                50 pH
======================  =============  ==================  ==================  ==================  ==================  ===================  ===================
tt                      1.020 at 74.1  1.010 at 72.3       1.003 at 70.3       0.717 at 23.9 miss  0.208 at 23.6 miss  -0.062 at 23.4 miss  -0.226 at 23.3 miss
slow_hot                1.039 at 64.1  1.033 at 62.5       1.027 at 61.0       0.775 at 22.8 miss  0.257 at 22.4 miss  -0.019 at 22.3 miss  -0.187 at 22.2 miss
slow_cold               1.029 at 70.5  1.021 at 68.1       1.014 at 65.9       0.813 at 23.1 miss  0.305 at 22.7 miss  0.026 at 22.5 miss   -0.147 at 22.4 miss
fast_cold               1.006 at 83.2  0.993 at 81.1 miss  0.985 at 79.1 miss  0.859 at 25.2 miss  0.283 at 24.6 miss  -0.021 at 24.4 miss  -0.202 at 24.3 miss
slow_hot_fast_passives  1.045 at 64.4  1.040 at 63.0       1.036 at 61.4       1.029 at 58.6       0.752 at 23.3 miss  0.246 at 23.0 miss   -0.035 at 22.9 miss
======================  =============  ==================  ==================  ==================  ==================  ===================  ===================

Each entry is the lowest mu and its frequency in GHz, marked miss at 1 or below.

The largest inductance that keeps mu above 1 at every corner, with every smaller one, is 0 pH.

Ports on vss (probing)
----------------------

======================  =============  =============  =============  =============  =============  =============  =============
Corner                  0 pH           5 pH           10 pH          20 pH          30 pH          40 pH          50 pH
======================  =============  =============  =============  =============  =============  =============  =============
tt                      1.020 at 74.1  1.020 at 74.1  1.020 at 74.1  1.020 at 74.1  1.020 at 74.1  1.020 at 74.1  1.020 at 74.1
slow_hot                1.039 at 64.1  1.039 at 64.1  1.039 at 64.1  1.039 at 64.1  1.039 at 64.1  1.039 at 64.1  1.039 at 64.1
slow_cold               1.029 at 70.5  1.029 at 70.5  1.029 at 70.5  1.029 at 70.5  1.029 at 70.5  1.029 at 70.5  1.029 at 70.5
fast_cold               1.006 at 83.2  1.006 at 83.2  1.006 at 83.2  1.006 at 83.2  1.006 at 83.2  1.006 at 83.2  1.006 at 83.2
slow_hot_fast_passives  1.045 at 64.4  1.045 at 64.4  1.045 at 64.4  1.045 at 64.4  1.045 at 64.4  1.045 at 64.4  1.045 at 64.4
======================  =============  =============  =============  =============  =============  =============  =============

Each entry is the lowest mu and its frequency in GHz, marked miss at 1 or below.

The largest inductance that keeps mu above 1 at every corner, with every smaller one, is 50 pH.
