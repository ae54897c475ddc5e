# euclna

euclna is a low-noise amplifier hard macro for the 24.0 to 24.25 GHz band on
IHP SG13G2, meant for the front of a radar or radio receiver. Two npn13G2
cascode stages give about 18 dB of gain at 24.125 GHz with a noise figure of
2.3 dB at the typical corner (extracted stage cells, see Results), from a 1.4 to 1.6 V supply over -40 to 125 C.

Stage 1 is matched for noise and power at once. Its emitter count and current
density put the real part of its optimum source impedance at 50 ohm, its
emitter coil makes the real part of the input impedance 50 ohm too, and a
series base coil tunes out the rest. Stage 2 is degenerated as well and drives
an L-section that brings its collector to 50 ohm. A two-cell HBT mirror biases
each stage from a PTAT reference current, so gm stays flat over temperature.
Each stage has its own supply pin, and the macro's ground is vss.
The design has no logic, so it has no RTL bench and no OpenROAD flow.
The datasheet is `doc/datasheet.rst`.

```
                       vcc1                                  vcc2
                         |                                     |
                        Lc1                                   Lc2
                         |                                     |
 rfin--Cin--Lb1--[b1] Q1/Q2 cascode [c1]----[in2] Cc--Q3/Q4 cascode [c2]--lna_outmatch--rfout
                  |      |                            |      |                |
                 Rb1    [e1]                         Rb2    [e2]             vss
                  |      |                            |      |
        ib1--lna_bias   Le1                ib2--lna_bias    Le2
                         |                                   |
                        vss                                 vss
```

Names in brackets are pins of the two stage cells, which are drawn
(`layout/lna_core.tcl`). Stage 1 owns c1 and Lc1, and stage 2 starts at its
input pin in2, which the top level joins to c1. Each mirror's reference
emitters return to its stage's emitter pin (e1, e2). Every coil lies outside
the stage cells and is the two-section model of `models/coil.spice`: L and a Q
of 15 exactly at 24.125 GHz, with 0.3 of the loss resistance at DC. The coil
values are in `netlist/coils.spice`, which the top level and the stage benches
both read.

