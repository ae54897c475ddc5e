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
tran: gain at -40 dBm (dB)         17.03    17.00      17.00
tran: gain at -25 dBm (dB)         16.37    16.32      16.31
tran: Vce at -25 dBm (V)           1.232    1.229      1.224
p1db: gain at -40 dBm (dB)         17.04    17.01      17.00
p1db: gain at -25 dBm (dB)         16.69    16.63      16.61
p1db: Vce at -25 dBm (V)           1.232    1.229      1.224
p1db: input P1dB (dBm)             -21.33   -21.53     -21.87
model: chain gain at -40 dBm (dB)  17.04    17.00      failed
model: chain gain at -20 dBm (dB)  15.49    15.39      failed
model: stage 1 input P1dB (dBm)    -20.75   -20.87     failed
model: input P1dB (dBm)            -21.56   -21.84     failed
Wall time of the runs (min)        10.3     19.3       34.5
=================================  =======  =========  ==========

Differences
-----------

Each column is the coarser setting's figure less the finer one's, in dB or mV.

============================  ===============  ==================
Figure                        1p against 0.5p  0.5p against 0.25p
============================  ===============  ==================
tran: gain at -40 dBm         +0.021           +0.005
tran: gain at -25 dBm         +0.041           +0.012
tran: Vce at -25 dBm          +3.260           +4.200
p1db: gain at -40 dBm         +0.034           +0.008
p1db: gain at -25 dBm         +0.063           +0.023
p1db: Vce at -25 dBm          +3.260           +4.200
p1db: input P1dB              +0.198 miss      +0.341 miss
model: chain gain at -40 dBm  +0.033           failed
model: chain gain at -20 dBm  +0.106 miss      failed
model: stage 1 input P1dB     +0.125 miss      failed
model: input P1dB             +0.280 miss      failed
============================  ===============  ==================

Runs that failed their own checks
---------------------------------

================  ===============================================================================================================================================================================
Run               Reason
================  ===============================================================================================================================================================================
model_0p25p_trap  the command of bench model_0p25p_trap exited with 1: euclna.model_bench failed: the output compresses by only 0.95 dB, at least 1 dB is needed to fit saturation and smoothness
================  ===============================================================================================================================================================================

For tb/tran.sp the chosen setting is a step of 1p with trap.

For tb/p1db.sp no setting agrees with the next finer one in every figure, so no setting is chosen.

For tb/model_tone.spice no setting agrees with the next finer one in every figure, so no setting is
chosen.
