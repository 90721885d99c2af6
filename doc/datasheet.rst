sisterpairdriver datasheet
==========================

sisterpairdriver is a 2.4 GHz transmit driver for the Wi-Fi radio of an
access-point chip, in IHP SG13G2. It is a distributed active transformer
power amplifier. A cascoded preamp drives four cascoded push-pull pairs
through a network of cross-connected gate coils. Resistive shunt feedback
around the preamp's common-source devices sets the input match, and a coil
across their gates resonates their capacitance, so the match is the same in
both ranges. Each pair is an ``sg13_lv_nmos`` common-source
device under an ``sg13_hv_nmos`` common-gate device. The four pairs drive
four 1:1 centre-tapped primaries (k = 0.6) around one series secondary, which
feeds a 100 Ω differential load. The pairs act as transconductors into the
series secondary, and the load on each pair doubles when half of them are
off.

A replica class-AB bias, held by a two-stage Miller op-amp, sets the gate
voltage of the pairs from a 100 µA reference current. In the high range all
four pairs run. In the low range pairs 2 and 4 are off and their primaries
are shorted, and a drain trim closes on every pair. The low range's
compression point then sits lower by the range step in the results tables,
while the small-signal gain falls by 3.8 to 5.3 dB.

The HV cascodes' gates sit on a regulated rail, ``vcg``, made inside the IP
from ``vdd`` by a ring oscillator, a cross-coupled charge pump on
``sg13_hv`` devices and a regulator. Its reference is an HV replica's
gate-source voltage at the knee's current density plus a small
resistor term, so the rail tracks the HV threshold that sets the knee
rather than the supply. In the run of the results tables it sits at 1.25 V
at ``fast_hot``, 1.33 V at ``tt`` and 1.36 V at ``slow_cold`` (1.42 V with
slow devices at 85 °C), and a clamp that depends on no resistor holds it
under 1.5 V.
The core's cascode gates reach it through each range switch's HV pull-up;
the preamp's and the replica's cascodes sit on it directly.

.. code-block:: text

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

Ports
-----

The ports are those of the subcircuit ``sisterpairdriver`` in the top-level
SPICE netlist, in this order.

.. list-table::
   :header-rows: 1
   :widths: 18 12 30 40

   * - Port
     - Direction
     - Level
     - Function
   * - ``rfin_p``, ``rfin_n``
     - input
     - differential RF, 2.4 to 2.5 GHz, at most +10 dBm available
     - Driver input, matched to a 100 Ω differential source
   * - ``rfout_p``, ``rfout_n``
     - output
     - differential RF into 100 Ω
     - Driver output, taken from the series secondary
   * - ``en``
     - input
     - CMOS, 0 or ``vdd``
     - High enables the bias, the preamp and the core
   * - ``range_hi``
     - input
     - CMOS, 0 or ``vdd``
     - High selects the high range (four pairs), low the low range (pairs 1 and 3)
   * - ``iref``
     - input
     - 100 µA into the pin
     - Reference current for the replica bias. The pin is a diode-connected NMOS to ``vss`` and is pulled to ``vss`` while ``en`` is low.
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V
     - Supply of every block, including the pairs' centre taps
   * - ``vss``
     - supply
     - 0 V
     - Ground, including the four corner straps of the source ring

Modes
-----

``en`` and ``range_hi`` are decoded by kit standard cells inside the IP.

.. list-table::
   :header-rows: 1

   * - ``en``
     - ``range_hi``
     - Pairs on
     - Primaries shorted
     - Drain trims
     - Bias and preamp
   * - 0
     - x
     - none
     - all four
     - closed
     - off, rail off
   * - 1
     - 1
     - 1, 2, 3, 4
     - none
     - open
     - on
   * - 1
     - 0
     - 1, 3
     - 2, 4
     - closed
     - on

The gate network is the same in both ranges, and the input match holds in
both (``s11_high``, ``s11_low``). No testbench changes ``range_hi`` while RF
is applied.

