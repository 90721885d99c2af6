# sisterpairdriver

sisterpairdriver is a 2.4 GHz transmit driver for the Wi-Fi radio of an
access-point chip, in IHP SG13G2. It is a distributed active transformer
power amplifier: a resistive-feedback preamp drives four cascoded push-pull
pairs through a cross-connected gate network, and the pairs drive four 1:1
primaries around one series secondary into a 100 Ω differential load. A
replica class-AB bias, held by a two-stage Miller op-amp, sets the gate
voltage from a bench reference current. The high range uses all four pairs.
The low range turns pairs 2 and 4 off and shorts their primaries, which moves
compression down by about 5 dB. Its gain is about 7 dB below the high range,
where the specification expects little change; the design notes say why.

```
 rfin_p/n ──► preamp ──► gate_net ──► g1a g1b … g4a g4b
 (100 Ω)        ▲           ▲ vg at the four junctions
               ipre         │
 iref ──► bias_replica ──► opamp
 en, range_hi ──► ctrl ──► on1 … on4 (and complements), bias_en
                              │
              core: pair1 ─ C ─ pair2 ─ C ─ pair3 ─ C ─ pair4 ─ C ─ (pair1)
              (sg13_lv common source under sg13_hv common gate, range switch per pair)
                              │ d1a … d4b     x1a … x4b      c12 … c41
                              ▼               ▼              ▼
                dat: four centre-tapped      xnode coils    ring coils
                primaries, k = 0.6,
                series secondary ──► rfout_p/n (100 Ω)
```

## Results

Every figure below is from the schematic (leaf cells netlisted from xschem,
SPICE above them, estimated wire loads), from the whole `signoff run` that
`.ci/run` made on a clean clone of commit 436d948. Later commits change
only documents. No figure is from an
extracted layout yet, since the core is not drawn, and no figure is from the
model, which is not built yet. The verdict of that run is `SIGNOFF OPEN`:
every failing item is on the pending list.

| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|---|
| gain_min | ≥ 13 | 14.67 | 14.46 | 14.34 | dB | schematic |
| gain_max | ≤ 19 | 15.53 | 15.83 | 14.68 | dB | schematic |
| op1db_high | ≥ 14 | 18.58 | 14.01 | 19.66 | dBm | schematic |
| op1db_low | ≥ 8 | 13.39 | 10.08 | 14.21 | dBm | schematic |
| range_step | ≥ 4.5 and ≤ 7.5 | 5.19 | 3.938 (miss) | 5.449 | dB | schematic |
| pae | ≥ 15 | 19.83 | 12.8 (miss) | 18.55 | % | schematic |
| hd2 | ≤ -35 | – | – | – | dBc | not measured |
| s11_high | ≤ -10 | -17.1 | -14.29 | -18.14 | dB | schematic |
| s11_low | ≤ -10 | -18.69 | -16.99 | -14.71 | dB | schematic |
| iq_high | ≤ 50 | 42.67 | – | – | mA | schematic |
| iq_low | ≤ 32 | 29.82 | – | – | mA | schematic |
| function_typ | ≥ 13 and ≤ 19 | 15.21 | – | – | dB | schematic |
| function | ≥ 13 and ≤ 19 | 15.21 | 15.22 | 14.62 | dB | schematic |
| bias_pm_high | ≥ 45 | 66.09 | 69.4 | 62.65 | deg | schematic |
| bias_pm_low | ≥ 45 | 65.56 | 68.81 | 62.16 | deg | schematic |
| startup | ≤ 2 | 0.688 | 0.816 | 0.5821 | us | schematic |
| model_agreement | ≤ 1 | – | – | – | dB | not measured |
| logic_bench | ≤ 0 | – | – | – |  | not measured |
| logic_reset | ≤ 0 | – | – | – |  | not measured |
| flow_setup_slack | ≥ 0 | – | – | – | ns | not measured |
| flow_hold_slack | ≥ 0 | – | – | – | ns | not measured |
| flow_violations | ≤ 0 | – | – | – |  | not measured |
| oip3 (stretch) | ≥ 24 | – | – | – | dBm | not measured |
| pae_typical (stretch) | ≥ 30 | 19.83 (miss) | – | – | % | schematic |

