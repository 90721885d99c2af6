Design notes
============

Each entry is a failure met while designing the driver, with its cause and the
fix, in the order they were met. Figures are from the schematic at the tt
corner unless the entry says otherwise, and name the bench that made them.
The entries up to the crossings belong to the first cut, whose sign-off run was
made on commit 436d948 and read compression against the small-signal gain.
The entries after them belong to the second cut.

One cascode instance rolled off near 2 GHz
------------------------------------------

A single 8 mm ``sg13_hv_nmos`` instance (``w=8000u ng=800``) under the common-source
device passed only 15 mA of fundamental current at 2.45 GHz for a 0.6 V gate
swing, against 54 mA at 245 MHz. Driven alone at its source with the same
waveform, the device gave 24 mA at 2.45 GHz and 91 mA at 245 MHz, and even its dc
current fell from 65 mA to 34 mA. At idle its drain also showed 21 mS of loss at
2.45 GHz.

Cause: the kit's HV model card gives every instance a fixed gate resistance
(``rgo = 35``), which is not divided among the fingers. With the 10 pF or so of
gate capacitance of an 8 mm device that places a pole near 0.5 GHz, so the
cascode gate is no ac ground inside the model.

Fix: the cascode is built as 16 units of 500 um (``ng=50``, 10 um fingers), the
unit array that the layout draws anyway. Eight units in parallel already passed
83 mA at 2.45 GHz, and the 16-unit stack passes 49 mA for the 0.6 V swing. The
drain loss fell to 6 mS and the drain capacitance rose to 3.3 pF, since Cgd is
now seen as capacitance. The output network was retuned for those figures
(next entry). Dev runs, not kept as benches.

Output network retuned for the unit cascode
-------------------------------------------

The first network values (primary 4.7 nH, segment 0.72 nH) came from hand
equations with the single-instance drain (21 mS, 1.2 pF). With the unit cascode
the drain is 6 mS and 3.3 pF. An ac sweep of the real core with ideal currents
injected at the eight drains gave 27.9 + j0.0 ohm per drain and a network
efficiency of 0.54 for a 1.2 nH primary, 0.4 nH segments, 0.5 pF cross-connected
drain capacitors and 1.5 pF of load shunt, which the first cut used. The
second cut replaced this step-down with 1:1 sections (below).

Small-signal gain sits in the cascode node at 2 mA
--------------------------------------------------

At 2 mA per device the core gives only 16 mS of transconductance at 2.45 GHz
(stack bench), against 36 mS for the common-source device alone. The HV cascode
runs far into weak inversion at idle, and the cascode node divides the current.
The gain from the core gates to the output was -1.1 dB without the cascode-node
coil and +0.7 dB with a 3 nH coil across each pair. It rises to +3.4 dB at 3 mA per
device, with 2 dB less gain expansion. The cascode-node coil is 3 nH, and the
idle current was raised to 3.5 mA (next entry).

Quiescent budget set the preamp current
---------------------------------------

The front end was first sized for 20 mA, with the core at 2 mA per device.
The whole driver then gave 11.8 dB of gain at tt (func bench), under the
13 dB floor. Raising the core to 3 mA gave 14.6 dB but a low-range quiescent
current of 32.1 mA, over the 32 mA limit. The fix splits the budget
differently: the preamp mirror is 1/69 of its pair (8 mA a side, 16 mA in
all) and the replica is scaled so that each core device idles at 3.5 mA.
In the whole sign-off run named in the README that gives 14.7 to 15.5 dB at
tt, and 42.7 mA and 29.8 mA of quiescent current (ac and startup, schematic).

The low range loses gain and stays inductive
--------------------------------------------

In the low range the gain at 2.45 GHz is about 7 dB below the high range
(ac bench, ``gain_low_db``), where the plan expected much the same gain. An ac
sweep of the core with currents injected at the drains shows why. The
high-range drain load is 27.9 + j0 ohm, but the low-range load of pairs 1 and 3
is only about 18 + j19 ohm, not twice the high-range value. The shorted
sections add their leakage and switch reactance to the secondary loop, and the
cross-connected capacitors of the active pairs now face ac grounds. No choice
of primary, segment, drain or load-shunt capacitance raised the low-range load
above the high-range load. The range step still lands inside its window
(5.19 dB at tt, pstep in the sign-off run), because the low range is also less efficient.
The plan's remedy, a range-switched trim capacitor, was fitted in the
second cut together with 1:1 sections (below).

Gain expansion and preamp compression at the compression point
---------------------------------------------------------------

The class-AB core expands by 4.2 dB in the high range and 5.3 dB in the low
range before it compresses (pstep at tt, sign-off run), against an aim of
3 dB. The 1 dB point therefore sits deep in saturation, where the preamp has
compressed by 2.5 dB (high) and 4.6 dB (low) and the drains reach 0.23 V,
under the 0.3 V knee. Compression is shared between the drain swing and the gate drive,
where the specification wants drain swing alone. Both the expansion and the
preamp's current margin remain open design work; neither is a locked row.

Supply ripple at compression
----------------------------

The vdd-vss ripple in the read windows peaks at 81 mV in the high range and
150 mV in the low range (pstep at tt, sign-off run), far above the 10 mV aim.
The second cut added an undamped tap bank (below). The read itself holds: with every hold doubled
to 40 cycles (one pstep run at tt outside CI), op1db moved by +0.097 dB in the
high range and +0.05 dB in the low range, and PAE by +0.08 points.

Slow and cold: compression set by current, not by the knee
----------------------------------------------------------

With 0.6 mm common-source devices the first whole run gave 12.9 dBm of
high-range compression at slow_cold, a range step of 3.9 dB and 11.0% PAE
(pstep, schematic), against 14 dBm, 4.5 dB and 15%. The drains never fell
below 0.46 V there, so the stacks ran out of current before the drain swing
reached the 0.3 V knee. Driven at the gate to 1.05 V at 2.45 GHz, one stack
delivered 30 mA of fundamental current at slow_cold (dev run, ideal drain).
The low range, with twice the load per drain, still reached the knee, so the
step shrank. Three attempts were made, each recorded here.

1. Common-source devices from 0.6 to 0.9 mm. A single stack then gave 39 mA
   of fundamental at slow_cold. The gate coils went from 11 nH to 5 nH and the
   preamp load from 10 nH to 13 nH to keep the match, and the replica was
   rescaled to 1/30. Result at slow_cold (pstep): compression 14.01 dBm in the
   high range and 10.08 dBm in the low range, a step of 3.94 dB and 12.8% PAE.
   The drains still bottomed at 0.48 V. This was the first cut's design.
2. A higher drain load, to trade current for swing. An ac sweep of the core
   (primary, segment, drain and load-shunt capacitance) found 34 ohm per drain
   only at a network efficiency of 0.46, against 0.53 at 28 ohm, so at a fixed
   current the output would rise by only 0.2 dB. Not pursued further.
3. More device. A 12 mm cascode (24 units) raised the stack's fundamental
   current at slow_cold from 39 to 46 mA, but its 4.9 pF, 8.9 mS drain let the
   network reach 28 ohm only at an efficiency of 0.42 (ac sweep), which cancels
   the gain. Common-source devices of 1.2 mm with the 8 mm cascode gave 14.58
   dBm and 10.59 dBm at slow_cold (pstep), a step of 4.0 dB and 13.6% PAE, and
   cost 0.7 dB of gain and 3 dB of input match at tt. Both ranges moved
   together, so the step did not open. Reverted to attempt 1.

The range step and PAE at slow_cold stay pending with these figures. The
cascode's gate sits at vdd, which leaves the sg13_hv device about 0.3 V of
overdrive at 1.08 V and -20 C. A remedy needs more cascode overdrive or a
larger share of the knee-limited swing in the high range, not more width.

Replica tracking
----------------

The replica carries 117 uA at tt and each core device idles at 3.31 mA, 5.3%
below the 30:1 size ratio (startup, schematic). The replica's drain sits 0.2 V
below vdd and the core's at vdd, and the core's cascode is split into 16
instances where the replica has one; which of the two dominates has not been
separated yet.

Crossings of the corners
------------------------

The short benches of each block (ac, startup, loop, stack) were run once,
outside CI, at four crossings that the specification's ranges allow: ss at
1.08 V and 85 C (slow_hot), ff at 1.08 V and 85 C (fast_hot_low), ss
transistors with bcs passives at 1.08 V and -20 C (slow_bcs) and ff
transistors with wcs passives at 1.32 V and 85 C (fast_wcs). The
configuration adds those corners to the locked ones for that run only.
Figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - gain, lowest and highest in band (dB)
     - 13.66, 15.04
     - 13.23, 13.72
     - 13.18, 13.66
     - 15.25, 16.52
   * - input return loss, high and low range (dB)
     - -10.57, -12.44
     - -15.69, -15.80
     - -23.66, -22.26
     - -12.54, -13.20
   * - bias loop phase margin, high and low range (deg)
     - 70.8, 70.3
     - 63.2, 62.7
     - 65.6, 65.0
     - 73.1, 72.7
   * - settling after enable (us)
     - 0.78
     - 0.63
     - 0.89
     - 0.53
   * - stack current at a 0.3 V drain, 1.1 V gate (mA)
     - 78.6
     - 122.8
     - 84.4
     - 168.1

