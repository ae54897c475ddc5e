.. Written by make timestep (scripts/timestep.py) from signoff sim runs. Do not edit.

Time step of the large-signal benches
=====================================

The tran bench (tb/tran.sp), the P1dB bench (tb/p1db.sp) and the cascade model's two transients
(tb/model_tone.spice) are run at fast_cold with the step limit and integration method below and
nothing else changed. Signoff did not report the same netlists for every run. make timestep writes
the copies of the decks and the configuration that runs them to build/timestep/, where the model
bench takes the step and method as options, and each run is ``signoff sim
build/timestep/timestep.toml BENCH --corner fast_cold --samples 0 -j 1``. Each bench gets its own
setting: the coarsest one at which every figure of that bench agrees with the next finer setting
within 0.1 dB or 10 mV. The tran figures are read from its run folder by the bench's own code
without the idle-power check, which judges the bias and not the step.

=================================  =======  =========  ==========
Figure                             1p trap  0.5p trap  0.25p trap
=================================  =======  =========  ==========
tran: gain at -40 dBm (dB)         17.28    17.27      17.27
tran: gain at -25 dBm (dB)         16.56    16.52      16.48
tran: Vce at -25 dBm (V)           1.236    1.233      1.226
p1db: gain at -40 dBm (dB)         17.30    17.27      17.27
p1db: gain at -25 dBm (dB)         16.92    16.87      16.80
p1db: Vce at -25 dBm (V)           1.236    1.233      1.226
p1db: input P1dB (dBm)             -21.60   -21.85     -22.49
model: chain gain at -40 dBm (dB)  17.29    17.27      17.26
model: chain gain at -20 dBm (dB)  15.68    15.65      14.96
model: stage 1 input P1dB (dBm)    -19.91   -19.98     -20.34
model: input P1dB (dBm)            -22.23   -22.44     -22.99
Wall time of the runs (min)        6.8      11.7       22.7
=================================  =======  =========  ==========

Differences
-----------

Each column is the coarser setting's figure less the finer one's, in dB or mV.

============================  ===============  ==================
Figure                        1p against 0.5p  0.5p against 0.25p
============================  ===============  ==================
tran: gain at -40 dBm         +0.009           +0.001
tran: gain at -25 dBm         +0.034           +0.038
tran: Vce at -25 dBm          +3.120           +7.540
p1db: gain at -40 dBm         +0.022           +0.004
p1db: gain at -25 dBm         +0.056           +0.067
p1db: Vce at -25 dBm          +3.120           +7.540
p1db: input P1dB              +0.248 miss      +0.643 miss
model: chain gain at -40 dBm  +0.021           +0.005
model: chain gain at -20 dBm  +0.027           +0.690 miss
model: stage 1 input P1dB     +0.077           +0.361 miss
model: input P1dB             +0.203 miss      +0.554 miss
============================  ===============  ==================

For tb/tran.sp the chosen setting is a step of 1p with trap.

For tb/p1db.sp no setting agrees with the next finer one in every figure, so no setting is chosen.

For tb/model_tone.spice no setting agrees with the next finer one in every figure, so no setting is
chosen.
