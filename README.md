# sisterpairdriver

sisterpairdriver is a 2.4 GHz transmit driver for the Wi-Fi radio of an
access-point chip, in IHP SG13G2. It is a distributed active transformer
power amplifier: a cascoded resistive-feedback preamp drives four cascoded
push-pull pairs through a cross-connected gate network, and the pairs drive
four 1:1 primaries around one series secondary into a 100 Ω differential
load. A replica class-AB bias, held by a two-stage Miller op-amp, sets the gate
voltage from a bench reference current. The high range uses all four pairs.
The low range turns pairs 2 and 4 off, shorts their primaries and closes a
drain trim on every pair, which moves compression down by 4.4 to 6.0 dB
while the gain falls by about 3 dB.

```
 rfin_p/n ──► preamp ──► gate_net ──► g1a g1b … g4a g4b
 (100 Ω)   (HV cascode)     ▲ vg at the four junctions
               ▲            │
              ipre          │
 iref ──► bias_replica ──► opamp
 en, range_hi ──► ctrl ──► on1 … on4, bias_en; on1_b … on4_b through switch_driver
                              │
              core: pair1 ─ C ─ pair2 ─ C ─ pair3 ─ C ─ pair4 ─ C ─ (pair1)
              (sg13_lv common source under sg13_hv common gate,
               range switch and drain trim per pair)
                              │ d1a … d4b     x1a … x4b      c12 … c41
                              ▼               ▼              ▼
                dat: four centre-tapped      xnode coils    ring coils
                1:1 primaries, k = 0.6,
                series secondary ──► rfout_p/n (100 Ω)
```

## Results

Every figure below is from the whole `.ci/run` made on a clean clone of
commit 1015af0 with an empty HOME, which ended with exit 0. Later commits
change documents, the plot and the plot script's title, and move one row
within the driver's configuration. Clean-clone runs on commits a6417d7 and
483a0a1 ended with exit 0 and the same table. The driver's
rows are simulated on the merged extraction of the drawn core (`extracted
core`), with the preamp, bias replica, op-amp and control decode from their
schematics and every coil, decoupling and output network from the SPICE above
them. `hd2` is the model's
figure from the pair imbalance that the mismatch bench measured on the
extracted core, the worst of 20 fixed seeds at each corner.
`s11_high_slow_hot` is slow_cold's devices, supply and passives at 85 °C. The
verdict of `signoff/sisterpairdriver.toml` was `SIGNOFF OPEN`: every failing
item is on the pending list. The last six rows are the project's own.

| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|---|
| gain_min | ≥ 13 | 15.63 | 15.7 | 14.38 | dB | extracted core |
| gain_max | ≤ 19 | 16.33 | 17.19 | 15.34 | dB | extracted core |
| op1db_high | ≥ 14 | 18.89 | 15.26 | 19.54 | dBm | extracted core |
| op1db_low | ≥ 8 | 12.9 | 10.89 | 13.51 | dBm | extracted core |
| range_step | ≥ 4.5 and ≤ 7.5 | 5.992 | 4.361 (miss) | 6.029 | dB | extracted core |
| pae | ≥ 15 | 22.43 | 16.63 | 20.84 | % | extracted core |
| hd2 | ≤ -35 | -48.19 | -49.53 | -47.35 | dBc | model, from extracted core imbalance |
| s11_high | ≤ -10 | -15.46 | -14.83 | -13.63 | dB | extracted core |
| s11_low | ≤ -10 | -12.83 | -16.99 | -11.35 | dB | extracted core |
| iq_high | ≤ 50 | 43.12 | – | – | mA | extracted core |
| iq_low | ≤ 32 | 30.42 | – | – | mA | extracted core |
| function_typ | ≥ 13 and ≤ 19 | 16.3 | – | – | dB | extracted core |
| function | ≥ 13 and ≤ 19 | 16.3 | 16.84 | 15.29 | dB | extracted core |
| bias_pm_high | ≥ 45 | 67.54 | 71.05 | 63.83 | deg | extracted core |
| bias_pm_low | ≥ 45 | 66.82 | 70.27 | 63.17 | deg | extracted core |
| startup | ≤ 2 | 0.676 | 0.7975 | 0.5713 | us | extracted core |
| model_agreement | ≤ 1 | 0.96 | – | – | dB | model against extracted core (signoff sim, see below) |
| logic_bench | ≤ 0 | 0 | – | – |  | RTL, Icarus (signoff sim) |
| logic_reset | ≤ 0 | 0 | – | – |  | RTL, Icarus (signoff sim) |
| flow_setup_slack | ≥ 0 | 9.907 | – | – | ns | routed logic, slow and fast Liberty, 5% derate (signoff sim) |
| flow_hold_slack | ≥ 0 | 1.209 | – | – | ns | routed logic, slow and fast Liberty, 5% derate (signoff sim) |
| flow_violations | ≤ 0 | 8 (miss) | – | – |  | routed logic (signoff sim) |
| oip3 (stretch) | ≥ 24 | 22.13 (miss) | – | – | dBm | model, from extracted core (signoff sim) |
| pae_typical (stretch) | ≥ 30 | 22.43 (miss) | – | – | % | extracted core |
| preamp_stability | ≥ 45 | 51.47 | 55.34 | 49.53 | deg | extracted core |
| overdrive_high | ≥ 2 | 9.04 | 10.39 | 8.078 | dB | extracted core |
| overdrive_low | ≥ 2 | 10.47 | 10.93 | 9.011 | dB | extracted core |
| lv_stress | ≤ 1.6 | 1.739 (miss) | 1.499 | 2.043 (miss) | V | extracted core |
| hv_stress | ≤ 3.0 | 2.144 | 1.739 | 2.394 | V | extracted core |
| s11_high_slow_hot | ≤ -10 | – | -10.8 | – | dB | extracted core |