Every row that these benches print holds at the crossings, but with thin
margins: the gain is 0.18 dB above its floor at slow_bcs and the high-range
match is 0.57 dB inside its limit at slow_hot. The stepped-power bench was
not run at the crossings.

The start-up bench itself failed at fast_wcs. Its settling time was the later
of the last crossings of the upper and the lower edge of the 2% band, and
there the supply current never overshoots, so the upper measure found
nothing and the run gave no figure. The bench now takes the last time the
distance from the final current crosses 2% of it, which gives the same
figure wherever both edges are crossed (0.688, 0.816 and 0.582 us at tt,
slow_cold and fast_hot, as before) and 0.53 us at fast_wcs.

Compression read against the small-signal gain
----------------------------------------------

The first cut's stepped-power measurement took the 1 dB point where the gain
fell 1 dB below its first, small-signal step. The class-AB core expands by 2 to
7 dB first, so that point lay 3 to 6 dB below the peak gain, near saturation,
where gate drive helped to set it. Read against the peak gain, the first
cut's own run gives 12.4 dBm of high-range compression at slow_cold instead of
14.0 dBm.

Fix: ``sisterpairdriver.pstep`` now reads the 1 dB point where the gain has
fallen 1 dB below its highest value in the sweep, in both ranges, and takes
PAE, drain efficiency, network efficiency, the lowest drain voltage, the drain
swing and the preamp's compression at that same point. It also prints how far
the steps reach past the point (``past_1db_*``), held to at least 2 dB by a row
of the project's own. Its tests add an expanding stage whose 1 dB point is
known in closed form (a cubic and quintic term, 5.6 dB of expansion), gains
whose peak comes before and after an early dip, and a sweep that never falls
1 dB below its peak, which fails with a message that says so.

While writing that test stage, an ngspice behavioural source gave no
fundamental from ``v(x)**3``. ngspice takes ``x**n`` of a negative ``x`` as
``|x|**n``, so the odd powers came out even. The test deck writes them as
products.

Preamp devices over the LV limit
--------------------------------

The first cut's preamp was an LV common-source pair on its coil load. Over the
stepped sweep its drains reached 2.18 V at fast_hot with the sources at vss,
over the 1.6 V that the kit's LV card gives as VDS_MAX.

Fix: an ``sg13_hv_nmos`` cascode over each device, gate at vdd, with the
feedback resistor returned from the cascode drain. Several failures were met
on the way:

* With 160 um of HV cascode the cascode node sat at 0.13 V at tt and the LV
  device left saturation. At slow_cold, 1.28 mm of HV over 144 um of LV still
  left it at 0.15 V, and the preamp gain fell by 4 dB. The pair is now 480 um
  of LV under 3.2 mm of HV (``w=20u ng=2 m=160``).
* With 80 HV units the high range compressed at 13.05 dBm at slow_cold,
  because the cascode node collapsed at the current peaks. 160 units hold it.
* The plain diode mirror then gave 4.2 to 5.8 mA instead of 8 mA per side,
  because the pair had lost the extra current of its old 1.15 V drain. The
  mirror now has its own HV cascode and the same finger width (7.9 to 8.7 mA
  over the corners).
* 320 um of LV reached 1.613 V of Vgs at fast_hot. 480 um needs less gate
  bias and stays under the limit.
* The wider pair has more transconductance than the match needs, so the
  feedback resistor fell from 224 to 115 ohm and the load coil from 13 to 4 nH.

The preamp still compresses by 1.3 dB (high range) and 1.5 dB (low range) at
slow_cold at the driver's 1 dB point, against an aim of 0.5 dB. At 1.08 V its
cascode node stands near 0.2 V, so the output tops out on headroom, not on
current. A run at 12 mA per side at fast_hot compressed more, not less, because
the driver's 1 dB point moved up with it.

Device voltages on the top input steps
--------------------------------------

``pstep`` now writes the terminal voltages of every core device, both
preamp devices with their cascodes and the range switches of pairs 1 and 2,
and prints the largest of each oxide over both sweeps. With steps up to
+12 dBm of available power, the preamp's input devices reached 1.73 V of Vgs
at slow_cold on the last step alone (1.50 V at +10 dBm). That is the gate
bias plus the input swing of any matched input at that level. The sweep now
stops at +10 dBm, which is the driver's rated maximum input, and still
reaches 6.6 dB or more past the 1 dB point at every corner (sign-off run
named in the README).

The primary short of the first cut, one 2 mm HV switch, read 3.02 V across
itself at fast_hot. It is now two 2 mm switches in series with a biased
midpoint, written as 50 um units with m so that the model's gate resistance
does not cost network efficiency (one unit per switch cost 0.06 of it).

Preamp stability
----------------

A first stability figure injected current at the preamp outputs and turned
the sharpest resonance of the node impedance into an equivalent phase margin.
It read 18 degrees in differential mode, but the resonance was the tuned load
itself: with the preamp nearly off the same node read a Q of 5.3 to 5.8
against 2.3 to 3.2 with it on, so the feedback damps the tank. That method
cannot tell a designed tank from a weak loop.

Fix: the ``prestab`` command bench inserts a Tian probe (a series voltage
source and a shunt current source) at the output end of each feedback
resistor, in a copy of the preamp cell taken from the netlist that signoff
supplies, and reads the loop gain in differential and common mode, both
ranges, with the source's centre grounded (2 x 50 ohm) and floating (100 ohm
across). In differential mode the loop gain never reaches 0 dB (peak -3.3 dB
at tt). In common mode with a floating source it crosses near 1.8 GHz with 52
to 66 degrees of margin. The method was checked on a one-pole loop with a
known gain.

Output network with 1:1 sections
--------------------------------

The specification asks for 1:1 sections. With equal primary and segment at
k = 0.6 the section sets how much drain capacitance it can tune, and so the
cascode width.

* 16 mm of HV brought 7.5 pF per drain, which needed 0.95 nH sections and
  about 20 ohm per drain. The extra current made slow_cold worse (range step
  2.54 dB, pstep).
* 10 mm at 1.5 nH gave about 29 ohm and no better step (3.35 dB).
* 12 mm (240 units of 50 um) at 1.3 nH gives 26 ohm per drain at a network
  efficiency of 0.56 in the high range and 0.39 to 0.40 in the low range,
  with 0.15 pF cross-connected capacitors and a 0.1 pF load shunt (ac sweep
  with currents injected at the drains, now part of the ac bench).

With 1:1 sections the low range's drain load is already nearly real (-0.2 to
-8.5 degrees), so the range-switched trim (0.15 pF per side, closed in the low
range on every pair) only restores the cross-connected capacitance that the
low range loses. The low range's gain is now 2.4 to 3.0 dB below the high
range, where the first cut lost 7 dB.

An ``alter`` of a source to ``dc={vdd}`` inside a control block failed without
a message in one of these sweeps, which left pair 2 on and its short open and
gave a low-range network efficiency of 0.16. The sweeps now drive the control
lines from sources that follow the supply.

Slow and cold: the fourth attempt at the range step and PAE
-----------------------------------------------------------

The plan's rule is a high-range drain swing at its 1 dB point of at least 0.9
of the low range's at every corner. Each run below is pstep at slow_cold on the
schematic, read against the peak gain.

.. list-table::
   :header-rows: 1

   * - Design
     - Range step (dB)
     - PAE (%)
     - Swing ratio
   * - 16 mm HV, 0.95 nH sections, first-cut preamp
     - 2.54
     - 17.7
     - 0.64
   * - 12 mm HV, 1.3 nH, first-cut preamp
     - 3.44
     - 19.7
     - 0.72
   * - 10 mm HV, 1.5 nH, first-cut preamp
     - 3.35
     - 20.1
     - 0.72
   * - 12 mm HV over 1.8 mm CS, first-cut preamp
     - 4.32
     - 21.4
     - 0.80
   * - 12 mm HV over 1.8 mm CS, cascoded preamp (this design)
     - 3.29
     - 16.6
     - 0.69

PAE at slow_cold is now met. The range step is not. With the design as it
stands the high range's drains bottom at 0.43 V at its 1 dB point and the low
range's at 0.20 V, while at tt and fast_hot the ratio is 0.96 and 1.05.

The new cause is the source ring. Adjacent devices meet at each corner in
antiphase, so their fundamentals cancel there, but their second harmonics and
dc currents add. Each 0.3 nH corner strap to vss then lets the corner swing by
0.10 to 0.14 V at the second harmonic, which cuts the peak gate-source voltage,
and the high range's large-signal gain falls before its drains reach the knee.
A diagnostic run with the straps at 0.01 nH (first-cut preamp) gave a step of
5.03 dB, 26.6% PAE and a ratio of 0.87. The cascoded preamp, already 1.3 dB
compressed at that point, costs the rest.

The range step at slow_cold therefore stays pending with 3.29 dB. The next
remedies are a low-inductance second-harmonic return at each corner, drawn
with the core and the ground connection, and the plan's fallback of a
cascode gate above vdd, which waits until the whole specification is built.

