# euclna

euclna is a low-noise amplifier hard macro for the 24.0 to 24.25 GHz band on
IHP SG13G2, meant for the front of a radar or radio receiver. Two npn13G2
cascode stages give 18.05 dB of gain at 24.125 GHz with a noise figure of
2.21 dB at the typical corner (extracted stage cells with their drawn paths'
inductance, the signoff run of Results), from a 1.4 to 1.6 V supply over -40 to 125 C.

Stage 1 is matched for noise and power at once. Its emitter count and current
density put the real part of its optimum source impedance at 50 ohm, its
emitter coil makes the real part of the input impedance 50 ohm too, and a
series base coil tunes out the rest. Stage 2 is degenerated as well and drives
an L-section that brings its collector to 50 ohm. A two-cell HBT mirror biases
each stage from a PTAT reference current, so gm stays flat over temperature.
Each stage has its own supply pin (vcc1, vcc2) and its own ground pin (vss1,
vss2).
The design has no logic, so it has no RTL bench and no OpenROAD flow.
The datasheet is `doc/datasheet.rst`.

```
                       vcc1                                  vcc2
                         |                                     |
                        Lc1                                   Lc2
                         |                                     |
 rfin--Cin--Lb1--[b1] Q1/Q2 cascode [c1]----[in2] Cc--Q3/Q4 cascode [c2]--lna_outmatch--rfout
                  |      |                            |      |                |
                 Rb1    [e1]                         Rb2    [e2]            vss2
                  |      |                            |      |
        ib1--lna_bias   Le1                ib2--lna_bias    Le2
                         |                                   |
                        vss1 ------- Rgnd 500 ohm --------- vss2
```

Names in brackets are pins of the two stage cells, which are drawn
(`layout/lna_core.tcl`). Stage 1 owns c1 and Lc1, and stage 2 starts at its
input pin in2, which the top level joins to c1. Each mirror's reference
emitters return to its stage's emitter pin (e1, e2). Every coil lies outside
the stage cells and is the two-section model of `models/coil.spice`: L and a Q
of 15 exactly at 24.125 GHz, with 0.3 of the loss resistance at DC. The coil
values are in `netlist/coils.spice`, which the top level and the stage benches
both read.

Stage 1 and its coils return to vss1, and stage 2, its coils and the output
match to vss2. Inside the macro the two grounds meet only through the
substrate between the cells (about 7.6 kohm) and a 500 ohm rppd placed between
them. The resistor damps a mode of the two ground bonds near 100 GHz and is
far above their reactance in band, so the output current does not return
through stage 1's emitter.

