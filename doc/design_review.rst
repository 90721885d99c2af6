Design review
=============

The plan was reviewed before any design work by reviewers who had no part
in it and who were given only the requirements and the plan. They worked
concrete cases through it by hand and reported the faults below, each with
its failing case. The plan was then fixed. The last column gives the result
of the covering run where one exists. Every figure in it is from the
schematic, from the whole sign-off run named in the README, except the
ac sweeps, which are dev runs described in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 24 20 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Result
   * - R1
     - Stack current and knee at slow_cold. With 16 ohm per drain the stack needed 100 to 120 mA, which the cascode cannot carry with about 0.28 V shared by its source node and its overdrive at 1.08 V and -20 C, so the high range compresses on current and the step shrinks.
     - high
     - Knee taken as the common-source device's Vdsat plus the cascode drop, about 0.3 V. About 30 ohm per drain (27.9 ohm as tuned). Stacks sized for 65 mA at slow_cold: 8 mm cascode as 16 units, common-source devices raised from 0.6 to 0.9 mm.
     - stack bench at every corner; pstep knee margin and range step at every corner
     - The stack carries 84 mA at 0.3 V in dc at slow_cold, but only about 39 mA of fundamental at 2.45 GHz (dev run, 1.05 V gate peak), so the high range at slow_cold still compresses on current: drains bottom at 0.48 V, range step 3.94 dB (pending, three attempts in the design notes). Crossings not run yet.
   * - R2
     - Small-signal gain under 13 dB at fast_hot: the plan's 75 mS at 3 mA is above the subthreshold ceiling, and 41 to 47 mS gives about 11 dB.
     - high
     - Transconductance budgeted from the ceiling; gain moved into the preamp. As built, the core idles at 3.5 mA and the preamp gives about 3.
     - ac at every corner with 1 dB of margin to 13 and 19 dB; stack bench prints gm
     - Lowest gain 14.34 dB (fast_hot), highest 15.83 dB (slow_cold): 1.3 dB and 3.2 dB of margin. Stack gm at 3.5 mA: 30.8 to 40.4 mS.
   * - R3
     - The preamp clips before the knee: each side needs about 9.7 mA peak at tt on 5 mA of bias.
     - high
     - Preamp budgeted by current. As built it runs at 16 mA (8 mA a side), less than the planned 20 mA, to hold the low-range quiescent current with the core at 3.5 mA.
     - pstep prints the preamp's own compression at the driver's compression point; startup prints iq_low
     - Not met as aimed: the preamp compresses by 2.5 dB (tt) and 4.2 dB (fast_hot) at the driver's 1 dB point, where the aim is under 0.3 dB; at slow_cold it is still expanding. iq_low is 29.8 mA (limit 32).
   * - R4
     - Extraction keeps one device per finger, so the extracted core runs for hours and times out.
     - high
     - The drawn core is to be simulated from its own extracted netlist with parallel fingers merged.
     - one pstep range and one hd2 sample timed at fast_hot on that netlist; whole CI wall time recorded
     - Not run: the core is not drawn yet (pending). On the schematic, pstep takes 4.9 to 5.4 minutes per corner for both ranges, and the whole sign-off 334 s.
   * - R5
     - PAE budgeted at saturation; at the 1 dB point fast_hot PAE falls to about 15%.
     - medium
     - PAE budgeted at 0.89 of the saturated swing with 30 ohm per drain.
     - pstep prints PAE, drain efficiency and output-network efficiency at every corner
     - PAE 19.8% (tt), 12.8% (slow_cold, pending), 18.5% (fast_hot); network efficiency 0.66 to 0.68 in the high range.
   * - R6
     - Gain expansion of 3 to 5 dB makes a model without expansion miss compression by more than 1 dB.
     - medium
     - Expansion budgeted (aim at most 3 dB) and printed; the model is to take its large-signal transconductance from the stack sweep.
     - pstep prints expansion at every corner; agree at tt
     - Expansion 4.2 dB (tt), 2.0 dB (slow_cold), 5.3 dB (fast_hot) in the high range, above the aim at tt and fast_hot. The model and agree are not built yet (pending).
   * - R7
     - pstep reads an unsettled supply: 1 nH bond wires with about 50 pF on chip ring for 20 ns after each step.
     - high
     - decap block (300 pF of cap_cmim behind 2.5 ohm of rsil); each step ramped over 10 ns, held 20 cycles, read over the last 10.
     - pstep prints the vdd-vss ripple in each read window; op1db moves under 0.1 dB when the hold is doubled
     - Ripple 51 to 137 mV in the high range and up to 159 mV in the low range, far above the 10 mV aim and not analysed yet. With the hold doubled to 40 cycles at tt (one run outside CI), op1db moved by +0.097 dB in the high range and +0.05 dB in the low range, inside the 0.1 dB criterion.
   * - R8
     - Range step past 7.5 dB from the shorted segments' loss and the cross-connected capacitors facing ac ground.
     - medium
     - Both ranges tuned together; a range-switched trim capacitor if the step leaves 6 +/- 1 dB.
     - ac prints the drain-load angle of pair 1 in both ranges; range step at every corner
     - The step came out low, not high: 5.19 dB (tt), 3.94 dB (slow_cold), 5.45 dB (fast_hot). The low-range drain load is inductive (about 18 + j19 ohm against 28 ohm in the high range, ac sweep). Drain-load angle, referred to the gate drive so that it includes the cascode's phase: -49 and -11 deg at tt. No trim capacitor fitted yet.
   * - R9
     - A diode replica sits about 0.18 V below the core's cascode node and sets about 25% more core current.
     - medium
     - The replica has its own HV cascode at vdd; the op-amp holds its drain 0.2 V below vdd.
     - startup prints the core idle current per device against the replica's, at every corner
     - Core device 5.0 to 5.9% below 30 times the replica (3.24 to 3.35 mA per device).
   * - R10
     - The low range loses the corner virtual grounds: each corner carries one device's current around the ring.
     - low
     - The core brings out its four corners and a lumped ring model joins them.
     - pstep prints the fundamental current at each corner and in both bond wires, in both ranges
     - Corner currents at the 1 dB point: under 0.02 mA in the high range and 36 to 61 mA in the low range; bond-wire fundamentals under 0.05 mA in both.