Start-up is serial. ``en`` starts the cascode rail (``rail_en``). When
``vcg`` has passed the upper threshold of a comparator with hysteresis,
``rail_ok`` rises; the control logic then releases the bias loop's op-amp
(``bias_en``, held at ``vss`` until then) and turns the selected pairs on.
The regulator's pass device stays off until its reference is up, so the
rail cannot run ahead of its reference. Turning pairs on draws the charge of
their cascode-gate decoupling from the rail (72 pF at enable in the high
range, 36 pF at a range change); ``rail_ok`` falls only below the lower
threshold, which these steps do not reach. The rail's figures (its level,
``rail_ok``'s time, the droop at each step, its supply current and its
regulator's phase margin) are in the results tables (rows ``rail_*``); the
rail bench runs the rail as a block, with stand-ins for its loads. In that
run ``rail_ok`` rises 0.19 to 0.46 µs after ``en`` over the corners (0.48 µs
with slow devices at 85 °C), vcg droops by 234 to 277 mV when four pairs
turn on and by 114 to 120 mV at a range change (337 and 138 mV with slow
devices at 85 °C), and the driver's supply current settles 0.87 to 1.35 µs after
``en`` (``startup``, read on the current averaged over four pump periods).
The rail and its pump draw 0.47 to 0.68 mA of supply current.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - −20 to 85 °C
   * - Reference current
     - 100 µA into ``iref``
   * - Source and load
     - 100 Ω differential each
   * - Band
     - 2.4 to 2.5 GHz
   * - Largest available input power
     - +10 dBm

Every figure is held at three corners. The passives of the kit follow the
corner named in the last column.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (°C)
     - Resistors, capacitors, bipolars
   * - ``tt``
     - typical
     - 1.2
     - 27
     - typical
   * - ``slow_cold``
     - slow
     - 1.08
     - −20
     - worst case
   * - ``fast_hot``
     - fast
     - 1.32
     - 85
     - best case

Each testbench feeds ``vdd`` and ``vss`` through 1 nH, 0.1 Ω bond wires,
drives RF through 50 Ω per side into a 100 Ω differential load, and drives
``en`` and ``range_hi`` through 1 kΩ with 50 fF on the pin. The IP contains
its own supply decoupling (a damped bank and an undamped bank for the pairs'
second harmonic), so the figures below include the supply ripple that these
bond wires allow.

Results
-------

The driver's rows are simulated on Magic's extraction of the drawn core
(``extracted core``), with the preamp, bias replica, op-amp and cascode rail
from their schematics, the control decode from the routed netlist of kit standard cells
that the OpenROAD flow writes, and every coil, decoupling, switch driver and
output network from the SPICE above them. Compression is read 1 dB below the peak gain of a
short stepped-power transient, one per range. Binding rows count all supply
current. The quiescent currents are held at ``tt`` only, and ``hd2`` is the
model's figure from the pair imbalance of the extracted core. A row marked
"not met" is on the pending list with its reason (see Known limits), and a
row without figures was not measured in that run. The rail's own rows
(``rail_*``) come from the rail testbench, which simulates the rail's leaves
alone with stand-ins for their loads.

.. include:: datasheet_results.rst

.. figure:: gain_pae.png
   :alt: Gain and PAE against output power, both ranges, three corners

   Gain and PAE against output power at ``tt``, ``slow_cold`` and
   ``fast_hot``, drawn by ``scripts/plot_datasheet.py`` from the same run as
   the tables. Solid lines with dots are
   the stepped-power transients of the extracted core, and dashed lines are
   the model's full power sweeps at the same corners.

.. figure:: band.png
   :alt: Small-signal gain and input return loss over 2.4 to 2.5 GHz

   Small-signal gain and input return loss over the band in both ranges,
   drawn by ``scripts/plot_datasheet.py`` from the same run as the tables.
   Solid lines with dots are the ac
   testbench on the extracted core, and dashed lines are the model's gain.
   The dotted lines are the specification's limits.

Stability
---------

In the run of the results tables mu stays at or above 1.013 in both ranges
at the three corners from 0.1 to 20 GHz, so the driver is unconditionally
stable there as a differential two-port. The testbench does not see the
common mode, whose preamp loop is covered below. The ``mu`` testbench drives the input and then the output,
each with the other port terminated in 100 Ω differential, and prints the
smallest Edwards-Sinsky factors mu and mu' (rows ``stability_high`` and
``stability_low``, at least 1). It sweeps 0.1 to 20 GHz by decades and 1.5
to 4 GHz in 10 MHz steps. The smallest mu lies at 20 GHz in both ranges,
1.015 at ``tt``, 1.013 at ``slow_cold`` and 1.016 at ``fast_hot`` in the
high range, where the output network alone sets it. At the five crossings
below it stays between 1.013 and 1.017.

The drawn cascode couples each drain to its own cascode node with 2.5 pF.
A 1.5 pF capacitor from each drain to the antiphase cascode node, drawn in
every pair, cancels 60% of it.

