.. Written by make timestep (scripts/timestep.py) from signoff sim runs. Do not edit.

Time step of the large-signal benches
=====================================

The tran bench (tb/tran.sp) and the P1dB bench (tb/p1db.sp) are run at fast_cold on the schematic
netlists with the step limit and integration method below and nothing else changed. make timestep
writes the copies of the decks and the configuration that runs them to build/timestep/, and each run
is ``signoff sim build/timestep/timestep.toml BENCH --corner fast_cold --samples 0 -j 1``. A setting
is chosen when every figure agrees with the next finer setting within 0.1 dB or 10 mV, and the
coarsest such setting wins. The tran figures are read from its run folder by the bench's own code
without the idle-power check, which judges the bias and not the step.

============================  =======  =========  ==========
Figure                        1p trap  0.5p trap  0.25p trap
============================  =======  =========  ==========
tran: gain at -40 dBm (dB)    19.06    19.03      19.03
tran: gain at -25 dBm (dB)    18.88    18.86      18.88
tran: Vce at -25 dBm (V)      1.309    1.308      1.309
p1db: gain at -40 dBm (dB)    19.08    19.04      19.03
p1db: gain at -25 dBm (dB)    18.89    18.86      18.89
p1db: Vce at -25 dBm (V)      1.309    1.308      1.309
p1db: input P1dB (dBm)        -18.72   -18.72     -18.61
Wall time of both runs (min)  5.5      10.3       18.1
============================  =======  =========  ==========

Differences
-----------

Each column is the coarser setting's figure less the finer one's, in dB or mV.

=====================  ===============  ==================
Figure                 1p against 0.5p  0.5p against 0.25p
=====================  ===============  ==================
tran: gain at -40 dBm  +0.024           +0.007
tran: gain at -25 dBm  +0.019           -0.020
tran: Vce at -25 dBm   +0.890           -1.150
p1db: gain at -40 dBm  +0.036           +0.010
p1db: gain at -25 dBm  +0.029           -0.030
p1db: Vce at -25 dBm   +0.890           -1.150
p1db: input P1dB       -0.002           -0.112 miss
=====================  ===============  ==================

Runs that failed their own checks
---------------------------------

===============  ==============================================================================================================================================================================================
Run              Reason
===============  ==============================================================================================================================================================================================
tran_1p_trap     the post of bench tran_1p_trap exited with 1: euclna.tran_bench failed: the idle power moved from 16.69 mW to 16.29 mW between its two windows, more than 0.5%, so the bias has not settled
tran_0p5p_trap   the post of bench tran_0p5p_trap exited with 1: euclna.tran_bench failed: the idle power moved from 16.64 mW to 16.27 mW between its two windows, more than 0.5%, so the bias has not settled
tran_0p25p_trap  the post of bench tran_0p25p_trap exited with 1: euclna.tran_bench failed: the idle power moved from 16.61 mW to 16.25 mW between its two windows, more than 0.5%, so the bias has not settled
===============  ==============================================================================================================================================================================================

The chosen setting is a step of 1p with trap.
