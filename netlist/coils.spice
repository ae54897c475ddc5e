* euclna coil values, read by the top level and the stage benches
.param lb1 = 420p
.param le1 = 80p
.param lc1 = 290p
.param le2 = 450p
.param lc2 = 310p