The preamp's feedback loop is shown separately (``preamp_stability``) in
differential and common mode, with the source's centre grounded and
floating. The loop is local to each common-source device, since the
feedback resistor runs from its drain. In common mode with a floating
source its loop gain rises towards 0 dB at the top of the sweep (-0.08 to
-0.05 dB at the three corners), so that margin is thin; see
Crossings of the corners. A 20 Ω, 7 pF snubber at each gate junction damps
the common-mode resonance of the preamp's load with the gates.

Model
-----

The Python model (``sisterpairdriver/model.py``) implements the distributed
active transformer's class-A and class-B equations for output power, gain,
drain efficiency and PAE, with AM-AM compression, the second harmonic from
pair mismatch, two-tone IM3 and gain across the band in both ranges. Its
parameters come from three block runs that its own testbench makes at the
same corner on the same netlists: the whole driver at small signal (gate
drive per volt of input, input power, and the dc voltages and currents that
set each device's bias under drive), the core's stack (transconductance at
2.45 GHz, gate admittance and a table of drain current over gate and drain
voltage, from which come the large-signal transconductance and the knee),
and the output network as a ten-port impedance matrix in both ranges, read
into scikit-rf (per-drain load and output-network efficiency). The
compression point is read 1 dB below the peak gain of a full power sweep,
the rule that the stepped-power testbench uses.

Its figures per range and corner are in the last table of the results. The
``agree`` testbench, which steps the transistors' input power nine times
from -12 to +4 dBm in the high range at ``tt``, reads 20.06 dBm against the
model's 20.18 dBm (``model_agreement``, 0.12 dB). The model is not held at
the other corners: at ``slow_cold`` it places the high range's compression
0.55 dB above the transistors' and at ``fast_hot`` 0.26 dB below, and at
every corner it shows 0.4 to 2.2 dB more gain expansion than the
transistors in either range. Its stack figures are
taken with the cascode gate at 1.3 V at every corner, not at the rail's
own level there. Use it for
trends and for the band, not for the compression point away from ``tt``.
The output IP3 (``oip3``, a stretch row) is the model's, from two tones
10 dB below its own compression point.

Control logic
-------------

The enable and range decode is ``rtl/ctrl.sv``, synthesisable
SystemVerilog: ``en`` low holds every pair off, every primary shorted and the
bias disabled, and ``range_hi`` turns pairs 2 and 4 on while enabled. The
kit's stock OpenROAD flow synthesises, places and routes it on its own die
and writes its netlist of kit standard cells as SPICE
(``build/flow/ctrl.spice``), which every driver testbench above simulates at
transistor level. Each range switch's ``on_b`` line carries 7.2 to 8.8 pF of
gate, more than a kit cell is rated to drive, so a two-inverter switch
driver (``spice/switch_driver.sp``) sits on each of the four lines and the
logic drives 15 fF.

The decode is timed against a virtual 20 ns clock, since ``en`` and
``range_hi`` come from registers of the system's 50 MHz clock; the flow's
figures (``flow_setup_slack``, ``flow_hold_slack``, ``flow_violations``) are
the worst of its slow and fast Liberty corners with a 5% derate. A
self-checking Icarus testbench compares the decode with a reference model
(``logic_bench``) and a reset test counts unknown outputs from power-up with
``en`` low (``logic_reset``). The flow's own LVS is not run, so the routed
layout is not checked against its netlist.

Crossings of the corners
------------------------

The short testbenches (ac, mu, loop, prestab, startup, rail and stack) were
run once outside CI, on the design of the results tables, at five crossings
that the specification's ranges allow (one ``signoff sim`` with the
crossings added as corners for that run only). They are slow devices at
1.08 V and 85 °C (``slow_hot``), fast devices at 1.08 V and 85 °C
(``fast_hot_low``), slow devices with best-case passives at 1.08 V and
−20 °C (``slow_bcs``), fast devices with worst-case passives at 1.32 V and
85 °C (``fast_wcs``), and slow devices with best-case passives at 1.08 V and
85 °C (``slow_bcs_hot``). The stepped-power testbench was not run at the
crossings.