![The drawn core: stage 1 left, stage 2 right](doc/layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC-blocked by Cin |
| rfout | output | RF output, 50 ohm, DC-blocked in lna_outmatch, with a DC path to vss through its shunt coil |
| vcc1 | supply | stage 1 and its mirror, 1.4 to 1.6 V, bonded on its own |
| vcc2 | supply | stage 2 and its mirror, 1.4 to 1.6 V, bonded on its own |
| vss1 | supply | ground of stage 1, its mirror and Le1 |
| vss2 | supply | ground of stage 2, its mirror, Le2 and lna_outmatch |
| ib1 | bias input | PTAT reference of stage 1, 0.40 mA at 27 C into the pin |
| ib2 | bias input | PTAT reference of stage 2, the same |

The benches feed vcc1 and vcc2 each through its own 0.5 nH bond and put vss1
and vss2 on the bench's ground. Each pin may have 10 pH of its own to the
assembly's ground, or both pins 5 pH on one shared path, so vss1 and vss2 want
their own short down-bonds. `make stability` lifts the ground pins off the
bench's ground (see Results, extracted stage cells): mu holds to 30 pH a pin (the sweep's end) and to
10 pH shared, but S21 and S22 do not. With the RF ports on the assembly's
ground, 20 pH a pin takes S21 under 15 dB at slow_hot_fast_passives, and
10 pH shared takes S22 over -8 dB at fast HBTs with slow passives (the
datasheet's operating conditions).

## Results

From `signoff run signoff/euclna.toml` on commit f45db84, run on 2026-12-24.
The two stage cells are extracted from their layout (Magic, capacitance) and
then given the estimated inductance of their drawn paths (`make paths`, about
1 pH and 5.5 mohm per um of a 2 um TopMetal2 strap):

* each lower HBT's emitter to the TopMetal2 plate (inductance alone) and its
  collector to the cascode node, each on its own branch, and each reference
  emitter (inductance alone);
* the plate from its centre, where the emitter pin is, to its nearest edge;
* each cascode-base bypass cmim to the cell's substrate frame;
* the frame to the cell's vss pin, over the TopMetal2 vss bar.

The base feeds, the collector bands and spine, the supply straps and the
coupling cap's feed carry no added inductance, and every route outside the
cells belongs to its coil. The coils and lna_outmatch, which are not drawn,
are simulated from their SPICE and schematic. signoff prints such a mixed run
as "met on the schematic"; every figure below is on the extracted stage
cells. S21, S11, S22 and mu come from the sparam bench, NF from the noise
bench (290 K source), the tone gain, Vce and power from the tran bench, and
input P1dB and the model's S21 error from the cascade model bench.

| Figure (extracted stage cells with path inductance) | tt | slow_hot | slow_cold | fast_cold | slow_hot_fast_passives | Limit |
|---|---|---|---|---|---|---|
| S21 at 24.125 GHz (dB) | 18.05 | 17.39 | 17.19 | 17.28 | 15.97 | at least 15 |
| NF at 24.125 GHz (dB) | 2.21 | 3.32 | 2.06 | 1.60 | 3.50 | at most 5.0 |
| S11, worst in band (dB) | -16.1 | -13.8 | -15.2 | -14.7 | -14.6 | at most -8 |
| S22, worst in band (dB) | -17.6 | -13.0 | -13.3 | -17.3 | -16.4 | at most -8 |
| mu, lowest from 1 to 60 GHz | 1.198 | 1.205 | 1.206 | 1.189 | 1.189 | above 1 |
| Gain of a -40 dBm tone (dB) | 18.02 | 17.33 | 17.13 | 17.28 | 15.93 | at least 15 |
| Highest Vce at a -25 dBm tone (V) | 1.20 | 1.13 | 1.21 | 1.22 | 1.12 | at most 1.6 |
| Input P1dB, cascade model (dBm) | -18.36 | -15.74 | -19.43 | -22.23 | -15.18 | at least -25 |
| Model S21 against the whole chain (dB) | 0.005 | 0.006 | 0.002 | 0.009 | 0.002 | at most 0.5 |
| Supply power (mW) | 18.7 | | | | | at most 24 at tt |

The S21 spread over the five corners is 2.08 dB (goal 4 dB), and S21 over ten
mismatch samples at tt lies from 17.88 to 18.14 dB. The corners are tt (1.5 V,
27 C), slow_hot (ss, 1.4 V, 125 C), slow_cold (ss, 1.4 V, -40 C), fast_cold
(ff, 1.6 V, -40 C) and slow_hot_fast_passives (ss HBTs, 1.4 V, 125 C, rppd and
cmim at their fast corner). The vss1 and vss2 pins sit on the bench's ground
in these runs, so the 500 ohm between them carries nothing.

The side benches below ran on the same netlists on 2026-12-24, each as its
table in `doc/` says:

| Figure | Value | Run |
|---|---|---|
| S21 over the crossing grid of HBT, resistor and capacitor corners with both supply and temperature ends (dB) | 15.56 to 19.97, a spread of 4.41 (goal 4, missed) | `make crossings` |
| S21 spread over the five corners, the earlier crossings and both coil cases (dB) | 3.45 | `make crossings` |
| Largest inductance from each of vss1 and vss2 to ground, each on its own path, that keeps mu above 1 from 1 to 100 GHz at every corner (pH) | 30 or more, the sweep's end (20 or more asked); this is mu alone, and S21 and S22 set the ground condition under Ports | `make stability` |
| The same with vss1 and vss2 joined on one path (pH) | 10 (mu alone, as above) | `make stability` |
| S21 at tt with 10 pH on each pin, separate (dB) | 17.42 | `make stability` |
| Input P1dB of the transistor chain at fast_cold, the lowest corner (dBm) | -21.60 (goal -22, limit -25) | `make p1db` |
| Change of Ic1 and Ic2 between the coils' DC resistance at 0.3 R0 and R0 (%) | 0.17 at most (rule 10) | `make crossings` |

The grid's spread is past the 4 dB goal and stays on `signoff/pending` until
the design is mended for it. Its lowest S21 is at slow HBTs with fast
resistors and capacitors, 1.4 V and -40 C, and its highest at fast HBTs with
slow passives, 1.4 V and 125 C (`doc/crossings.rst` splits it by cause).

The cascade model (`euclna/model.py`) cuts the chain at c1, simulates each
half on its own for S-parameters, noise parameters and a stepped-tone
transient, and cascades them. Its input P1dB lies within 0.64 dB of the
transistor sweep of `make p1db` at every corner (`make model`), within the
1 dB it is held to. Both run at 1 ps with ngspice's default Newton tolerance
(reltol 1e-3), under which the large-signal figures at fast_cold move as the
step is halved, so they are not converged (`make timestep`: `make p1db` reads
-21.60, -21.85 and -22.49 dBm at 1, 0.5 and 0.25 ps, the model -22.23, -22.44
and -22.99 dBm). `signoff/pending` lists all that is open.

![S-parameters and mu at tt](doc/sparam_tt.png)
![Noise figure at tt](doc/nf_tt.png)

## Sign-off

The project needs `signoff`, its sign-off command, which is installed on the
machine and not kept here. It runs the benches at every corner, holds each
figure to the specification's limits and prints a verdict as its last line.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

| Configuration | Checks | Verdict now |
|---|---|---|
| `signoff/euclna.toml` | every locked row at the five corners on the extracted stage cells with their drawn paths' inductance, the spread goal, the cascode-bypass fault and the Le2 fault | SIGNOFF OPEN (the cascode-bypass fault's mu case, a listed miss) |
| `signoff/lna_core.toml` | DRC, LVS and capacitance extraction of both stage cells, one row on each from the stage benches, the dropped-via fault | SIGNOFF PASS |