![The drawn core: stage 1 left, stage 2 right](doc/layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC-blocked by Cin |
| rfout | output | RF output, 50 ohm, DC-blocked in lna_outmatch, with a DC path to vss through its shunt coil |
| vcc1 | supply | stage 1 and its mirror, 1.4 to 1.6 V, bonded on its own |
| vcc2 | supply | stage 2 and its mirror, 1.4 to 1.6 V, bonded on its own |
| vss | supply | ground and substrate of the whole macro |
| ib1 | bias input | PTAT reference of stage 1, 0.40 mA at 27 C into the pin |
| ib2 | bias input | PTAT reference of stage 2, the same |

The benches feed vcc1 and vcc2 each through its own 0.5 nH bond. `make
stability` shows that mu stays above 1 with up to 15 pH from vss to the
assembly's ground, and falls under 1 near 23 GHz at 20 pH, so the macro's vss
wants several short down-bonds or a direct die attach.

## Results

From `signoff run signoff/euclna.toml` on the circuit and benches of commit
d59c888, run on 2026-12-23. The two stage cells are extracted from their layout
(Magic, capacitance); the coils and lna_outmatch, which are not drawn, are
simulated from their SPICE and schematic. signoff marks such a mixed run "met
on the schematic"; every figure below is on the extracted stage cells. S21,
S11, S22 and mu come from the sparam bench, NF from the noise bench (290 K
source), the tone gain and Vce from the tran bench, and input P1dB and the
model's S21 error from the cascade model bench.

| Figure (extracted stage cells) | tt | slow_hot | slow_cold | fast_cold | slow_hot_fast_passives | Limit |
|---|---|---|---|---|---|---|
| S21 at 24.125 GHz (dB) | 18.05 | 17.77 | 17.46 | 17.01 | 16.11 | at least 15 |
| NF at 24.125 GHz (dB) | 2.30 | 3.44 | 2.13 | 1.66 | 3.63 | at most 5.0 |
| S11, worst in band (dB) | -16.5 | -12.5 | -14.3 | -16.8 | -13.4 | at most -8 |
| S22, worst in band (dB) | -18.0 | -13.9 | -14.0 | -13.9 | -19.2 | at most -8 |
| mu, lowest from 1 to 60 GHz | 1.198 | 1.205 | 1.206 | 1.189 | 1.189 | above 1 |
| Gain of a -40 dBm tone (dB) | 18.04 | 17.73 | 17.42 | 17.03 | 16.09 | at least 15 |
| Highest Vce at a -25 dBm tone (V) | 1.20 | 1.14 | 1.21 | 1.22 | 1.12 | at most 1.6 |
| Input P1dB, cascade model (dBm) | -18.76 | -16.12 | -20.59 | -21.56 | -15.43 | at least -25 |
| Model S21 against the whole chain (dB) | 0.006 | 0.001 | 0.002 | 0.007 | 0.002 | at most 0.5 |
| Supply power (mW) | 18.7 | | | | | at most 24 at tt |

The S21 spread over the five corners is 1.94 dB (goal 4 dB), and S21 over ten
mismatch samples at tt lies from 17.83 to 18.18 dB. The corners are tt (1.5 V,
27 C), slow_hot (ss, 1.4 V, 125 C), slow_cold (ss, 1.4 V, -40 C), fast_cold
(ff, 1.6 V, -40 C) and slow_hot_fast_passives (ss HBTs, 1.4 V, 125 C, rppd and
cmim at their fast corner).

The side benches below ran on the same extracted cells on 2026-12-23, each as
its table in `doc/` says:

| Figure | Value | Run |
|---|---|---|
| S21 spread over the corners, the crossings and both coil cases (dB) | 3.09 (goal 4) | `make crossings` |
| Largest inductance from vss to ground that keeps mu above 1 at every corner (pH) | 15 (goal 10 or more) | `make stability` |
| Input P1dB of the transistor chain at fast_cold, the lowest corner (dBm) | -21.33 (goal -22, limit -25) | `make p1db` |
| Change of Ic1 and Ic2 between the coils' DC resistance at 0.3 R0 and R0 (%) | 0.17 at most (rule 10) | `make crossings` |

The cascade model (`euclna/model.py`) cuts the chain at c1, simulates each
half on its own for S-parameters, noise parameters and a stepped-tone
transient, and cascades them. Its input P1dB lies 0.10 to 0.78 dB under the
transistor sweep of `make p1db` at every corner (`make model`), within the
1 dB it is held to. Both run at 1 ps, and at fast_cold the large-signal
figures still fall with finer steps: the model reads -23.11 dBm there at
0.125 ps (model bench with `--step 0.125p` through a scratch configuration,
extracted stage cells), still above the limit. `signoff/pending` lists all that is open.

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
| `signoff/euclna.toml` | every locked row at the five corners on the extracted stage cells, the spread goal, the cascode-bypass fault and the Le2 fault | SIGNOFF OPEN (the cascode-bypass fault's mu case, a listed miss) |
| `signoff/lna_core.toml` | DRC, LVS and capacitance extraction of both stage cells, one row on each from the stage benches, the dropped-via fault | SIGNOFF PASS |

## Using it

A fresh machine needs ngspice, xschem, Magic, KLayout's Python module,
signoff, the IHP SG13G2 PDK under `$PDK_ROOT` and the Python packages in
`requirements.txt` (`python3 -m pip install -r requirements.txt`). Then:

```
make          # every bench at tt, the results table, doc/sparam_tt.png and doc/nf_tt.png
make check    # the tests of the measurement code, then signoff run on each configuration
```

`make check` is the test command. `make layout` draws both stage cells into
`build/gds/` with Magic, and `make layout-png` redraws `doc/layout.png` from
them. `make zopt` repeats the noise-parameter sweep that sized stage 1, and
`make netlists` writes the cells' SPICE from xschem into `build/netlist/`.
`make CORNER=slow_hot` runs the benches at another corner.

The side benches are not part of `make check`. Each runs at most two
`signoff sim` runs at once, on the extracted stage cells, and
writes its tables to `doc/`, which the design notes include.

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | sparam, noise, tran and both stage benches at the locked corners, five crossings of HBT and passive corners with supply and temperature, and the locked corners again with the coils at aluminium's temperature coefficient and at a DC resistance of R0; S21's spread and its split by cause; each mirror's current at both DC resistances | doc/crossings.rst |
| `make stability` | mu from 1 to 100 GHz with the wiring that Magic does not extract added from the drawn path lengths, ports and supply on the bench's ground, and vss lifted off it by 0 to 50 pH; a probing run with the ports on vss | doc/stability.rst |
| `make p1db` | the whole-chain transient with the tone stepped from -40 to -10 dBm, gain from a DFT over whole periods, at every locked corner | doc/p1db.rst |
| `make model` | the cascade model bench at every locked corner (four ngspice runs side by side in each); the model against the whole chain and against `make p1db`, the stage curves, the noise budget and the datasheet's band, mu and compression plots | doc/model.rst, doc/model_*.png |
| `make timestep` | the tran, P1dB and model benches at fast_cold at 1, 0.5 and 0.25 ps (trap); it chose 1 ps for the tran bench, and for `make p1db` and the model no step yet | doc/timestep.rst |

| Folder | Contents |
|---|---|
| xschem/ | the cells lna_bias, lna_stage1, lna_stage2, lna_outmatch, and the coil symbol |
| layout/ | the Magic script that draws lna_stage1 and lna_stage2 |
| netlist/ | the top level lna and the coil values, hand-written SPICE |
| models/ | the coil model |
| tb/ | the ngspice benches, their shared fixture and the side benches' configurations |
| euclna/ | the measurement code that the benches' post scripts run, and the cascade model and its bench |
| scripts/ | the side benches, the results table, the layout picture |
| tests/ | pytest of the measurement code, with its own cases, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the design review, the side benches' tables and the plots |

`doc/sparam_tt.png` and `doc/nf_tt.png` are written by `make` from the tt
runs, the model's plots by `make model`, and `doc/layout.png` by `make
layout-png`.
