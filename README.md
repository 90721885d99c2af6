# sisterpairdriver

sisterpairdriver is a 2.4 GHz transmit driver for the Wi-Fi radio of an
access-point chip, in IHP SG13G2. It is a distributed active transformer
power amplifier: a resistive-feedback preamp drives four cascoded push-pull
pairs through a cross-connected gate network, and the pairs drive four 1:1
primaries around one series secondary into a 100 Ω differential load. A
replica class-AB bias, held by a two-stage Miller op-amp, sets the gate
voltage from a bench reference current. The high range uses all four pairs.
The low range turns pairs 2 and 4 off and shorts their primaries, which moves
compression down by about 6 dB at much the same gain.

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

RESULTS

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
| `doc/` | the design review and the design notes |

Every coil is a lumped model with Q = 10 at 2.4 GHz, outside the drawn core.
Resistors are rsil and capacitors cap_cmim. Each bench feeds the supply and
ground through 1 nH, 0.1 Ω bond wires and drives RF through 50 Ω per side.