Rows marked (miss) and rows that are not measured are in `signoff/pending`
with their reasons. The stretch rows gate nothing.

The core's own configuration, `signoff/core.toml`, ended with `SIGNOFF PASS`
in the same run (DRC, LVS, extraction, its row and its layout fault). Its row
is from the merged extraction of the drawn core (`layout` below).

| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|---|
| core_knee_current | ≥ 90 | 246.7 | 141.5 | 298.2 | mA | layout |

Other figures from the same run (extracted core):

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| small-signal gain, low range, 2.45 GHz (dB) | 13.31 | 14.02 | 11.92 | ac |
| drain-load angle of pair 1, high / low range (deg) | 11.5 / 5.4 | 6.8 / −2.9 | 15.4 / 12.9 | ac |
| per-drain load, high / low range (Ω) | 30.0 / 49.6 | 30.7 / 50.0 | 29.4 / 48.5 | ac |
| gain expansion, high range (dB) | 3.33 | 0.81 | 3.83 | pstep |
| preamp compression at the driver's 1 dB point, high / low range (dB) | −0.52 / −1.23 | −0.23 / −0.77 | 0.80 / −0.52 | pstep |
| lowest drain voltage at the 1 dB point, high / low range (V) | 0.31 / 0.28 | 0.44 / 0.28 | 0.42 / 0.37 | pstep |
| drain-swing ratio, high over low range | 0.94 | 0.78 | 0.94 | pstep |
| output-network efficiency at the 1 dB point, high / low range | 0.60 / 0.42 | 0.60 / 0.42 | 0.60 / 0.42 | pstep |
| second harmonic at the 1 dB point, high range, no mismatch (dBc) | −66.2 | −69.4 | −65.9 | pstep |
| vdd–vss ripple at the 1 dB point, high range (mV) | 7.1 | 4.3 | 12.3 | pstep |
| fundamental current at each corner, low range (mA) | 42 | 32 | 46 | pstep |
| stack drain loss at idle (mS) | 0.42 | −0.03 | 1.00 | stack |

The plot was drawn by `scripts/plot_pstep.py` (since replaced by `scripts/plot_datasheet.py`) from the tt stepped-power table
of that run, and the tables by `scripts/results_table.py` from its
`spec/values.csv` files. In that run each bench took, per corner, 3 to 7 s
(ac, loop), 13 to 17 s (prestab), 20 to 24 s (startup), 98 to 100 s (func),
at most 2.2 s per seed (hd2) and 623 to 678 s (pstep, both ranges). The
driver's configuration took 935 s, including Magic's extraction of the core,
and the core's 833 s beside it. The whole `.ci/run` took about 21 minutes on
eight cores.