Second harmonic from pair mismatch
----------------------------------

The ``hd2`` command runs the mismatch bench on the core alone for each seed:
every device idles at 3.3 mA (mean of the eight), then an ac run at 2.45 GHz
reads each device's transconductance with the a and b gates in antiphase, a
second ac run reads each drain's capacitance with every drain driven in phase
(so the cross-connected capacitors carry nothing), and a dc run reads each
device's current at a 1.1 V gate and a 0.3 V drain. The model turns the worst
pair's imbalance into the second harmonic with the class-B current of
Aoki et al., "Fully Integrated CMOS Power Amplifier Design Using the
Distributed Active-Transformer Architecture", Section IV-B: each side's even
current 2·I_D/(3π) flows into its own drain capacitance, so the pair's
differential second harmonic over its fundamental is
(current imbalance − capacitance imbalance)/(3π·ω·C_d·R_l). The output
network's rejection at the second harmonic is not counted, so the figure
errs high. The first runs found current imbalances of up to 11%, because
the cascode's mismatch in weak inversion divides the idle current. In the
sign-off run named in the README the worst of 20 seeds is -45.5, -46.9 and
-44.7 dBc at tt, slow_cold and fast_hot (model, from the schematic core's
imbalance).

The bench's first version swept the gate from 0.3 V, but at fast_hot the 1.8 mm
devices idle at 0.29 V, so its measure failed at every seed there. It now
sweeps from 0.1 V.

Supply ripple with the tap bank
-------------------------------

Four 75 pF MIM units now sit undamped across the supply beside the damped
bank. The supply impedance behind 1 nH, 0.1 ohm bond wires peaks at 5.1 ohm
near 155 MHz, still damped, and is 0.11 ohm at 4.9 GHz (ac run of the decap
with its bond wires). The vdd-vss ripple at the 1 dB point fell from 51 to
137 mV in the first cut to 2.2 to 15 mV in the high range.

Crossings of the corners, second cut
------------------------------------

The short benches (ac, loop, startup, stack, prestab) were run once more,
outside CI, at the same four crossings as the first cut, on the second cut's
schematic. Every row that these benches print holds there.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - gain, lowest and highest in band (dB)
     - 14.81, 15.20
     - 13.98, 14.22
     - 13.90, 14.18
     - 16.37, 16.57
   * - input return loss, high and low range (dB)
     - -11.83, -13.98
     - -17.29, -17.14
     - -16.71, -14.54
     - -14.14, -15.54
   * - low-range gain at 2.45 GHz (dB)
     - 12.04
     - 11.17
     - 11.41
     - 13.38
   * - bias loop phase margin, high and low range (deg)
     - 72.6, 71.9
     - 63.8, 63.1
     - 64.9, 64.2
     - 75.5, 74.8
   * - preamp loop margin, worst case (deg)
     - 53.0
     - 53.4
     - 61.8
     - 49.2
   * - settling after enable (us)
     - 0.75
     - 0.62
     - 0.88
     - 0.52
   * - quiescent current, high and low range (mA)
     - 42.1, 29.6
     - 43.2, 30.4
     - 41.7, 29.6
     - 44.5, 31.7
   * - stack current at a 0.3 V drain, 1.1 V gate (mA)
     - 131.4
     - 209.4
     - 141.5
     - 298.2

The thinnest margins are the high-range match at slow_hot (1.8 dB inside
its limit) and the low-range quiescent current at fast_wcs (0.3 mA under
32 mA, a limit held at typical only). The stepped-power bench was not run at
the crossings.

The drawn core
--------------

One Magic script (``layout/core.tcl``) draws the core from the sizes in the
leaf netlists, so a resize needs no edit of the script. The sector of one
pair, with its range switch outside and its cascode-gate driver inside, is
drawn once and placed four times in steps of 90 degrees, so every pair sees
the same wiring. The core is 1287.8 by 1287.8 um (1.66 mm2). It is clean in
the kit's DRC deck and matches its schematic in LVS (80 devices, 38 ports).
Magic's own extraction writes 12,824 devices (one per gate finger), and
``layout/extract`` merges them back into the schematic's 80 instances with
their units and m, keeping every extracted capacitance.

Tool traps met while drawing:

* Magic's ``load`` read an old .mag from disk on a rerun, so new geometry
  was painted over stale geometry. The script deletes the old views first.
* The kit's MOS generator with gate vias breaks M2.b; the script draws its
  own gate straps (``viagate 0``).
* The rsil generator breaks EXTB.c with a guard ring and M2.d with its own
  vias; the script draws its own pads.
* MIM.g allows at most 5625 um2 in one MIM, so each 110 um capacitor of the
  range switch is drawn as four 55 um units in parallel.
* A vdd riser on Metal5 overlapped a gate capacitor's bottom plate and
  shorted vdd to vss through the substrate net.

The core's own configuration holds one row on the extracted core, the lowest
drain current of the eight drains at a 0.3 V drain and a 1.1 V gate: 141.5,
246.7 and 298.2 mA at slow_cold, tt and fast_hot (extracted), against
141.5, 247 and 298 mA for one stack of the schematic (stack bench). The
planted layout fault, the cascode-node join stopped 2 um short, is caught by
LVS.

The drawn core in the driver
----------------------------

The models configuration now simulates the merged extraction of the drawn
core in place of the pair and switch schematics, and the passives around it
are retuned to it. Every driver figure in the README is from that netlist.

Most of the drain-to-cascode-node coupling belongs to the kit device itself,
whose source and drain strips interleave along every finger. One 50 um unit
of five fingers extracted 10.4 fF from drain to source with the first straps,
metal3 plates over each half of the fingers, and 8.5 fF with metal3 bars over
the strips' far ends only (Magic, the unit cell alone). Over the 240 units and
their buses that is 3.0 pF per drain with plates and 2.5 pF with bars, and
the bars are kept.

The first retune on the extracted core swept the cascode-node coils from 0.7
to 1.0 nH with 0.9 nH sections and found no input match better than -9.1 dB.
A wider sweep found it with 0.85 nH cascode-node coils and a 3 nH preamp load.
The first tune, with 0.95 nH sections and 2.1 nH gate coils, held gain and
match at the three corners in a whole clean-clone CI run (commit 1fb2b9f),
but the high range's match was -9.74 dB at the crossing of slow devices,
1.08 V and 85 C. An ac sweep at the three corners and the four crossings together then
chose 0.9 nH sections and 2.05 nH gate coils, which hold gain and match with
at least 0.7 dB to spare at all seven: gain 13.88 to 17.25 dB, match -10.70 dB
or better, 29.5 to 30.8 ohm per drain and a network efficiency of 0.71 to
0.75 in the high range (ac dev runs on the extracted core). That crossing is
kept as a row of the project's own configuration (``s11_high_slow_hot``).

The drain trim was sized on the schematic at 0.15 pF per side. On the
extracted core it left the low range's drain load 19 to 29 degrees inductive
at the three corners (CI run on commit 7729b03). At 0.6 pF per side the load
is within 13 degrees of real at the three corners and the four crossings, the
low range's network efficiency falls from about 0.58 to 0.55, and the range
step at slow_cold rises from 3.71 to 4.36 dB (ac and pstep dev runs).

Neutralising capacitors from each gate to the antiphase cascode node (0.49 pF)
were tried first and gave -17.6 dB of match at tt. They also fed the cascode
node's class-AB waveform into the gates. At slow_cold the preamp was then
1.9 dB compressed at the driver's 1 dB point, op1db_high fell to 13.2 dBm and
PAE to 12.3% (pstep dev run, extracted), so they were dropped.

The stack bench now drives pair 1 of the core, with its range switch and
cross-connected capacitors, instead of a lone pair. Its figures at idle on the
extracted core are from ``make stack`` in the CI run on commit 1015af0, and
on the schematic core from the same bench with ``--schematic`` on the same
commit:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - slow_cold schematic
     - slow_cold extracted
     - fast_hot schematic
     - fast_hot extracted
   * - transconductance (mS)
     - 57.3
     - 48.0
     - 64.8
     - 54.1
     - 52.0
     - 43.6
   * - drain loss (mS)
     - 7.32
     - 0.42
     - 7.69
     - -0.03
     - 6.98
     - 1.00
   * - drain capacitance (pF)
     - 5.90
     - 8.40
     - 6.08
     - 8.63
     - 5.71
     - 8.16
   * - cascode-node capacitance (pF)
     - 7.87
     - 11.5
     - 8.33
     - 12.0
     - 7.44
     - 11.1
   * - drain current at 0.3 V, 1.1 V gate (mA)
     - 246.7
     - 246.7
     - 141.5
     - 141.5
     - 298.2
     - 298.2

On the schematic most of the drain loss is the range switch's. On the
extracted core the drain-to-node coupling sends part of the drain current
back through the cascode, and the net loss falls to 1 mS or less, slightly
negative at slow_cold, which the 30 ohm load swamps.

Cascode-node stress on the drawn core
-------------------------------------