Rows marked (miss) and rows that are not measured are in `signoff/pending`
with their reasons. The stretch row `pae_typical` gates nothing.

Other figures from the same run (schematic):

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| small-signal gain, low range, 2.45 GHz (dB) | 8.34 | 9.20 | 7.09 | ac |
| gain expansion, high range (dB) | 4.23 | 2.00 | 5.26 | pstep |
| preamp compression at the driver's 1 dB point, high range (dB) | 2.52 | −1.35 | 4.17 | pstep |
| lowest drain voltage at the 1 dB point, high range (V) | 0.23 | 0.48 | 0.19 | pstep |
| output-network efficiency at the 1 dB point, high / low range | 0.67 / 0.43 | 0.68 / 0.45 | 0.66 / 0.41 | pstep |
| second harmonic at the 1 dB point, high range, no mismatch (dBc) | −82.0 | −80.1 | −86.6 | pstep |
| vdd–vss ripple, worst read window, high range (mV) | 81 | 51 | 137 | pstep |
| fundamental current at each corner, low range (mA) | 52 | 36 | 61 | pstep |
| supply-current peak during enable (mA) | 44.5 | 42.1 | 46.7 | startup |
| core idle current per device (mA) | 3.31 | 3.24 | 3.35 | startup |
| core device against 30 × replica (%) | −5.3 | −5.9 | −5.0 | startup |

![Gain and PAE against output power at tt](doc/pstep_tt.png)

The plot was drawn by `scripts/plot_pstep.py` from the tt stepped-power table
of that run, and the results table by `scripts/results_table.py` from its
`spec/values.csv`. In that run each bench took, per corner, 3 to 6 s (ac,
loop), 11 to 13 s (startup), 47 s (func) and 6.6 to 7.1 minutes (pstep, both
ranges). The corners run side by side, and the whole `signoff run` took 435 s
on eight cores. `.ci/run` prints these times at its end.

## Set-up and use

On a fresh machine these two commands do everything. The first builds the
leaf netlists, makes the Python environment and runs the tests. The second
runs the whole sign-off.

```
make test
make signoff
```

`.ci/run` does both, installs the system packages it needs, and prints the
pending list and the run time of every bench.

The project needs `signoff`, the sign-off command installed on the machine.
It runs the benches at the typical, slow and fast corners and holds every
figure to the specification. Only a last line of `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`), which CI prints. To run one bench at one corner while
you work:

```
signoff sim signoff/sisterpairdriver.toml pstep --corner tt
```

The project also needs ngspice, xschem and the IHP SG13G2 PDK under
`$PDK_ROOT`. Python packages are in `requirements.txt`. The stepped-power
measurement reads ngspice raw files with `spicelib` (from PyPI), not with a
reader of its own.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin_p, rfin_n | input | differential RF, 2.4 to 2.5 GHz, from a 100 Ω source |
| rfout_p, rfout_n | output | differential RF into 100 Ω through the secondary |
| en | input | CMOS level, high enables bias, preamp and core |
| range_hi | input | high selects four pairs, low selects pairs 1 and 3 |
| iref | input | reference current, 100 µA into the pin |
| vdd, vss | supply | 1.08 to 1.32 V, −20 to 85 °C |

| en | range_hi | Pairs on | Primaries shorted |
|---|---|---|---|
| 0 | x | none | all four |
| 1 | 1 | 1, 2, 3, 4 | none |
| 1 | 0 | 1, 3 | 2, 4 |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: preamp, pp_pair, range_switch, bias_replica, opamp |
| `spice/` | SPICE above the leaf cells: coil model, gate network, core, output transformer (dat), cascode-node coils (xnode), source ring, decoupling, control decode, top level |
| `benches/` | ngspice decks: ac, pstep, startup, loop, func, stack, and the shared bench rig |
| `sisterpairdriver/` | the stepped-power measurement (`python -m sisterpairdriver.pstep`) |
| `tests/` | tests of the measurement, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `scripts/` | bench run times of the last run, the results table and the gain and PAE plot |
| `doc/` | the design review and the design notes |

Every coil is a lumped model with Q = 10 at 2.4 GHz, outside the drawn core.
Resistors are rsil and capacitors cap_cmim. Each bench feeds the supply and
ground through 1 nH, 0.1 Ω bond wires and drives RF through 50 Ω per side.