.. list-table:: Crossings, extracted core (rail rows: the rail's schematic alone), design of commit 839e76e (one run outside CI)
   :header-rows: 1

   * - Figure
     - ``slow_hot``
     - ``fast_hot_low``
     - ``slow_bcs``
     - ``fast_wcs``
     - ``slow_bcs_hot``
   * - Cascode-gate rail in the driver, reservoir held (V)
     - 1.410
     - 1.205
     - 1.238
     - 1.300
     - 1.324
   * - Cascode-gate rail, rail testbench (V)
     - 1.425
     - 1.220
     - 1.258
     - 1.320
     - 1.339
   * - rail_ok after en, rail testbench (µs)
     - 0.48
     - 0.25
     - 0.38
     - 0.22
     - 0.40
   * - Rail supply current (mA)
     - 0.40
     - 0.49
     - 0.46
     - 0.69
     - 0.40
   * - Rail regulator phase margin, low and high range (deg)
     - 80.1, 82.3
     - 79.4, 81.6
     - 75.3, 78.3
     - 81.0, 83.0
     - 77.8, 80.3
   * - Gain, lowest and highest in band (dB)
     - 15.14, 17.08
     - 14.56, 15.35
     - 14.78, 15.82
     - 16.39, 17.81
     - 14.19, 15.12
   * - Input return loss, high and low range (dB)
     - −17.54, −17.69
     - −28.88, −28.51
     - −18.28, −18.17
     - −18.31, −18.45
     - −31.43, −31.88
   * - Low-range gain at 2.45 GHz (dB)
     - 11.70
     - 10.18
     - 11.42
     - 13.14
     - 9.52
   * - Smallest mu, high and low range
     - 1.013, 1.014
     - 1.016, 1.017
     - 1.016, 1.017
     - 1.013, 1.014
     - 1.016, 1.017
   * - Bias loop phase margin, high and low range (deg)
     - 76.6, 75.9
     - 67.0, 66.2
     - 67.6, 66.8
     - 79.1, 78.5
     - 67.2, 66.4
   * - Preamp loop margin, worst case (deg)
     - 180
     - 180
     - not read
     - 180
     - 180
   * - Settling after enable (µs)
     - 1.41
     - 0.95
     - 1.33
     - 1.00
     - 1.29
   * - Quiescent current, high and low range (mA)
     - 43.0, 30.5
     - 44.6, 31.9
     - 42.2, 30.1
     - 46.2, 33.3
     - 42.2, 29.9
   * - Stack current at a 0.3 V drain and a 1.1 V gate, cascode gate at 1.3 V (mA)
     - 218.9
     - 292.2
     - 263.5
     - 292.2
     - 218.9

The gain spans 14.19 to 18.05 dB over the corners and the crossings, a
spread of 3.86 dB, and the input match is −17.5 dB or better in both
ranges. Every row that these testbenches print holds at the crossings,
with two exceptions. The low range's quiescent current at ``fast_wcs`` is
33.3 mA, against the 32 mA that the specification holds at typical only.
At ``slow_bcs`` the preamp's common-mode loop gain with a floating source
rises through 0 dB at 6.3 GHz with −129° of phase and stays above it, at
most +0.23 dB, to the end of the 20 GHz sweep, so the testbench finds no
crossing to read a margin at and fails. Its other three loops read 180°
there. A transient at that crossing, with a floating source and a
common-mode current kick into both gates, decays (0.33 mV peak to peak 2 to
3 ns after the kick, 0.07 mV at 5 to 6 ns), with no line above 1 GHz
standing out in its spectrum. The case stands on the pending list.

Mismatch run
------------

The second harmonic comes from the imbalance of each push-pull pair. The
``hd2`` testbench runs the mismatch bench on the extracted core at 20 fixed
seeds per corner. For each seed it reads every device's transconductance and
drain capacitance at 2.45 GHz and its current at a 0.3 V drain, and, on a
second core whose gates are driven through the gate network, the amplitude
that each gate receives. The model adds each pair's gate-drive imbalance to
its devices' current imbalance and turns the worst pair's current and
capacitance imbalance into the second harmonic at high-range compression,
untrimmed. The second core's own mismatch counts in its gate amplitudes, so
the figure errs high.
The ``hd2`` row gives the worst seed at each corner. The output network's
rejection at the second harmonic is not counted, so the figure errs high.
Without mismatch the pairs cancel their second harmonic much further (last
table of the results).

The drawn core
--------------

.. figure:: core_layout.png
   :alt: Layout of the drawn core

   The drawn core, with the sector of one pair placed four times in steps of
   90 degrees.

The core (pairs with their neutralisation capacitors, cross-connected drain
capacitors, range switches and drain trims) is drawn by one Magic script,
``layout/core.tcl``, from the sizes in the leaf netlists. It measures
1317.8 × 1317.8 µm (1.74 mm²), is clean in the kit's DRC deck and matches its
schematic in LVS (143 devices as Netgen counts them, 39 ports). The driver
is simulated from Magic's extraction, each device with its extracted
geometry and the post-layout model setting (``pre_layout=0``), with equal
parallel fingers grouped into one kit instance with m (12,836 devices into
184 instances) and every extracted capacitance kept. The core's own configuration holds the lowest
drain current of the eight drains at the knee (``core_knee_current``) on the
extracted core.

The area is that of the core alone. Every coil (gate network, the preamp's
load and gate coils, primaries and secondary, cascode-node coils, source
ring) is a lumped model with Q = 10 at 2.4 GHz outside the drawn core, and the preamp, bias, op-amp,
switch drivers and decoupling are not drawn. The control decode is placed and
routed by the OpenROAD flow on its own, outside the core's area, and the
flow's LVS is not run.

Integration
-----------

Each corner of the source ring carries the dc and second-harmonic current of
two devices, so the ground connection of the corners must be short. The
design assumes 0.3 nH per corner strap. The range step at ``slow_cold``
depends on this inductance (Design notes, "Slow and cold: the fourth attempt
at the range step and PAE").

The input devices of the preamp see the gate bias plus the input swing, so
you must keep the available input power at or below +10 dBm. The
stepped-power testbench stops there and still reaches well past the 1 dB
point in both ranges (``overdrive_high``, ``overdrive_low``).

The figures assume the bench's 1 nH, 0.1 Ω bond wires on ``vdd`` and
``vss``. If your supply path has more inductance, check the supply ripple and
the range step again with your own path in the testbenches.

Known limits
------------

These rows and parts are not met or not finished in the run of the results
tables, and stand on the project's pending list, except the last two items.

* ``lv_stress`` at ``tt`` and ``fast_hot``. On the top input steps, near
  +10 dBm available, the common-source devices' gate-drain voltage exceeds
  the kit's 1.6 V, because the gate swings below ``vss`` while the cascode
  node rises with its cascode off. The neutralisation cancels 60% of the
  drawn drain-to-node coupling. The thin-oxide devices exceed 1.6 V at
  ``tt`` and ``fast_hot`` near the largest input, in the low range too:
  1.99 V at ``tt`` and 2.31 V at ``fast_hot`` on pairs 1 and 3 in the low
  range, and 1.65 and 1.85 V on pairs 2 and 4 in the high range, read
  from the same run's stepped-power waveforms (1.47 V at ``slow_cold``).
* The cascode rail's leaves are simulated from their schematics and are not
  drawn.
* At slow devices with best-case passives, 1.08 V and −20 °C, the preamp's
  common-mode loop margin with a floating source cannot be read within
  20 GHz (see Crossings of the corners).
* ``pae_typical`` and ``oip3``, stretch rows, which gate nothing.
* The model is held to the transistors at ``tt`` only (``model_agreement``);
  away from ``tt`` its compression point lay 0.55 dB high at ``slow_cold``
  and 0.26 dB low at ``fast_hot`` in this run (see Model).
* The preamp compresses by 0.59 dB at the high range's 1 dB point at
  ``slow_cold`` (``pstep``), over the design's 0.5 dB aim (0.45 dB at
  ``tt``, 0.29 dB at ``fast_hot``).

The coils are lumped models, not drawn inductors, so their layout and its
coupling to the core are not covered by any figure here.

Running the sign-off
--------------------

On a fresh machine the first command builds the leaf netlists, makes the
Python environment, routes the control logic with the OpenROAD flow and runs
the tests. The second draws and extracts the core
and runs the whole sign-off of both configurations. The third draws the
plots and writes the results tables of this datasheet from that run.

.. code-block:: sh

    make test
    make signoff
    make datasheet

``.ci/run`` does the first two, installs the system packages it needs, runs
both configurations side by side and prints the pending list. The results are written to
``build/signoff/sisterpairdriver`` and ``build/signoff/core``. Only a last
line of ``SIGNOFF PASS`` means signed off, and ``SIGNOFF OPEN`` means that
every failing item is on the pending list. To run one testbench at one
corner while you work:

.. code-block:: sh

    signoff sim signoff/sisterpairdriver.toml ac --corner tt

The ac testbench also writes the small-signal gain and input return loss of
both ranges over the band to ``ac_band.txt`` in its run folder, which the
band plot reads. ``make stack`` runs the stack testbench of pair 1 at every
corner, whose figures feed sizing and the model.
