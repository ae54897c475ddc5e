.. Written by make stability (scripts/stability.py) from signoff sim runs. Do not edit.

Stability against the ground inductance
=======================================

The stability bench runs Edwards-Sinsky mu from 1 to 100 GHz (2001 points, logarithmic) on the
schematic netlists with estimated wire inductance: 10 pH in series at the e1 and e2 pins and 10 pH
in series with every cmim of the cascode-base bypasses, about 1 pH per um of a 10 um path until the
layout gives lengths. The ports, the supply and the references return to the bench's ground, and an
inductance Lvss from the macro's vss to that ground is swept. In the probing case the ports return
to vss instead. The runs are ``signoff sim tb/stability.toml BENCH --corner
tt,slow_hot,slow_cold,fast_cold,slow_hot_fast_passives --samples 0 -j 2 --at
lvss=0p,5p,10p,20p,30p,40p,50p``.

Ports and supply on the bench's ground
--------------------------------------

======================  ==============  ==============  =============  ==================  ==================  ===================  ===================
Corner                  0 pH            5 pH            10 pH          20 pH               30 pH               40 pH                50 pH
======================  ==============  ==============  =============  ==================  ==================  ===================  ===================
tt                      1.062 at 100.0  1.048 at 100.0  1.042 at 94.4  0.695 at 24.7 miss  0.218 at 24.1 miss  -0.058 at 23.9 miss  -0.231 at 23.7 miss
slow_hot                1.081 at 100.0  1.076 at 100.0  1.074 at 85.5  0.873 at 23.6 miss  0.372 at 22.9 miss  0.066 at 22.5 miss   -0.129 at 22.4 miss
slow_cold               1.070 at 100.0  1.059 at 100.0  1.054 at 90.6  0.686 at 23.7 miss  0.227 at 23.1 miss  -0.043 at 22.9 miss  -0.214 at 22.7 miss
fast_cold               1.055 at 100.0  1.032 at 100.0  1.020 at 99.1  0.627 at 25.9 miss  0.142 at 25.4 miss  -0.129 at 25.1 miss  -0.295 at 24.9 miss
slow_hot_fast_passives  1.081 at 100.0  1.078 at 100.0  1.077 at 86.3  1.071 at 73.8       0.849 at 24.4 miss  0.399 at 23.8 miss   0.087 at 23.4 miss
======================  ==============  ==============  =============  ==================  ==================  ===================  ===================

Each entry is the lowest mu and its frequency in GHz, marked miss at 1 or below.

The largest inductance that keeps mu above 1 at every corner, with every smaller one, is 10 pH.

Ports on vss (probing)
----------------------

======================  ==============  ==============  ==============  ==============  ==============  ==============  ==============
Corner                  0 pH            5 pH            10 pH           20 pH           30 pH           40 pH           50 pH
======================  ==============  ==============  ==============  ==============  ==============  ==============  ==============
tt                      1.062 at 100.0  1.062 at 100.0  1.062 at 100.0  1.062 at 100.0  1.062 at 100.0  1.062 at 100.0  1.062 at 100.0
slow_hot                1.081 at 100.0  1.081 at 100.0  1.081 at 100.0  1.081 at 100.0  1.081 at 100.0  1.081 at 100.0  1.081 at 100.0
slow_cold               1.070 at 100.0  1.070 at 100.0  1.070 at 100.0  1.070 at 100.0  1.070 at 100.0  1.070 at 100.0  1.070 at 100.0
fast_cold               1.055 at 100.0  1.055 at 100.0  1.055 at 100.0  1.055 at 100.0  1.055 at 100.0  1.055 at 100.0  1.055 at 100.0
slow_hot_fast_passives  1.081 at 100.0  1.081 at 100.0  1.081 at 100.0  1.081 at 100.0  1.081 at 100.0  1.081 at 100.0  1.081 at 100.0
======================  ==============  ==============  ==============  ==============  ==============  ==============  ==============

Each entry is the lowest mu and its frequency in GHz, marked miss at 1 or below.

The largest inductance that keeps mu above 1 at every corner, with every smaller one, is 50 pH.
