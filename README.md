# euclna

euclna is a low-noise amplifier hard macro for the 24.0 to 24.25 GHz band on
IHP SG13G2, meant for the front of a radar or radio receiver. Two npn13G2
cascode stages give about 22 dB of gain at 24.125 GHz with a noise figure of
1.6 dB at the typical corner, from a 1.4 to 1.6 V supply over -40 to 125 C.

Stage 1 is matched for noise and power at once. Its emitter count and current
density put the real part of its optimum source impedance at 50 ohm, its
emitter coil makes the real part of the input impedance 50 ohm too, and a
series base coil tunes out the rest. Stage 2 is degenerated as well and drives
an L-section that brings its collector to 50 ohm. A two-cell HBT mirror biases
each stage from a PTAT reference current, so gm stays flat over temperature.

```
                        vcc                               vcc
                         |                                 |
                        Lc1                               Lc2
                         |                                 |
 rfin--Cin--Lb1--[b1] Q1/Q2 cascode [c1]--[in2] Cc--Q3/Q4 cascode [c2]--lna_outmatch--rfout
                  |      |                          |      |
                 Rb1    [e1]                       Rb2    [e2]
                  |      |                          |      |
        ib1--lna_bias   Le1               ib2--lna_bias   Le2
                         |                                 |
                        gnd                               gnd
```

Names in brackets are pins of the two stage cells. Every coil is a lumped
model with a Q of 15 at 24.125 GHz (series L and R) and lies outside the
stage cells.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC-blocked by Cin |
| rfout | output | RF output, 50 ohm, DC-blocked in lna_outmatch, with a DC path to gnd through its shunt coil |
| vcc | supply | 1.4 to 1.6 V |
| gnd | supply | ground and substrate |
| ib1 | bias input | PTAT reference of stage 1, 0.40 mA at 27 C into the pin |
| ib2 | bias input | PTAT reference of stage 2, the same |

## Results

From `signoff run signoff/euclna.toml` on the schematic netlists, when they
still held estimated wire loads in place of the drawn cells. S21, S11, S22 and
mu come from the sparam bench, NF from the noise bench (290 K source), and
power, tone gain and Vce from the tran bench.

| Figure | tt | slow_hot | slow_cold | fast_cold | Limit |
|---|---|---|---|---|---|
| S21 at 24.125 GHz (dB) | 22.63 | 20.26 | 21.77 | 23.49 | at least 15 |
| NF at 24.125 GHz (dB) | 1.64 | 2.75 | 1.54 | 1.05 | at most 5.0 |
| S11, worst in band (dB) | -20.9 | -14.5 | -16.7 | -18.9 | at most -8 |
| S22, worst in band (dB) | -16.2 | -12.3 | -13.7 | -14.6 | at most -8 |
| mu, lowest from 1 to 60 GHz | 1.15 | 1.16 | 1.15 | 1.14 | above 1 |
| Gain of a -40 dBm tone (dB) | 22.65 | 20.25 | 21.78 | 23.52 | at least 15 |
| Highest Vce at a -25 dBm tone (V) | 1.20 | 1.07 | 1.19 | 1.30 | at most 1.6 |
| Supply power (mW) | 18.7 | | | | at most 24 at tt |

The S21 spread over the corners is 3.2 dB (limit 4 dB), and S21 over ten
mismatch samples at tt lies from 22.43 to 22.78 dB. The corners are tt (1.5 V,
27 C), slow_hot (ss, 1.4 V, 125 C), slow_cold (ss, 1.4 V, -40 C) and fast_cold
(ff, 1.6 V, -40 C). Input P1dB and the cascade model are not built yet.
`signoff/pending` lists what is open.

![S-parameters and mu at tt](doc/sparam_tt.png)
![Noise figure at tt](doc/nf_tt.png)

## Sign-off

The project needs `signoff`, its sign-off command, which is installed on the
machine and not kept here. It runs the benches at every corner, holds each
figure to the specification's limits and prints a verdict as its last line.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, which is the state of this revision.

## Using it

A fresh machine needs ngspice, xschem, signoff, the IHP SG13G2 PDK under
`$PDK_ROOT` and the Python packages in `requirements.txt`
(`python3 -m pip install -r requirements.txt`). Then:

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
simulations at once through `signoff sim` and writes its tables to `doc/`.

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | sparam, noise, tran and both stage benches at the locked corners, the crossings and the coil cases of `tb/crossings.toml` | doc/crossings.rst |
| `make stability` | mu from 1 to 100 GHz on the extracted stage cells with estimated wire inductance, vss lifted off the bench's ground by 0 to 50 pH | doc/stability.rst |
| `make p1db` | the whole-chain transient with the tone stepped from -40 to -10 dBm, at every locked corner | doc/p1db.rst |
| `make timestep` | the tran and P1dB benches at fast_cold at 1, 0.5 and 0.25 ps | doc/timestep.rst |

| Folder | Contents |
|---|---|
| xschem/ | the cells lna_bias, lna_stage1, lna_stage2, lna_outmatch, and the coil symbol |
| layout/ | the Magic script that draws lna_stage1 and lna_stage2 |
| netlist/ | the top level lna, hand-written SPICE |
| models/ | the coil model |
| tb/ | the ngspice benches and their shared fixture |
| euclna/ | the measurement code that the benches' post scripts run |
| tests/ | pytest of the measurement code, with its own cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review and the plots |

The plots in `doc/` are written by `make` from the tt runs.
