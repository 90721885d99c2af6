Design notes
============

Each entry is a failure met while designing the driver, with its cause and the
fix. Figures are from the schematic at the tt corner unless the entry says
otherwise, and name the bench that made them.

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
drain capacitors and 1.5 pF of load shunt, which the driver now uses.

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
The plan's remedy, a range-switched trim capacitor on the active pairs, is
not fitted yet.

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
It has not been analysed yet. The read itself holds: with every hold doubled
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
   The drains still bottomed at 0.48 V. This is the design as it stands.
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