On the extracted core the cascode node rises while its cascode is off,
because the drain pulls it up through the coupling above. At fast_hot on the
high range's top step the common-source gate falls to -0.75 V while its drain
stands at 1.30 V, 1.92 V across the gate and drain (2.10 V in the low range),
where the schematic reached 1.26 V (dev run before the trim was resized). The
gate-drain voltage passes 1.6 V about 2 dB above the high range's 1 dB point.
The lv_stress row is missed at tt and fast_hot and stays pending. Each attempt
below is pstep on the extracted core (dev runs). The three compensations
were tried on the 0.95 nH tune.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Largest LV voltage at fast_hot (V)
     - PAE at slow_cold (%)
   * - No compensation, 0.9 nH sections, 0.6 pF trim (this design)
     - 2.04
     - 16.6
   * - No compensation, 0.9 nH sections, 0.15 pF trim
     - 2.10
     - 16.9
   * - No compensation, 0.95 nH sections
     - 2.01
     - 15.04
   * - 0.49 pF from each gate to the antiphase cascode node
     - 2.08
     - 12.3
   * - 1.0 pF from each drain to the antiphase cascode node, 0.8 nH sections, 0.65 nH node coils
     - 1.81
     - 14.3
   * - 1.5 pF from each drain to the antiphase cascode node, 0.75 nH sections, 0.6 nH node coils
     - 1.62
     - 13.3

A drain-to-antiphase-node capacitor as large as the coupling cancels it in the
differential mode, but it also loads each drain, so the sections must shrink
and the pairs carry more current, and PAE at slow_cold, a row of the
specification, falls below 15%. With the full 2.5 pF the gain at tt is at best
14.4 dB. This round kept no compensation. The third revision neutralises
the coupling after all, for stability, and finds the drive that pays for it
("The driver only conditionally stable" and "Gate drive for the neutralised
core", below).

At slow_cold the range step on the extracted core is 4.36 dB (CI run on
commit 1015af0), against 3.29 dB on the schematic, still short of 4.5 dB for
the cause given in the fourth attempt.

Crossings on the drawn core
---------------------------

The short benches were run once more at the four crossings, outside CI, on
the extracted core as it stands (commit 1015af0, one ``signoff sim`` of ac,
loop, startup, stack and prestab). Every row that they print holds.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - gain, lowest and highest in band (dB)
     - 13.99, 15.21
     - 13.77, 14.42
     - 14.12, 15.02
     - 16.28, 16.97
   * - input return loss, high and low range (dB)
     - -10.80, -13.01
     - -16.06, -12.88
     - -13.47, -11.68
     - -12.79, -12.62
   * - low-range gain at 2.45 GHz (dB)
     - 11.27
     - 11.22
     - 12.47
     - 13.37
   * - drain-load angle of pair 1, high and low range (deg)
     - 5.0, -4.2
     - 12.3, 8.1
     - 10.1, 4.6
     - 12.2, 5.4
   * - bias loop phase margin, high and low range (deg)
     - 72.8, 72.1
     - 64.0, 63.3
     - 65.0, 64.3
     - 75.7, 75.0
   * - preamp loop margin, worst case (deg)
     - 50.9
     - 50.8
     - 58.3
     - 47.4
   * - settling after enable (us)
     - 0.76
     - 0.62
     - 0.88
     - 0.52
   * - quiescent current, high and low range (mA)
     - 42.1, 29.6
     - 43.2, 30.4
     - 41.7, 29.6
     - 44.5, 31.7
   * - stack current at a 0.3 V drain, 1.1 V gate (mA)
     - 131.4
     - 209.4
     - 141.5
     - 298.2

The thinnest margin is the high range's match at slow_hot (0.8 dB), which is
a row of its own. The stepped-power bench was not run at the crossings.

Operating point with the routed control logic
---------------------------------------------

When the routed netlist of the control logic replaced the transistor-level
decode, ngspice's operating point became hard to find: the logic was chains
of standard-cell buffers up to buf_16 (the flow's answer to the 7.2 to 8.8 pF
on_b loads), and from an all-zero start every stage sits at its switching
point. Newton failed, then gmin stepping, and source stepping found the
point. The clean-clone CI run on b3fe931 failed on it, because the project's
command benches count ngspice's 'failed' lines as errors: prestab at tt and
the model bench at fast_hot. The logic alone (its cells on a 1.2 V supply)
needed gmin stepping as well, and 1000 Newton iterations (itl1) did not help.

First fix, withdrawn: the benches that hold the whole driver set
``gminsteps=0``, so that ngspice goes from Newton straight to source
stepping. prestab at tt then read a worst loop margin of 51.484 degrees
against 51.4831 degrees without it. But in the clean-clone CI run on
f4d4404, source stepping failed at slow_cold in the ac, pstep, func, prestab
and model benches ('source stepping failed', then 'Transient op failed', trouble
at the supply's bond-wire node), so their slow_cold rows had no value.

Fix: the switch drivers ("Range-switch lines beyond the standard cells",
below) took the heavy loads off the logic,
and its netlist became buf_1 to buf_8 and a few gates (24 cells in place of
32). With ngspice's default order (Newton, gmin stepping, source stepping)
and that netlist, the operating points of the ac deck (both ranges), the
model's whole-driver deck and prestab (every analysis) converge by gmin
stepping at tt, slow_cold and fast_hot, read from the logs of decks taken
from that CI run with the option removed and run by hand. prestab's worst
margin there: 51.53 degrees (tt), 55.40 (slow_cold), 49.58 (fast_hot). The
option is gone, and a 'failed' line still stops a bench.

Second harmonic: the gate network's share
-----------------------------------------

The model's second harmonic took each pair's imbalance from the core alone,
with ideal antiphase sources on the gates, so no slip in the gate network
could reach it. Wiring the coupling capacitor of side b of pair 3 to gate 3a,
a one-line slip, leaves gate 3a with both preamp phases, which nearly cancel,
and gate 3b with drive only through its coil from the next junction.

Fix: the mismatch bench holds a second core whose gates are driven through
the gate network from antiphase sources at the preamp's outputs, and reads
each side's gate amplitude (magnitude only; a phase error between the sides
is not counted). The current imbalance of a pair is the gate imbalance plus
the devices' own, to first order. The second core's own mismatch moves its
gate amplitudes by 0.4 to 0.6 % (sigma), which this adds on top of the first
core's, so the figure errs high. At tt (``signoff sim`` hd2, extracted core,
20 seeds) the worst sample reads -47.77 dBc, against -48.19 dBc before.
With the slip, the same run reads -26.5 to -25.3 dBc: gate imbalance of
pair 3 -171 to -175 %. In the deck of sample 1 at tt, run by hand, a
coupling capacitor of a hundredth of its area moved the gate imbalance by only
29 %, and a gate coil of a thousandth of its inductance by 37 %: the shared junctions pass drive from
the neighbouring gate, so the network tolerates most one-sided slips.

Range-switch lines beyond the standard cells
--------------------------------------------

