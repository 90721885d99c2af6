# sisterpairdriver

sisterpairdriver is a 2.4 GHz transmit driver for the Wi-Fi radio of an
access-point chip, in IHP SG13G2. It is a distributed active transformer
power amplifier: a cascoded preamp, matched by resistive feedback around its
common-source devices with a coil across their gates, drives four cascoded
push-pull pairs through a cross-connected gate network, and the pairs drive
four 1:1 primaries around one series secondary into a 100 Ω differential
load. Each pair's drains are neutralised against the drawn coupling to
their cascode nodes. A replica class-AB bias, held by a two-stage Miller op-amp, sets the gate
voltage from a bench reference current. A regulated cascode-gate rail, vcg,
from an on-chip charge pump, sets the HV cascodes' gates near 1.3 V
whatever the supply, tracking the HV threshold. The high range uses all four pairs.
The low range turns pairs 2 and 4 off, shorts their primaries and closes a
drain trim on every pair, which moves compression down by 5.5 to 6.2 dB
while the small-signal gain falls by 3.8 to 5.3 dB.

```
 rfin_p/n ──► preamp ──► gate_net ──► g1a g1b … g4a g4b
 (100 Ω)   (HV cascode      ▲ vg at the four junctions
            gates on vcg)   │
               ▲            │
              ipre          │
 iref ──► bias_replica ──► opamp (held at vss until rail_ok)
          (HV cascode on vcg)
 en ──► ctrl ──► rail_en ──► cg_rail: ring oscillator ─► charge pump ─► vpump
 range_hi ─►│                         regulator (HV replica reference, clamp) ─► vcg
            │ ◄── rail_ok ◄────────── comparator with hysteresis
            └──► on1 … on4, bias_en (gated by rail_ok); on1_b … on4_b through switch_driver
                              │
              core: pair1 ─ C ─ pair2 ─ C ─ pair3 ─ C ─ pair4 ─ C ─ (pair1)
              (sg13_lv common source under sg13_hv common gate; range
               switch per pair pulls the cascode gate to vcg through an
               sg13_hv_pmos behind a vss-to-vcg level shifter; drain trim)
                              │ d1a … d4b     x1a … x4b      c12 … c41
                              ▼               ▼              ▼
                dat: four centre-tapped      xnode coils    ring coils
                1:1 primaries, k = 0.6,
                series secondary ──► rfout_p/n (100 Ω)
```

## Results

