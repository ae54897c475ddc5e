.. Written by make timestep (scripts/timestep.py) from signoff sim runs. Do not edit.

Time step of the large-signal benches
=====================================

The tran bench (tb/tran.sp) and the P1dB bench (tb/p1db.sp) are run at fast_cold with the step limit
and integration method below and nothing else changed. Signoff simulates coil, lna_outmatch as
schematics and every other cell as extracted from its layout. make timestep writes the copies of the
decks and the configuration that runs them to build/timestep/, and each run is ``signoff sim
build/timestep/timestep.toml BENCH --corner fast_cold --samples 0 -j 1``. A setting is chosen when
every figure agrees with the next finer setting within 0.1 dB or 10 mV, and the coarsest such
setting wins. The tran figures are read from its run folder by the bench's own code without the
idle-power check, which judges the bias and not the step.

============================  =======  =========  ==========
Figure                        1p trap  0.5p trap  0.25p trap
============================  =======  =========  ==========
tran: gain at -40 dBm (dB)    19.19    19.19      19.14
tran: gain at -25 dBm (dB)    15.04    15.02      14.14
tran: Vce at -25 dBm (V)      1.108    1.109      1.068
p1db: gain at -40 dBm (dB)    19.21    19.19      19.14
p1db: gain at -25 dBm (dB)    14.97    14.99      13.69
p1db: Vce at -25 dBm (V)      1.108    1.109      1.068
p1db: input P1dB (dBm)        -31.21   -31.30     -33.96
Wall time of both runs (min)  5.5      9.5        17.1
============================  =======  =========  ==========

Differences
-----------

Each column is the coarser setting's figure less the finer one's, in dB or mV.

=====================  ===============  ==================
Figure                 1p against 0.5p  0.5p against 0.25p
=====================  ===============  ==================
tran: gain at -40 dBm  +0.007           +0.052
tran: gain at -25 dBm  +0.011           +0.883 miss
tran: Vce at -25 dBm   -1.410           +40.700 miss
p1db: gain at -40 dBm  +0.020           +0.055
p1db: gain at -25 dBm  -0.015           +1.300 miss
p1db: Vce at -25 dBm   -1.410           +40.700 miss
p1db: input P1dB       +0.099           +2.652 miss
=====================  ===============  ==================

The chosen setting is a step of 1p with trap. Note that the finer pair (0.5p against 0.25p) does not
agree, so the figures still move with the step below the chosen one.