The first routed control logic drove the range switches' on_b lines straight
from kit cells. Each line carries 7.2 pF of range-switch gate (8.8 pF on
on2_b, which also holds the other pairs' trims), more than any kit cell is
rated for (4.8 pF), and the flow met them with buf_16 and buf_8 chains whose
routed slews were 5.9 to 7.2 ns against 2.5 ns: 8 violations (4 maximum slew,
4 maximum capacitance) at the flow's own check.

Fix: a switch_driver of two inverters (2.5/5 um, then 20/40 um, the size of
the switch's own cascode-gate inverter) on each on_b line, outside the drawn
core beside the logic. In a tt run on 8.8 pF its output rises in 1.5 ns and
falls in 1.1 ns (10 to 90 %), and its input draws 15 fF, which is now the
flow's load on the on_b pins. The flow (``make flow``) then reports 0
violations, setup slack 13.9 ns and hold slack 1.15 ns, with 24 cells in
place of 32. ``signoff sim`` at tt on the extracted core: function 16.30 dB,
quiescent current 43.1 and 30.4 mA, start-up 0.68 us.

The model's bias under drive
----------------------------

The first model read each device's gate-source bias as the gate over ground
and held it there under drive. Its small-signal gain fell short of the
transistors' and its compression came early, because the transconductance
at 3.3 mA is steep in the bias: the source corners sit about 7 mV over
ground at idle, carrying two devices' current through the ring and the
ground pin, and the current that the drive rectifies raises them further.

Fix: the model's whole-driver block run reads the gate, source corner,
drain, rail and ground voltages and the supply and core currents at idle,
and turns them into the resistances of the dc path (``BiasPath``): ground
pin, ring, supply pin and drain feed. Under drive the gate stays where the
slow bias loop held it, and each device's bias and drain voltage follow its
own dc current, found by iteration. The current table comes from the stack
run (drain 0 to 2.8 V, gate -1.8 to 2.2 V). Two differences remain. The
quasi-static table gives more expansion ahead of compression than the
transistors show (5.4 against 3.3 dB at tt in the high range), and the
model's compression lies about 1 dB above the transistors' (19.86 against
18.89 dBm, ``signoff sim`` model and pstep at tt on the extracted core
before the switch drivers). The agree bench holds the difference with its
own nine-step transient: 0.96 dB at tt, inside the 1 dB limit with little
margin.

Neutralisation capacitors in the drawn core
-------------------------------------------

Each pair carries a cap_cmim from each drain to the antiphase cascode node
(C5 from da to xb and C6 from db to xa in ``xschem/pp_pair.sch``, top plate on
the drain, 31.6 um square, 1.50 pF at typical). The core script takes their
size from the netlist, so a resize needs only the schematic and
``make netlists layout layout-extracted``. A capacitor over 5625 um2 (MIM.g)
is drawn as equal squares in parallel.

Each capacitor lies on the inner edge of a cascode-node bus with its Metal5
bottom plate merged into the bus, and the two are mirror images about the
pair's centre line. Each drain rises on TopMetal2 in the centre gap and runs
on a TopMetal1 band into the other half's top plate. On the centre line da
crosses in the band's upper half and db in its lower half, with the same
shapes turned half a turn, so both wires are alike on every layer. The script
draws the wiring that the schematic gives: a capacitor wired to its own side's
node in the schematic is drawn without the crossover, LVS then matches, and
only the simulation can find the slip (the stability row's planted fault).

The core keeps its outline (1287.8 by 1287.8 um), is clean in DRC and matches
in LVS with 88 devices. Magic writes 12,832 devices and ``layout/extract``
merges them into the 88 instances. In the merged netlist the drain-to-own-node
coupling is still 2516 fF (da to xa) and 2505 fF (db to xb). The new wiring
adds 4.15 fF from each drain to the antiphase node, 4.3 fF between the drains,
18 fF from each drain and 9.5 fF from each node to ground. Drawn at 0.5 and
2.5 pF in scratch copies, the core kept its outline and passed DRC and LVS.
The core's MIM area is about 156,800 um2 against the kit's recommended
174,800 um2 per chip (MIM.gR), which the DRC deck applies to the core, so a
capacitor over about 4.9 pF would break it.

The driver only conditionally stable
------------------------------------

The preamp's feedback loop was shown stable, but the whole driver as a
two-port was not. The mu bench (``benches/mu.sp``) drives the input and then
the output, each with the other port terminated in 100 ohm differential,
builds the differential S-parameters from 0.1 to 20 GHz and prints the
smallest Edwards-Sinsky factors mu and mu' of each range with their
frequencies. On the landed extracted core it read mu 0.667 (tt), 0.651
(slow_cold) and 0.677 (fast_hot) in the high range near 2.40 to 2.46 GHz,
with S22 up to +1.08 dB, and 1.01 in the low range (``signoff sim`` mu, the
same figures as the design review's own two-port runs).

Cause: the drawn 2.5 pF from each drain to its own cascode node feeds the
resonant node, and the node regenerates through the cascode. The review's runs
traced it there and showed that neutralisation keeps the node's resonance.

Fix: the drain-to-antiphase-node capacitors above, with the node coils and
sections retuned. A dev sweep with ideal capacitors outside the core and the
sections left at 0.9 nH shows where mu crosses 1 (smallest mu of the high
range over the whole sweep, gain at 2.45 GHz, high and low range):

.. list-table::
   :header-rows: 1

   * - Per side, node coil
     - tt
     - slow_cold
     - fast_hot
   * - 0.75 pF, 0.5 nH
     - 0.881, 16.1 / 9.9 dB
     - 0.919, 17.7 / 11.1 dB
     - 0.848, 14.2 / 8.5 dB
   * - 0.75 pF, 0.6 nH
     - 0.994, 16.3 / 10.7 dB
     - 0.986, 16.7 / 11.2 dB
     - 0.986, 15.6 / 10.0 dB
   * - 1.0 pF, 0.5 nH
     - 1.011, 15.8 / 9.3 dB
     - 1.010, 16.9 / 10.2 dB
     - 1.013, 14.4 / 8.3 dB
   * - 1.5 pF, 0.5 nH
     - 1.011, 14.2 / 7.5 dB
     - 1.010, 14.8 / 8.2 dB
     - 1.013, 13.4 / 6.8 dB

From 1.0 pF up the smallest mu lies at 20 GHz, where the output network alone
sets it (about 1/|S22|), and mu stays above 1.11 from 1 to 6 GHz. The
neutralisation therefore needs about 0.8 pF, and 1.5 pF keeps nearly twice
that. The larger value was chosen for the cascode node's stress: in
stepped-power dev runs at fast_hot with 0.5 nH node coils and 0.9 nH sections,
the largest LV voltage was 2.24 V with 1.0 pF and 1.94 V with 1.25 pF, and at
slow_cold 1.0 pF gave 13.1 dBm and 10.4% PAE with the preamp 3.1 dB
compressed, a drive shortfall that a smaller capacitor does not cure.

Gate drive for the neutralised core
-----------------------------------

With 1.5 pF of neutralisation per side (ideal capacitors above the core, a
trial until the drawn core carried them), 0.55 nH node coils and 0.75 nH
sections, the high range compressed at slow_cold at 14.11 dBm with 12.8% PAE,
and the preamp was 2.3 dB compressed at that point (pstep dev run, extracted
core). The node coils are the cost: they resonate a node that now holds the
neutralising capacitance as well, and at 0.55 nH their Q = 10 loss takes the
output network's efficiency from 0.73 to about 0.56.

The gate network was not the limit. Per side the preamp drives four 2.46 pF
gates, and an ac probe at tt puts 72% of its output power into the gate coils
and the rest into its own coil, so it works into about 60 ohm per side. A
lossless step-up by n divides the gates' 81 ohm by n squared at the preamp.
For a given preamp current the gate voltage therefore falls (3.7 dB less for a
3 dB step-up, with 0.55 pF coupling and 1.54 nH gate coils), and the best
network, a slight step-down, gives only 0.9 dB more than the present one. The
gate network is unchanged.

Nor was the preamp's current. At slow_cold its common-source drain idles at
0.2 V under the vdd-gated cascode and falls to 0.03 V on the current peaks, so
the gate swing saturated near 0.52 V whether the preamp ran 8 or 11 mA a side
(14.20 dBm and 12.8% with 11 mA). The cascode's overdrive on the peaks sets
that headroom. The preamp now has 320 cascode units over an 800 um pair with a
2 nH load, at the same 8 mA a side (the mirrors stay at 1/80). In dev runs
with the trial capacitors the saturated gate swing at slow_cold rose from
0.52 to 0.76 V in the high range (+3.3 dB) and from 0.50 to 0.76 V in the low
range (+3.6 dB), PAE at slow_cold from 12.8 to 15.6%, and the preamp's own
compression at the 1 dB point fell from 2.3 to 0.75 dB. The steps on the way:

.. list-table::
   :header-rows: 1

   * - Preamp (pstep dev run at slow_cold, trial capacitors)
     - op1db_high (dBm)
     - PAE (%)
     - Preamp compression (dB)
   * - 480 um pair, 160 cascode units, 3 nH load
     - 14.11
     - 12.76
     - 2.29
   * - the same at 11 mA a side
     - 14.20
     - 12.80
     - 2.53
   * - 720 um pair
     - 14.57
     - 13.60
     - 2.12
   * - 960 um pair
     - 14.78
     - 14.00
     - 2.07
   * - 720 um pair, 240 units, 2.5 nH load
     - 15.43
     - 15.02
     - 1.12
   * - 800 um pair, 320 units, 2 nH load (kept)
     - 15.81
     - 15.63
     - 0.75

Preamp common mode with the wider cascode
-----------------------------------------

The wider cascode lowered the preamp's common-mode loop margin with a floating
source to 40.8 degrees at fast_hot and 44.1 at slow_cold (prestab, row at
least 45), in the low range near 1.95 GHz, where the load resonates with the
gates in common mode.

A first fix, 10 ohm rsil between the load coil's centre tap and vdd, gave
93.8 degrees, but the pair's even-order current returns through that tap. On
the top steps its second-harmonic drop collapsed the input match, and at
fast_hot op1db_high fell to 15.5 dBm and PAE to 11.9% (pstep dev run). It was
taken out.

Fix: each gate junction is damped to vss through 20 ohm of rsil and 7 pF of
cap_cmim. The junctions are ac grounds for the differential drive, so the
snubbers carry only common-mode current. With them prestab reads 180 degrees
at tt (the loop gain stays under 0 dB), 121.7 at slow_cold and 103.8 at
fast_hot in the clean-clone CI run on commit dd1968f, the match and gain did
not move in an ac dev run with and without them, and the bias loop's margin
at fast_hot is 66.8 degrees (63.8 in the landed design).

Match at slow devices and 85 C
------------------------------

The high range's match at slow_cold's devices and passives at 85 C, a row of
the project's own, fell from -10.80 dB to -8.73 dB with the wider cascode's
drain capacitance (ac, extracted core). Attempts in ac dev runs with the trial
capacitors, each giving the match at that crossing, the match at fast_hot in
both ranges, and the gain at fast_hot:

.. list-table::
   :header-rows: 1

   * - Change
     - slow and hot, high / low (dB)
     - fast_hot, high / low (dB)
     - gain_min at fast_hot (dB)
   * - none (115 ohm feedback, 2 nH load, 2.05 nH gate coils)
     - -8.56 / -10.80
     - -11.75 / -11.30
     - 13.96
   * - feedback rsil 30 um
     - -9.28 / -11.69
     - -11.35 / -11.15
     - 13.58
   * - feedback 30 um, 1.9 nH load
     - -11.00 / -10.98
     - -10.29 / -10.19
     - 12.98
   * - feedback 31 um, 1.9 nH load
     - -10.54 / -10.80
     - -10.42 / -10.24
     - 13.17
   * - feedback 29 um, 2.0 nH gate coils
     - -11.11 / -11.27
     - -10.31 / -10.27
     - 12.93
   * - 640 um pair, feedback 27 um
     - -10.65 / -14.23
     - -11.88 / -12.31
     - 12.64

No setting holds the crossing's match, the match at fast_hot and the gain at
fast_hot together. Every change that mends the crossing takes the gain at
fast_hot, a row of the specification, to within 0.2 dB of 13 dB or under it.
The row stays pending with its figure.

The neutralised driver at the corners
-------------------------------------

The sections were retuned once more on the drawn capacitors, whose cap
corner moves them by 10%. At slow_cold with 0.75 nH sections the high range
compressed at 15.60 dBm with 14.93% PAE in a dev sign-off run (row at least
15), with the drain load 11 degrees capacitive in the high range and 23 in the
low range. pstep dev runs at slow_cold gave 15.26% with 0.735 nH sections,
15.45% with 0.72 nH and 15.19% with 0.75 nH sections and 0.6 nH node coils.
0.72 nH took the gain at fast_hot to 13.15 dB, so 0.735 nH was kept (ac dev
runs: gain 13.48 dB at fast_hot and 13.25 dB at the fast-and-hot crossing at
1.08 V).

In the clean-clone CI run on commit dd1968f, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - gain, lowest and highest in band (dB)
     - 15.00, 16.34
     - 16.21, 16.96
     - 13.48, 16.34
   * - input return loss, high and low range (dB)
     - -14.37, -12.89
     - -12.47, -16.63
     - -11.00, -10.91
   * - smallest mu, high and low range
     - 1.015, 1.015
     - 1.013, 1.014
     - 1.017, 1.017
   * - op1db, high and low range (dBm)
     - 19.71, 13.73
     - 15.71, 11.71
     - 20.63, 14.49
   * - range step (dB)
     - 5.98
     - 3.99
     - 6.14
   * - PAE at high-range compression (%)
     - 21.58
     - 15.25
     - 20.57
   * - preamp compression at the 1 dB point, high and low range (dB)
     - 0.46, 0.06
     - 0.49, 0.31
     - 2.18, 0.78
   * - largest LV voltage (V)
     - 1.50
     - 1.32
     - 2.01
   * - gain dip before the peak, high and low range (dB)
     - 0.44, 0.01
     - 0.44, 0.09
     - 0.37, 0.00
   * - quiescent current, high and low range (mA)
     - 43.2, 30.5
     - –
     - –

The gain dip before the peak is at most 0.44 dB in either range, inside
the 0.5 dB aim. The preamp's own compression at the high range's 1 dB point
is 0.46, 0.49 and 2.18 dB, over the 0.5 dB aim at fast_hot, where
the preamp runs out of current at its highest gate drive. The model holds
the transistors' compression at tt within 0.054 dB (``model_agreement``).
The range step at slow_cold (3.99 dB) and the stress at fast_hot
(2.01 V) stay pending.

Crossings on the neutralised core
---------------------------------

The short benches (ac, mu, loop, startup, stack and prestab) were run once
more at the four crossings, outside CI, on the design of the CI run above
(one ``signoff sim`` with the crossings added as corners for that run only).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - gain, lowest and highest in band (dB)
     - 14.58, 15.29
     - 13.25, 15.28
     - 14.61, 15.83
     - 15.54, 16.84
   * - input return loss, high and low range (dB)
     - -8.73, -10.66
     - -12.39, -12.46
     - -11.81, -11.75
     - -11.70, -11.86
   * - smallest mu, high and low range
     - 1.014, 1.014
     - 1.017, 1.017
     - 1.017, 1.017
     - 1.013, 1.014
   * - drain-load angle of pair 1, high and low range (deg)
     - -8.0, -17.3
     - 6.7, 2.9
     - 5.6, 1.4
     - -3.7, -13.2
   * - bias loop phase margin, high and low range (deg)
     - 76.0, 75.4
     - 66.7, 66.0
     - 67.5, 66.9
     - 78.9, 78.3
   * - preamp loop margin, worst case (deg)
     - 180
     - 180
     - 90.3
     - 180
   * - settling after enable (us)
     - 0.76
     - 0.69
     - 0.98
     - 0.60
   * - quiescent current, high and low range (mA)
     - 42.2, 29.7
     - 43.4, 30.6
     - 41.8, 29.6
     - 45.6, 32.8
   * - stack current at a 0.3 V drain, 1.1 V gate (mA)
     - 131.4
     - 209.4
     - 141.5
     - 298.2

The gain spans 13.25 to 16.96 dB over the corners and crossings, a spread
of 3.7 dB. The high range's match at slow_hot is its own row and pending.
The low range's quiescent current at fast_wcs is 32.8 mA, over the 32 mA that
the specification holds at typical only (31.7 mA before the wider preamp).
It is a listed miss of this crossing and no row. The stepped-power bench was
not run at the crossings.

The stress at fast_hot follows the neutralising capacitance. In pstep dev
runs at fast_hot with the wider preamp, ideal capacitors of 1.5 pF with
0.75 nH sections gave 1.81 V, and 2.0 pF with 0.7 nH sections gave 1.55 V,
which meets the row, but with 13.91 dB of small-signal gain at the first step,
against 14.89 dB for 1.5 pF in the same kind of run. In the CI run the drawn
design's first step at fast_hot reads 15.01 dB against an in-band lowest of
13.48 dB in the ac testbench, so 1 dB less would take that row under 13 dB. The drawn 1.5 pF reads 1.96 V with
0.75 nH sections and 2.01 V with 0.735 nH, because the capacitor's bcs
corner takes 10% off it at fast_hot. A larger capacitor would need its gain
found elsewhere first, and the row stays pending.

The cascode rail: pump, reference and load steps
------------------------------------------------

The plan's fallback for the range step at slow_cold is a regulated
cascode-gate rail, vcg, from a ring oscillator, a cross-coupled charge pump
on sg13_hv devices and a regulator whose reference is an HV replica's
gate-source voltage at the knee's current density plus an iref·R term, with
a clamp across the resistor string that depends on no resistor. The review's
diagnostic runs with an ideal 1.30 V rail are not repeated here.

Three failures were met in the rail's own bench (rail, schematic leaves with
stand-ins for the pairs' cascode-gate decouplers and the preamp's and
replica's cascodes):

* The first pump collapsed under the start-up load at slow_cold. Its
  precharge devices took their gates from the loaded flying nodes, which
  sagged with the load, so each precharge ended short of vdd and the pump's
  output fell with it. Fix: an unloaded bootstrap pair (two 4 µm HV devices
  with 2 pF capacitors) drives the precharge gates from vdd to twice vdd
  at any load, and the flying capacitors went from 8 to 11 pF.
* With a 24.5 kΩ reference string the rail sat under its 1.2 V floor at
  fast_hot, where the replica's gate-source voltage is lowest. Fix: 27.5 kΩ,
  and a 2/1 µm clamp device in place of 4/1 µm, so the clamp leaves the
  string alone at fast_hot and still holds it at slow devices and 85 °C.
* rail_ok rose before the reference had settled once. It is now held off
  until the reference is up (ref_ok from the regulator).

The rail bench then reads, on the schematic (signoff sim rail at each corner
with its 85 °C crossing, on the work tree of this entry):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_cold at 85 °C
   * - vcg, settled (V)
     - 1.317
     - 1.350
     - 1.245
     - 1.415
   * - rail_ok after en (µs)
     - 0.253
     - 0.463
     - 0.198
     - 0.494
   * - supply current with reference (mA)
     - 0.575
     - 0.467
     - 0.684
     - 0.403
   * - pump frequency (MHz)
     - 183
     - 166
     - 185
     - 125
   * - reservoir vpump, highest pump node (V)
     - 2.32, 2.36
     - 2.06, 2.13
     - 2.56, 2.59
     - 2.07, 2.12
   * - vcg's droop: two pairs at enable, range change, four pairs at enable (mV)
     - 136, 117, 227
     - 151, 111, 261
     - 137, 118, 228
     - 186, 136, 315
   * - vcg's peak during enable and during a supply ramp with en high (V)
     - 1.317, 1.317
     - 1.350, 1.350
     - 1.245, 1.245
     - 1.415, 1.415
   * - regulator phase margin, low and high range (deg)
     - 77.0, 79.7
     - 77.9, 80.6
     - 79.1, 81.3
     - 80.1, 82.3

rail_ok never falls back through its hysteresis at either load step. The
rail rises to its level with no overshoot, so its peaks equal its settled
level. vcg sits at 1.245 V at fast_hot rather than near the plan's 1.32 V,
because the replica's gate-source voltage is lowest there; the window's
floor of 1.2 V is the knee's need at slow_cold, where vcg is 1.35 V.
rail_ok at the slow-and-hot crossing (0.494 µs) is 6 ns inside its 0.5 µs
budget.

The figures above are from the 27.5 kΩ string. A later run at the crossing
of fast devices, 1.08 V and 85 °C found the driver's ac bench refusing to
start: with the reservoir held at 1.9·vdd (2.05 V) the driver's vcg was
1.196 V, under the 1.2 V window that every driver bench checks, while the
rail bench, with the pump running and stand-in loads, read 1.211 V. Fix:
the string's bottom segment went from 6 to 7 kΩ (28.5 kΩ in all), which
lifts vcg by about 10 mV where the clamp is idle (1.205 V in the driver's
ac bench, 1.220 V in the rail bench at that crossing). The higher reference
then delayed rail_ok at slow devices and 85 °C to 0.506 µs, over its 0.5 µs
budget, because the rail had further to climb to the set point. The top
segment went from 5 to 6 kΩ and the middle one from 16.5 to 15.5 kΩ, so
rail_ok sets 0.12 V under the reference instead of 0.1 V and clears at the
same level as before: 0.477 µs at slow devices and 85 °C and 0.457 µs at
slow_cold, with vcg at 1.425 and 1.363 V (signoff sim rail and ac with the
crossings added as corners, on the work tree of this entry). The corners'
figures of this design are in the README's table, from the clean-clone run.

Simulating the driver with the pump running
--------------------------------------------

An operating point cannot hold a running pump. The plan's way in was a
short pre-roll from initial conditions; ngspice's optran of the whole driver
with the pump running had not finished after more than 8 minutes of CPU for
a 1.5 µs pre-roll, and 100 ns of the whole driver with the pump took 66 s
(dev runs on the work tree). So:

* The transient benches (pstep, func, spur, agree) start from
  benches/rail_start.sp, an initial condition on the pump's reservoir only.
  The transient's operating point then holds the reservoir and solves the
  regulator, so vcg starts at the regulator's own output, and the pump takes
  over at t = 0. Each bench fails unless vcg at t = 0 is inside 1.2 to
  1.45 V.
* The small-signal benches (ac, mu, loop, prestab, model) hold the reservoir
  with a source at the same level (benches/rail_hold.sp). This stands in
  for the pump and is listed as pending.

The first hold source sat between the reservoir and the bench's ground.
The preamp's common-mode loop with a floating source then read a 3.5 to
5.0 dB peak near 1.18 GHz and 28.9 degrees of margin at tt (prestab), against
a -0.28 dB peak and no crossing on the design before the rail. Runs on the
flattened prestab deck of the work tree moved one thing each: holding vcg
itself from the chip's vss or vdd, moving the preamp's or the replica's
cascode back to vdd, a stronger range-switch pull-up, a damped decoupler,
5 or 20 ohm in the preamp's cascode gate, larger or stiffer junction
snubbers and 72 pF more supply decoupling each left the margin at 26 to 37
degrees; holding vcg from the bench's ground gave 66 degrees. The cause was
the bench: the reservoir's capacitors to the chip's vss, held from the
bench's ground, shunt the 1 nH ground bond wire and resonate with it.
Held from the chip's vss, the same deck reads a -0.28 dB peak and no
crossing, as before the rail. The startup and rail benches simulate the
rail's start from rest.

The driver's operating point failed at first once the pump had its
bootstrap pair: with the clock still, the pair's gates are reached only
through capacitors and off devices. The benches now add 1 pS from every
node to ground (rshunt), far under any leakage here.

The mu, loop and prestab decks lost their loop counters once the rail's
window check ran an operating point first: a vector made with let lives in
the plot that is current, and the first ac analysis made a new one. The
counters now live in the constant plot.

With the pump running, 7.5 µs of the whole driver in the startup bench ran
past its 20-minute limit at tt; 4.9 µs then ran past 40 minutes with eight
other runs on the machine, after 3.4 µs had taken 31 minutes (iq 43.89 and
31.20 mA, settling 0.999 µs, rail_ok 0.290 µs at tt). The pump's edges set
the time step. The bench now reads the high range at 2.2 µs and the low
range at 2.8 µs (the bias loop settles by about 1.4 µs at the slowest
corner), runs its no-reference case for 0.6 µs, runs at ngspice's default
relative tolerance of 0.1% (the other benches keep 0.01%), and has 40
minutes. Its settling time is read on supply current averaged over four
whole pump periods, so the pump's pulses do not hold the reading outside
its 2% band.

The range switch's pull-up, drawn
---------------------------------

Each range switch now pulls its pair's cascode gate up to vcg through an
sg13_hv_pmos behind a level shifter between vss and vcg; the core script
draws them in every switch with the same matching as the pull-downs. Two
failures on the way:

* The core's build passed with a half-drawn switch. Magic reports an error
  in its script and carries on, and exits 0, so make saw no failure and the
  DRC run read a layout with the level shifter missing. Fix: layout.mk fails
  when Magic's log holds an error from the script.
* DRC then found the pull-up's gate bars too close to its source and drain
  contacts (M1.b). The thick-oxide pmos draws its gate contacts 0.32 µm
  inside its own n-well, not on the thin device's line; the bars now sit
  0.06 µm higher, keeping 0.18 µm of metal1, and the p+ region keeps twice
  the thin device's well enclosure (NW.c1).

With the new devices the core is DRC-clean and LVS-matched and its planted
layout fault is caught (the core configuration's PASS in the clean-clone
run named in the README).

The range step on the rail: the fifth attempt
---------------------------------------------

This is the fifth attempt at the range step at slow_cold, and the first with
a new architecture: the HV cascodes' gates on the regulated rail instead of
vdd. Figures are pstep on the extracted core in the clean-clone run named in
the README, against the last run with the gates at vdd (commit dd1968f).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_cold, gates at vdd
   * - Range step (dB)
     - 6.00
     - 5.98
     - 5.83
     - 3.99
   * - High range's compression (dBm)
     - 19.72
     - 18.36
     - 20.71
     - 15.71
   * - PAE at high-range compression (%)
     - 20.3
     - 18.8
     - 21.5
     - 15.3
   * - Drain-swing ratio, high to low range
     - 0.95
     - 0.94
     - 0.94
     - 0.75
   * - Small-signal gain, high range (dB)
     - 15.71
     - 16.41
     - 14.82
     - –
   * - Gain expansion, high range (dB)
     - 2.68
     - 1.87
     - 3.64
     - 0.38
   * - Preamp compression at high-range compression (dB)
     - 1.23
     - 0.82
     - 1.43
     - 0.49

The row is met at every corner, with the step 5.8 to 6.0 dB. At slow_cold the
rail (1.36 V against 1.08 V of supply) lets the high range's drains reach
the knee, so its compression rises by 2.65 dB and PAE by 3.5 points. The
plan expected about 16 dBm and 15% there. PAE at tt fell from 21.6 to
20.3%. The rail's own 0.6 mA of supply current accounts for a small part of
that, and the rest was not traced.

The stack and model benches hold the cascode gate at 1.3 V at every corner,
the rail's level at tt to within 30 mV; they do not follow the rail's
corner levels of 1.25 to 1.36 V. With this sweep the model's compression at
tt lies 0.42 dB above the transistors' (model_agreement), inside the 0.5 dB
aimed at.

Preamp compression on the rail
------------------------------

The plan expected the preamp's compression at the driver's 1 dB point to
fall once its cascodes sit on vcg, with 0.5 dB as the aim at every corner.
The clean-clone run reads 1.23 dB (tt), 0.82 dB (slow_cold) and 1.43 dB
(fast_hot), against 0.46, 0.49 and 2.18 dB with the cascodes at vdd. The
aim is not met at any corner and no attempt at it is recorded. At slow_cold
the driver's compression point rose by 2.65 dB, so the preamp now delivers
more swing than before at that point. At tt and fast_hot the driver's
compression point hardly moved while the preamp's own compression grew. A
dev run of pstep at tt with the preamp's cascode gates moved back to vdd
and everything else on the rail read 1.25 dB, so the rail on the preamp's
own cascodes is not the cause. The cause was not found.

The pump's spur
---------------

The pump runs at 148 to 176 MHz in the driver (169 MHz at tt), so its
sidebands sit that far from the carrier. The spur bench drives the high
range at +2 dBm available, near its input 1 dB point at the three corners,
and reads the last 40 ns of a 55 ns run: at least five bins of 25 MHz at the
slowest pump, which is the shortest window that resolves the offset with a
Blackman-Harris window. The pump's current pulses reach the output through
the rig's shared 1 nH supply and ground bond wires. In the clean-clone run
the larger sideband is -73.1 dBc (tt), -67.7 dBc (slow_cold) and -76.4 dBc
(fast_hot), against the -60 dBc limit, with 18.6 to 19.9 dBm at the output.

vcg moves by 56 to 68 mV peak to peak in the same window. The rail bench,
without a carrier, reads under 1 µV of ripple at every corner, so the pump
alone does not move vcg by this much. The rest comes with the carrier,
through the drains' coupling to the cascode gates and the supply's ripple
on the bond wires. The bench does not separate them.

Crossings on the rail
---------------------

The short benches (ac, mu, loop, prestab, startup, rail and stack) were run
once at the four crossings on the design of the clean-clone run named in
the README (one ``signoff sim`` with the crossings added as corners for
that run only). The datasheet's crossing table holds the figures. Every
row that these benches print holds there except iq_low, which is 33.3 mA
at fast_wcs against the 32 mA held at tt only. The gain spans 13.34 to
17.10 dB over the corners and crossings, a spread of 3.76 dB, inside the
4 dB that the plan allows.

The same run also simulated each crossing at 85 °C, because one row of the
configuration asks for 85 °C. That put slow devices with best-case passives
at 1.08 V and 85 °C, a case that the four crossings do not cover. There the
high range's gain at 2.4 GHz is 12.70 dB, under 13 dB, and the spread over
all cases becomes 4.40 dB. The design before the rail read 12.65 dB in the
same case (ac on commit e666a7f), so the miss is older than the rail. It
is on the pending list and was not mended.

Run time with the pump running
------------------------------

The clean-clone CI run took 42 minutes against its 30-minute aim, with the
driver's configuration at 1851 s. pstep sets it: with the pump running its
two ranges take 19 to 20 minutes per corner, where they took 11 to 13
before the rail, and the rail and startup benches (6 to 9 and 12 to 16
minutes per corner) run beside it. A second clean-clone run, with less else
on the machine, took 31 minutes, with pstep at 15 to 16 minutes per corner.
No change was made to shorten it.

The core as Magic extracts it
-----------------------------

``layout/extract`` used to rewrite every extracted device as its schematic
instance (the common-source device as w=1800u ng=180, the cascode as
w=50u ng=5 m=240). That dropped two things that Magic writes. It dropped
``pre_layout=0``, so the kit's model added its own pre-layout estimate of
overlap and fringe on top of the extracted wiring, which already holds
them. It also lumped each device's fingers, and the model divides the outer
gate fringe by ng, so a lumped device carried the fringe of one finger.

The step now groups equal parallel fingers of each MOS device (same
terminals, w, l, ad, as, pd and ps) into one kit instance with m, each
keeping its extracted geometry and ``pre_layout=0``, and writes capacitors
and resistors as Magic draws them: 184 instances from 12,836 devices. An ac
run of the whole driver at tt on Magic's flat netlist (about 50 minutes,
most of it the operating point) and on the grouped one agreed within
0.0001 dB in gain and 0.00003 dB in S11.

On this view, with the design of commit d9d94c1, the high range's match
failed at every corner: -7.25 dB at tt, -7.59 dB at slow_cold, -7.21 dB at
fast_hot and -4.42 dB at slow_cold's devices and passives at 85 C (ac dev
runs). Its best point lay at 2.38 to 2.40 GHz and |S11| rose through the
band. The gain rose to 16.62 to 17.66 dB at tt. The mu bench, which now
adds a 10 MHz sweep from 1.5 to 4 GHz to its decade sweep, read mu 0.972 at
2.45 GHz at tt and 0.837 at 2.49 GHz at fast_hot, and pstep read 1.96 V on
the common-source devices at tt (lv_stress).

The input match on the extracted core
-------------------------------------

The feedback ran from the cascode drains, so the input conductance was
(1 + A)/RF, with A the preamp's tuned voltage gain. The input devices'
capacitance was cancelled only where the load tank is capacitive, above
its resonance, so the match held on the tank's upper skirt, about 150 MHz
wide. With a 1.8 nH load and an ideal 100 ohm feedback resistor the input's
real part ran from 33 to 75 ohm across the band at tt. rsil adds its own
spread: +3100 ppm/K and a 14% process corner put RF at 0.73 to 1.35 of its
typical value over the corners and crossings. With a temperature-free
115 ohm resistor in its place the worst match over nine corners and
crossings lay between -6.56 and -7.90 dB, against -4.42 to -12.07 dB with
rsil, so rsil's spread made most of the corner spread (ac dev runs).

Attempts, each in ac dev runs at the three corners and six crossings
(slow, wcs, 1.08 V, 85 C; slow, wcs, 1.32 V, -20 C; fast, bcs, 1.32 V,
-20 C; fast, bcs, 1.08 V, 85 C; typical at 1.08 V, 85 C and 1.32 V, -20 C):

.. list-table::
   :header-rows: 1

   * - Change
     - Worst match, both ranges (dB)
     - Gain over the band, lowest and highest (dB)
   * - none
     - -4.42
     - 14.72, 18.88
   * - 48 settings of load (1.6 to 1.9 nH), gate coils (1.85 to 2.15 nH) and feedback (26 to 32 um), best
     - -8.99
     - 12.11, 18.47
   * - two pattern searches over feedback, its capacitor, coupling and input capacitors, pair width and cascode units, best (also at slow devices, bcs, 1.08 V, 85 C)
     - -8.25
     - 13.41, 18.98
   * - 600 ohm across the load
     - -4.97
     - 13.77, 17.96
   * - a 5 nH coil from each gate to the bias node, feedback still from the cascode drains
     - -6.00
     - 13.86, 17.82

No setting held the match and the gain together. Coils of 3 to 6 nH at the
gates with loads of 1.8 to 2.4 nH gave -7.42 dB at best at tt, slow devices
at 85 C and fast devices at -20 C, worse than without them, because the feedback's phase already over-cancelled
the gate capacitance in the band.

Fix: the feedback resistor runs from each common-source drain instead. That
node follows the gate at -gm1/gm5 whatever the load, so the feedback
conductance is (1 + gm1/gm5)/RF, flat over the band and the same in both
ranges, and a 7 nH coil across the two gates resonates their capacitance.
The match is then set by the feedback alone: with 87 ohm of rsil it is
-17.4 dB or better in both ranges at the three corners and seven crossings.
The coil is a plain differential coil. With a centre tap on the bias node
the operating point of the low range failed to converge at slow_cold.

Without the feedback's loading the load tank's gain rose by about 2 dB and
its peak fell to 2.38 GHz (19.91 dB at slow devices, wcs, 1.32 V, -20 C). The
load is now 1.7 nH with 300 ohm of rsil across it. The resistor's
temperature coefficient raises the gain when hot and lowers it when cold,
against the devices' gm: the gain spans 14.19 to 18.38 dB over the ten
cases (ac dev runs), the lowest at slow devices with best-case passives at
1.08 V and 85 C, which read 12.70 dB on the earlier view.

The preamp's feedback loop is now local to each common-source device. In
common mode with a floating source its Tian loop gain rises towards 0 dB
at the top of the sweep, -0.05 to -0.08 dB at the three corners in the
clean-clone CI run on ad4af7a, with the phase near -165 degrees at 20 GHz.
A sweep to 100 GHz at tt crossed 0 dB only at 95 GHz. The row reads 180 degrees, but the margin there is thin,
and it lies where the devices have little gain.

With this preamp the operating point of the ac bench failed to converge at
some corners and after the range change (1 pS rshunt), and ngspice's
transient operating point then did not finish in 30 minutes. Nodesets on
the rail and the bias only moved the failure. With rshunt at 10 pS the
three decks that had failed converged, as did 90 perturbed decks at the
corners and crossings, and the figures moved by under 0.0001 dB.

lv_stress stays pending. In the clean-clone CI run on commit 839e76e the
common-source devices of pairs 1 and 3 reach 1.985 V at tt and 2.311 V at
fast_hot in the low range, and pairs 2 and 4 reach 1.65 and 1.85 V in the
high range (read from that run's stepped-power waveforms). Without its feedback's loading the preamp drives the gates
harder at +10 dBm available, which deepens the gate's trough. The row was
not mended.

The same run read the preamp's own compression at the high range's 1 dB
point as 0.45 dB (tt), 0.59 dB (slow_cold) and 0.29 dB (fast_hot), where
it had been 1.23, 0.82 and 1.43 dB with the feedback from the cascode
drains. The load no longer carries the feedback's loading, so its swing
for a given current is larger. The whole CI run took 38 minutes.

Crossings on the extracted core
-------------------------------

The short benches were run once at five crossings on the design of commit
839e76e (the datasheet's crossing table). The gain spans 14.19 to 18.05 dB
over the corners and crossings and the match is -17.5 dB or better. At
slow devices with best-case passives, 1.08 V and -20 C, prestab failed: the
preamp's common-mode loop gain with a floating source rises through 0 dB at
6.3 GHz with -129 degrees of phase and stays at up to +0.23 dB to the end
of the 20 GHz sweep, so no crossing is left to read a margin at. With
0.1 nH bond wires in place of 1 nH the same loop reads -5.7 dB, so it
closes through the common-mode current in the vss bond wire. A 20 ohm gate
stopper, a centre-tapped gate coil damped to vss through 20 ohm and 10 pF,
a common-mode RC of 1 or 2 pF and 20 to 60 ohm at the gates, 100 ohm of
feedback, 20 ohm in each cascode gate, 1 pF at each common-source drain and
a smaller or larger feedback capacitor left the peak between -0.01 and
+2.2 dB (prestab dev runs at that crossing). A transient there with a
floating source and a common-mode current kick into both gates decays
(0.33 mV peak to peak 2 to 3 ns after the kick, 0.07 mV at 5 to 6 ns). The
case is on the pending list and was not mended.