Every figure below is from the whole `.ci/run` made on a clean clone of
commit 839e76e with an empty HOME, which ended with exit 0 after 38
minutes on this machine. A second clean-clone `.ci/run`, on ad4af7a, which
changes documents, the pending list, the datasheet script's naming of its
run and the extraction step's code (the same netlist written), ended with
exit 0 after 41 minutes with every row's value equal to these. The driver's rows are simulated on Magic's
extraction of the drawn core (`extracted core`), each device with its
extracted geometry and the post-layout model setting, with the preamp,
bias replica, op-amp and cascode rail from their schematics, the control
decode from the routed netlist of kit cells that the OpenROAD flow writes,
and every coil, decoupling, switch driver and output network from the
SPICE above them. The rail's own rows (`rail_*`) come from the rail bench,
which simulates the rail's leaves alone from their schematics with
stand-ins for their loads. `hd2` is the model's figure from the pair
imbalance that the mismatch bench measured on the extracted core (with each
gate's drive through the gate network), the worst of 20 fixed seeds at each
corner. `oip3` is the model's, `model_agreement` compares the model with the
transistors at tt, the logic rows come from Icarus, and the flow rows from
the routed decode. `s11_high_slow_hot` and `rail_window_slow_hot` are
slow_cold's devices, supply and passives at 85 °C. The verdict of
`signoff/sisterpairdriver.toml` was `SIGNOFF OPEN`: its one failing row,
`lv_stress`, is on the pending list, and its five planted faults were
caught (pair 2's coupling capacitors swapped, by `gain_min`; a coupling
capacitor wired to the other side's gate, by `hd2`; the rail clamp's gate
wired to vdd, by `rail_window_slow_hot`; the neutralisation capacitors
wired to their own side's node, by `stability_high`; an inverted range
decode, by the logic bench). The rows from `preamp_stability` on are the
project's own.

| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|---|
| gain_min | ≥ 13 | 15.74 | 15.95 | 14.65 | dB | extracted core |
| gain_max | ≤ 19 | 16.91 | 18.05 | 15.73 | dB | extracted core |
| op1db_high | ≥ 14 | 20.05 | 18.75 | 21.16 | dBm | extracted core |
| op1db_low | ≥ 8 | 14.36 | 12.56 | 15.67 | dBm | extracted core |
| range_step | ≥ 4.5 and ≤ 7.5 | 5.685 | 6.191 | 5.489 | dB | extracted core |
| pae | ≥ 15 | 23.73 | 22.52 | 24.48 | % | extracted core |
| hd2 | ≤ -35 | -50.23 | -50.97 | -49.8 | dBc | model, from extracted core imbalance |
| s11_high | ≤ -10 | -32.48 | -35.95 | -29.12 | dB | extracted core |
| s11_low | ≤ -10 | -32.1 | -35.95 | -28.49 | dB | extracted core |
| iq_high | ≤ 50 | 43.93 | – | – | mA | extracted core |
| iq_low | ≤ 32 | 31.24 | – | – | mA | extracted core |
| function_typ | ≥ 13 and ≤ 19 | 16.79 | – | – | dB | extracted core |
| function | ≥ 13 and ≤ 19 | 16.79 | 17.37 | 15.7 | dB | extracted core |
| bias_pm_high | ≥ 45 | 71.12 | 74.77 | 66.96 | deg | extracted core |
| bias_pm_low | ≥ 45 | 70.37 | 73.98 | 66.26 | deg | extracted core |
| startup | ≤ 2 | 1.02 | 1.349 | 0.873 | us | extracted core |
| model_agreement | ≤ 1 | 0.1197 | – | – | dB | model against extracted core |
| logic_bench | ≤ 0 | 0 | – | – |  | RTL (Icarus) |
| logic_reset | ≤ 0 | 0 | – | – |  | RTL (Icarus) |
| flow_setup_slack | ≥ 0 | 13.92 | – | – | ns | routed logic (OpenROAD) |
| flow_hold_slack | ≥ 0 | 1.152 | – | – | ns | routed logic (OpenROAD) |
| flow_violations | ≤ 0 | 0 | – | – |  | routed logic (OpenROAD) |
| oip3 (stretch) | ≥ 24 | 22.48 (miss) | 21.63 (miss) | 23.24 (miss) | dBm | model |
| pae_typical (stretch) | ≥ 30 | 23.73 (miss) | – | – | % | extracted core |
| preamp_stability | ≥ 45 | 180 | 180 | 180 | deg | extracted core |
| overdrive_high | ≥ 2 | 9.396 | 10.41 | 8.069 | dB | extracted core |
| overdrive_low | ≥ 2 | 10.31 | 11.78 | 9.229 | dB | extracted core |
| lv_stress | ≤ 1.6 | 1.985 (miss) | 1.471 | 2.311 (miss) | V | extracted core |
| hv_stress | ≤ 3.0 | 2.293 | 2.036 | 2.538 | V | extracted core |
| gain_dip_high | ≤ 1 | 0.1626 | 0.0418 | 0.2254 | dB | extracted core |
| gain_dip_low | ≤ 1 | 0.0086 | 0 | 0 | dB | extracted core |
| stability_high | ≥ 1 | 1.015 | 1.013 | 1.016 |  | extracted core |
| stability_low | ≥ 1 | 1.015 | 1.014 | 1.017 |  | extracted core |
| s11_high_slow_hot | ≤ -10 | – | -17.54 | – | dB | extracted core |
| rail_window | ≥ 1.2 and ≤ 1.45 | 1.327 | 1.363 | 1.254 | V | schematic, the rail's leaves alone |
| rail_peak | ≤ 1.5 | 1.327 | 1.363 | 1.254 | V | schematic, the rail's leaves alone |
| rail_peak_ramp | ≤ 1.5 | 1.327 | 1.363 | 1.254 | V | schematic, the rail's leaves alone |
| rail_ok_time | ≤ 0.5 | 0.2491 | 0.4567 | 0.1933 | us | schematic, the rail's leaves alone |
| rail_ok_falls | ≤ 0 | 0 | 0 | 0 |  | schematic, the rail's leaves alone |
| rail_current | ≤ 0.8 | 0.5749 | 0.467 | 0.6839 | mA | schematic, the rail's leaves alone |
| rail_pm_low | ≥ 45 | 77.07 | 77.96 | 79.07 | deg | schematic, the rail's leaves alone |
| rail_pm_high | ≥ 45 | 79.68 | 80.59 | 81.27 | deg | schematic, the rail's leaves alone |
| spur | ≤ -60 | -70.54 | -65.8 | -74.27 | dBc | extracted core |
| rail_window_slow_hot | ≥ 1.2 and ≤ 1.45 | – | 1.425 | – | V | schematic, the rail's leaves alone |

Rows marked (miss), the two stretch rows among them, are in `signoff/pending`
with their reasons. The stretch rows gate nothing.

The core's own configuration, `signoff/core.toml`, ended with `SIGNOFF PASS`
in the same run (DRC, LVS, extraction, its row and its planted layout fault,
an open cascode node). Its row is from Magic's extraction of the drawn
core (`layout` below); the core's area is 1.7367 mm².

| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |
|---|---|---|---|---|---|---|
| core_knee_current | ≥ 90 | 290.5 | 263.5 | 292.2 | mA | layout |

The model's own figures in the same run, from its block runs on the extracted
core at each corner (the transistors' figures are in the table above):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| small-signal gain, high / low range (dB) | 17.99 / 11.12 | 17.92 / 14.09 | 18.13 / 10.87 |
| output 1 dB compression, high / low range (dBm) | 20.18 / 14.14 | 19.30 / 13.35 | 20.90 / 14.92 |
| PAE at compression, high / low range (%) | 30.90 / 14.61 | 31.69 / 18.77 | 29.82 / 14.59 |
| gain expansion, high / low range (dB) | 5.22 / 5.51 | 4.65 / 4.00 | 5.44 / 5.66 |
| output IP3, high / low range (dBm) | 22.48 / 16.43 | 21.63 / 15.72 | 23.24 / 17.25 |
| per-drain load, high / low range (Ω) | 22.36 / 32.20 | 22.72 / 32.40 | 21.88 / 31.46 |
| output network efficiency, high / low range | 0.57 / 0.37 | 0.58 / 0.37 | 0.55 / 0.36 |

The model holds the transistors' compression within 0.12 dB at tt
(`model_agreement`; 20.18 against 20.06 dBm in the agree bench's nine
steps). It places the high range's compression 0.55 dB above the
transistors' at slow_cold (19.30 against 18.75 dBm) and 0.26 dB below at
fast_hot, and at every corner its gain expansion and PAE are larger than
the transistors'. The datasheet (`doc/datasheet.rst`) carries the same
run's tables, its other figures and the plots of gain and PAE against
output power and of the band, drawn by `scripts/plot_datasheet.py` from
this run.

In that run each bench took, per corner, 7 to 13 s (ac, loop), 20 to
26 s (mu), 39 to 46 s (prestab), 48 to 52 s (model), 119 to 135 s (spur),
176 to 191 s (func), 338 to 522 s (rail), 897 to 1149 s (startup), 2.8 to
5.5 s per seed (hd2) and 1411 to 1480 s (pstep, both ranges, with the pump
running); agree took 444 s at tt, the flow 54 s inside the driver's
configuration and 84 s in `make flow`, the logic 0.1 s. The driver's
configuration took 1989 s and the core's 657 s beside it. pstep sets the
run's length: the pump's edges hold its time step, and the whole run is
past its 30-minute aim.

## The drawn core

![Core layout](doc/core_layout.png)

The core (pairs with their neutralisation capacitors, cross-connected drain
capacitors, range switches and drain trims) is drawn by one Magic script,
`layout/core.tcl`, from the sizes and the capacitors' wiring in the leaf
netlists. It measures 1317.8 × 1317.8 µm (1.74 mm²), is clean in the kit's
DRC deck and matches its schematic in LVS. Its own configuration,
`signoff/core.toml`, holds one row on the extracted core (the lowest drain
current of the eight drains at the knee) and catches a planted layout fault.
The driver is simulated from Magic's extraction, each device with its
extracted geometry and the post-layout model setting (`pre_layout=0`);
`layout/extract` groups equal parallel fingers into one kit instance with m
(12,836 devices into 184 instances) and keeps every extracted capacitance.
The drawn cascode couples each drain to its own cascode node with 2.5 pF,
mostly through the kit device's strips. A 1.5 pF capacitor from each drain
to the antiphase cascode node, drawn inside each pair, cancels 60% of it.
`signoff/pending` says what is left.

## Set-up and use

On a fresh machine these two commands do everything. The first builds the
leaf netlists, makes the Python environment, routes the control logic with
the OpenROAD flow and runs the tests. The second
draws and extracts the core and runs the whole sign-off of both
configurations.

```
make test
make signoff
```

`.ci/run` does both, installs the system packages it needs, runs the two
configurations side by side, runs the stack bench at every corner, draws the
datasheet's plots and tables from the run (`make datasheet`), and prints the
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

The project also needs ngspice, xschem, Magic, Icarus Verilog, Yosys,
OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, and the IHP SG13G2
PDK under `$PDK_ROOT`. Python packages are in `requirements.txt`. The
stepped-power measurement reads ngspice raw files with `spicelib`, and the
model uses NumPy, SciPy and scikit-rf (all from PyPI).

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin_p, rfin_n | input | differential RF, 2.4 to 2.5 GHz, from a 100 Ω source, at most +10 dBm available |
| rfout_p, rfout_n | output | differential RF into 100 Ω through the secondary |
| en | input | CMOS level, high enables bias, preamp and core |
| range_hi | input | high selects four pairs, low selects pairs 1 and 3 |
| iref | input | reference current, 100 µA into the pin |
| vdd, vss | supply | 1.08 to 1.32 V, −20 to 85 °C |

Internal nodes that a user probing the top level meets:

| Node | Description |
|---|---|
| vcg | regulated cascode-gate rail, 1.2 to 1.45 V while enabled, 0 V while disabled; feeds the core's cascode gates through the range switches, the preamp's cascode gates and the replica's cascode |
| rail_ok | high once vcg has passed its upper threshold, low again only below its lower one; gates on1 to on4 and bias_en in ctrl |
| rail_en | ctrl's output that starts the rail, equal to en |

| en | range_hi | Pairs on | Primaries shorted | Drain trims |
|---|---|---|---|---|
| 0 | x | none, rail off | all four | closed |
| 1 | 1 | 1, 2, 3, 4 | none | open |
| 1 | 0 | 1, 3 | 2, 4 | closed |

Start-up is serial: en starts the rail; rail_ok then releases the bias
loop's op-amp and turns the selected pairs on. The rail's comparator has
hysteresis, so the load step of the pairs' cascode-gate decoupling at
enable and at a range change does not toggle rail_ok.

Each corner of the source ring carries the dc and second-harmonic current of
two devices to vss through a 0.3 nH strap. The gate network is tuned with
this source inductance, so the straps must be drawn to it and not shorter:
the design review's run with 0.05 nH straps on an earlier cut lost 1.2 dB
of range step at slow_cold.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| ac | deck | gain and input match in both ranges, low-range gain, drain-load angle and network efficiency per range |
| pstep | deck and `python -m sisterpairdriver.pstep` | compression 1 dB below the peak gain, range step, PAE, expansion, the gain's dip before its peak, drain swing and its ratio, supply ripple, corner currents, the largest voltage of every watched device; it probes the range switches' inner nodes by the extraction's flat names (`xs1_sa`), so it runs on the extracted core and not with `--schematic` |
| startup | deck | settling after enable (on supply current averaged over whole pump periods), quiescent current, rail_ok time and vcg in both ranges, core current against the replica |
| rail | deck | the cascode rail as a block with stand-ins for its loads: settled vcg, its ripple, the pump's highest node, rail_ok's time from en and its falls, vcg's droop at enable (two and four pairs) and at the range change, vcg's peak during enable and during a supply ramp with en high, the rail's supply current, the regulator's phase margin in both ranges |
| spur | deck and `python -m sisterpairdriver.spur` | the output's sideband at the pump frequency's offset from the carrier at +2 dBm available, high range, and vcg's ripple, over the last 40 ns (six pump periods) |
| loop | deck | bias loop phase margin in both ranges |
| mu | deck | the whole driver as a two-port (100 Ω differential at both ports, 0.1 to 20 GHz, with a 10 MHz step from 1.5 to 4 GHz): smallest Edwards-Sinsky mu and mu' of each range and their frequencies, largest S22 |
| prestab | command, `python -m sisterpairdriver.prestab` | loop gain margin of the preamp's feedback around its common-source devices, differential and common mode, source centre grounded and floating |
| func | deck | gain of the whole driver enabled through its pins |
| hd2 | command, `python -m sisterpairdriver.hd2` | pair imbalance of the extracted core from the mismatch bench at 20 fixed seeds, with each gate's drive through the gate network read on a second core; second harmonic from the model |
| model | command, `python -m sisterpairdriver.modelbench` | the model's gain, compression, PAE, expansion, OIP3, per-drain load and network efficiency per range, from three block runs at the same corner (whole driver small-signal, core stack, output network); full power sweeps and band gain as CSV and a plot |
| agree | command, `python -m sisterpairdriver.agree` | the high range's compression on the transistors (nine power steps) and the model's, and their difference, at tt |
| logic | command, `python -m sisterpairdriver.logic` | failures of the self-checking Icarus bench of `rtl/ctrl.sv` and unknown outputs of its reset bench |
| flow | command, `python -m sisterpairdriver.flow` | the OpenROAD flow on `rtl/ctrl.sv`: setup and hold slack at the slow and fast corners with a 5% derate, violations of the routed design, run time; writes the routed netlist as SPICE |
| stack | deck (`make stack`) | pair 1 of the core with its range switch: stack current at the knee, gm, drain and cascode-node capacitance, drain loss |
| core_stack | deck, core configuration | lowest drain current of the extracted core at the knee |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: preamp, pp_pair, range_switch, bias_replica, opamp, and the cascode rail's ring oscillator (cg_osc), charge pump (cg_pump), regulator (cg_reg), rail_ok comparator (cg_ok) and decoupling (cg_decap) |
| `spice/` | SPICE above the leaf cells: coil model, gate network, core, output transformer (dat), cascode-node coils (xnode), source ring, decoupling, switch drivers, cascode rail (cg_rail), top level |
| `rtl/` | the range and enable decode in SystemVerilog and its two Icarus benches |
| `flow/ctrl/` | the decode's settings, constraints and report scripts for the kit's stock OpenROAD flow, whose routed netlist (`build/flow/ctrl.spice`) the analog benches simulate |
| `benches/` | ngspice decks, the shared bench rig, the rail's starting state for the driver benches (`rail_start.sp`, `rail_hold.sp`), and the rail's window and the core benches' rail level (`rail_level.sp`) |
| `layout/` | the core's Magic script, the grouping of its extraction's fingers, its picture and make rules |
| `sisterpairdriver/` | the stepped-power measurement, the model of the distributed active transformer (`model.py`, its block runs in `blocks.py`) and the command benches |
| `tests/` | tests of the measurement and the model, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `scripts/` | bench run times, the README results table, and the datasheet's plots and results tables |
| `doc/` | the datasheet, the design review, the design notes and the plots |

Every coil is a lumped model with Q = 10 at 2.4 GHz, outside the drawn core.
Resistors are rsil and capacitors cap_cmim. Each bench feeds the supply and
ground through 1 nH, 0.1 Ω bond wires and drives RF through 50 Ω per side.