## Using it

A fresh machine needs ngspice, xschem, Magic, KLayout's Python module,
signoff and the IHP SG13G2 PDK under `$PDK_ROOT` (the Makefile stops with the
missing path named if the kit is not there). `make` installs the Python
packages of `requirements.txt` where one is missing. Then:

```
make          # netlists, layout, path netlists, every bench at tt, the results table, doc/sparam_tt.png and doc/nf_tt.png
make check    # the tests of the measurement code, then signoff run on each configuration
```

`make check` is the test command. `make layout` draws both stage cells into
`build/gds/` with Magic, and `make layout-png` redraws `doc/layout.png` from
them. `make paths` extracts both cells with `signoff extract` and writes
`build/paths/`, the extracted netlists with the drawn paths' inductance that
sign-off simulates; it does so on every call, so the netlists always follow
the layout. `make zopt` repeats the noise-parameter sweep that sized stage 1,
and `make netlists` writes the cells' SPICE from xschem into
`build/netlist/`. `make CORNER=slow_hot` runs the benches at another corner.

The side benches are not part of `make check`. Each runs at most two
`signoff sim` runs at once, on the same netlists as sign-off (the extracted
stage cells with their paths' inductance), and writes its tables to `doc/`,
which the design notes include.

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | sparam, noise, tran and both stage benches at the locked corners, five crossings of HBT and passive corners with supply and temperature, and the locked corners again with the coils at aluminium's temperature coefficient and at a DC resistance of R0; S21's spread and its split by cause; each mirror's current at both DC resistances; then the sparam and noise benches over the grid of HBT, resistor and cmim corners at both supply and temperature ends (32 corners) and tt at the four ends | doc/crossings.rst |
| `make stability` | mu from 1 to 100 GHz and S21 with vss1 and vss2 lifted off the bench's ground by 0 to 30 pH, in six arrangements of the pins and the port returns, at the locked corners and fast HBTs with slow passives at 1.4 V and 125 C, and once with the substrate at 20 ohm | doc/stability.rst |
| `make p1db` | the whole-chain transient with the tone stepped from -40 to -10 dBm, gain from a DFT over whole periods, at every locked corner | doc/p1db.rst |
| `make model` | the cascade model bench at every locked corner (four ngspice runs side by side in each); the model against the whole chain and against `make p1db`, the stage curves, the noise budget and the datasheet's band, mu and compression plots | doc/model.rst, doc/model_*.png |
| `make timestep` | the tran, P1dB and model benches at fast_cold at 1, 0.5 and 0.25 ps (trap); it chose 1 ps for the tran bench, and for `make p1db` and the model no step yet | doc/timestep.rst |

| Folder | Contents |
|---|---|
| xschem/ | the cells lna_bias, lna_stage1, lna_stage2, lna_outmatch, and the coil symbol |
| layout/ | the Magic script that draws lna_stage1 and lna_stage2 |
| netlist/ | the top level lna, with the ground resistor and the substrate estimate, and the coil values, hand-written SPICE |
| models/ | the coil model |
| tb/ | the ngspice benches, their shared fixture and the side benches' configurations |
| euclna/ | the measurement code that the benches' post scripts run, and the cascade model and its bench |
| scripts/ | the side benches, the path netlists, the results table, the layout picture |
| tests/ | pytest of the measurement code, with its own cases, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the design review, the side benches' tables and the plots |

`doc/sparam_tt.png` and `doc/nf_tt.png` are written by `make` from the tt
runs, the model's plots by `make model`, and `doc/layout.png` by `make
layout-png`.