The model, agreement, logic and flow rows above are not from that CI run.
They come from single `signoff sim` runs at tt made while the model and the
logic were built (commit b3fe931's sources): `model` and `agree` on a project
copy whose core schematic is the extracted core's netlist (`--schematic`), and
`logic` and `flow` on the project itself. At tt the agree bench read op1dB
18.90 dBm on the transistors (nine steps, -12 to +4 dBm, peak gain 19.15 dB
against 19.20 dB in the full sweep) and 19.86 dBm from the model. The model's
small-signal gain is 15.69 dB against the transistors' 15.87 dB, its gain
expansion 5.4 dB against 3.3 dB, and its PAE at compression 28.7% against
22.5%. A clean-clone `.ci/run` on commit b3fe931 failed (exit 2): ngspice's
warning 'Dynamic gmin stepping failed' stopped the prestab bench at tt and
the model bench at fast_hot (the command benches treat any line with
'failed' as an error), so `preamp_stability` gave no value and
`make datasheet` found no fast_hot model sweep. The warning is new with the
routed control netlist and has not been looked into. In that run the model
bench gave oip3 at tt and slow_cold, the faults (gate network and logic)
were caught, and core.toml ended with SIGNOFF PASS.

The datasheet (`doc/datasheet.rst`) is a draft: its plots (`make datasheet`)
need a whole run with the model bench, and its results tables were generated
from the CI run on 483a0a1.

## The drawn core

![Core layout](doc/core_layout.png)

The core (pairs, cross-connected drain capacitors, range switches and drain
trims) is drawn by one Magic script, `layout/core.tcl`, from the sizes in the
leaf netlists. It measures 1287.8 × 1287.8 µm (1.66 mm²), is clean in the
kit's DRC deck and matches its schematic in LVS. Its own configuration,
`signoff/core.toml`, holds one row on the extracted core (the lowest drain
current of the eight drains at the knee) and catches a planted layout fault.
The driver's configuration simulates the core from this extraction, merged
back to the schematic's 80 instances with every capacitance kept. The drawn
wiring couples each drain to its cascode node with 2.5 pF, mostly through the
kit device's own strips, and the passives around the core are tuned with it.
`signoff/pending` says what is left.

## Set-up and use

On a fresh machine these two commands do everything. The first builds the
leaf netlists, makes the Python environment and runs the tests. The second
draws and extracts the core and runs the whole sign-off of both
configurations.

```
make test
make signoff
```

`.ci/run` does both, installs the system packages it needs, runs the two
configurations side by side, and prints the pending list and the run time of
every bench.

The project needs `signoff`, the sign-off command installed on the machine.
It runs the benches at the typical, slow and fast corners and holds every
figure to the specification. Only a last line of `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`), which CI prints. To run one bench at one corner while
you work:

```
signoff sim signoff/sisterpairdriver.toml pstep --corner tt
```

The project also needs ngspice, xschem, Magic and the IHP SG13G2 PDK under
`$PDK_ROOT`. Python packages are in `requirements.txt`. The stepped-power
measurement reads ngspice raw files with `spicelib` (from PyPI).

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin_p, rfin_n | input | differential RF, 2.4 to 2.5 GHz, from a 100 Ω source, at most +10 dBm available |
| rfout_p, rfout_n | output | differential RF into 100 Ω through the secondary |
| en | input | CMOS level, high enables bias, preamp and core |
| range_hi | input | high selects four pairs, low selects pairs 1 and 3 |
| iref | input | reference current, 100 µA into the pin |
| vdd, vss | supply | 1.08 to 1.32 V, −20 to 85 °C |

| en | range_hi | Pairs on | Primaries shorted | Drain trims |
|---|---|---|---|---|
| 0 | x | none | all four | closed |
| 1 | 1 | 1, 2, 3, 4 | none | open |
| 1 | 0 | 1, 3 | 2, 4 | closed |

Each corner of the source ring carries the dc and second-harmonic current of
two devices, so the ground connection of the corners must be short: with
0.3 nH per corner strap the range step falls to 4.4 dB at slow_cold.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| ac | deck | gain and input match in both ranges, low-range gain, drain-load angle and network efficiency per range |
| pstep | deck and `python -m sisterpairdriver.pstep` | compression 1 dB below the peak gain, range step, PAE, expansion, drain swing and its ratio, supply ripple, corner currents, the largest voltage of every watched device; it probes the range switches' inner nodes by the extraction's flat names (`xs1_sa`), so it runs on the extracted core and not with `--schematic` |
| startup | deck | settling after enable, quiescent current, core current against the replica |
| loop | deck | bias loop phase margin in both ranges |
| prestab | command, `python -m sisterpairdriver.prestab` | loop gain margin of the preamp's feedback, differential and common mode, source centre grounded and floating |
| func | deck | gain of the whole driver enabled through its pins |
| hd2 | command, `python -m sisterpairdriver.hd2` | pair imbalance of the extracted core from the mismatch bench at 20 fixed seeds, second harmonic from the model |
| stack | deck (`make stack`) | pair 1 of the core with its range switch: stack current at the knee, gm, drain and cascode-node capacitance, drain loss |
| core_stack | deck, core configuration | lowest drain current of the extracted core at the knee |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: preamp, pp_pair, range_switch, bias_replica, opamp |
| `spice/` | SPICE above the leaf cells: coil model, gate network, core, output transformer (dat), cascode-node coils (xnode), source ring, decoupling, control decode, top level |
| `benches/` | ngspice decks and the shared bench rig |
| `layout/` | the core's Magic script, the merge of its extraction, its picture and make rules |
| `sisterpairdriver/` | the stepped-power measurement, the second-harmonic model and the command benches |
| `tests/` | tests of the measurement and the model, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `scripts/` | bench run times, the results table and the gain and PAE plot |
| `doc/` | the design review, the design notes and the plots |

Every coil is a lumped model with Q = 10 at 2.4 GHz, outside the drawn core.
Resistors are rsil and capacitors cap_cmim. Each bench feeds the supply and
ground through 1 nH, 0.1 Ω bond wires and drives RF through 50 Ω per side.
