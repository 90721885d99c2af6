Design review
=============

The plan was reviewed twice by reviewers who had no part in it and who were
given only the requirements and the plan. The first round (R1 to R10) was held
before any design work. The second round (R11 to R20) read the first
transistor-level cut as netlists and waveforms, and adds three cases from a
second reading of the plan (R11 to R13). Each finding is a fault shown with a
concrete case, and the plan was fixed after each round. R21 to R26 are faults
met later in the work itself, on the drawn core, the routed control logic and
the model, written in the same form. The third round (R27 to R36) read the
revision that neutralises the core and adds a regulated cascode rail; the
rail is built, and R27, R31 and R33 to R36 are covered by the runs named in
their rows. R37 and R38 were met in the work on the neutralised core, and
R39 and R40 in the move to the core as Magic extracts it.

The last column gives the result of the covering run on the drawn core. Unless
it says otherwise, every figure in it is from Magic's extraction of the core,
each device with its extracted geometry and the post-layout model setting
(with the preamp, bias, op-amp and rail from their schematics and the
control logic from its routed netlist), from the whole sign-off run named
in the README, with compression read 1 dB below the peak
gain. Ac sweeps and crossing runs are dev runs described in the design notes.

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
     - Stack current and knee at slow_cold. With 16 ohm per drain the stack needed 100 to 120 mA, which the cascode cannot carry with about 0.28 V shared by its source node and its overdrive at 1.08 V and -20 C.
     - high
     - Knee taken as the common-source device's Vdsat plus the cascode drop. About 26 ohm per drain, stacks of 12 mm of cascode over 1.8 mm of common source.
     - stack bench at every corner and at the crossings; pstep knee margin and range step at every corner
     - The stack carries 264 to 292 mA at a 0.3 V drain over the corners with the cascode gate at 1.3 V (make stack; need about 67 mA with 20% margin). With the rail the high range's drains reach 0.30 V at its 1 dB point at slow_cold (R27).
   * - R2
     - Small-signal gain under 13 dB at fast_hot: the plan's 75 mS at 3 mA is above the subthreshold ceiling.
     - high
     - Transconductance budgeted from the ceiling; gain moved into the preamp.
     - ac at every corner with 1 dB of margin to 13 and 19 dB; stack bench prints gm
     - 14.65 to 18.05 dB over the corners and 14.19 to 17.81 dB at five crossings (one run outside CI). Stack gm 48.1 to 63.0 mS at idle.
   * - R3
     - The preamp clips before the knee: each side needs about 9.7 mA peak at tt on 5 mA of bias.
     - high
     - Preamp budgeted by current, and cascoded (R12).
     - pstep prints the preamp's own compression at the driver's 1 dB point; startup prints iq_low
     - 0.45 dB (tt), 0.59 dB (slow_cold) and 0.29 dB (fast_hot) at the high range's 1 dB point with the feedback around the common-source devices (R39), over the 0.5 dB aim at slow_cold. iq_low 31.24 mA.
   * - R4
     - Extraction keeps one device per finger, so the extracted core runs for hours and times out.
     - high
     - The drawn core is simulated from its own extracted netlist with parallel fingers merged.
     - device count of the merged netlist; bench times on it
     - Magic writes 12,836 devices; equal parallel fingers are grouped into 184 instances with m, each with its extracted geometry, and every capacitance is kept (R39). pstep takes 23 to 25 minutes per corner on it with the pump running.
   * - R5
     - PAE budgeted at saturation; at the 1 dB point fast_hot PAE falls to about 15%.
     - medium
     - PAE budgeted at the 1 dB point with about 26 ohm per drain.
     - pstep prints PAE, drain efficiency and network efficiency at every corner
     - PAE 23.7% (tt), 22.5% (slow_cold), 24.5% (fast_hot); network efficiency 0.57 to 0.58 in the high range at the 1 dB point.
   * - R6
     - Gain expansion of 3 to 5 dB makes a model without expansion miss compression by more than 1 dB.
     - medium
     - Expansion budgeted (aim at most 3 dB) and printed; the model is to take its large-signal transconductance from the stack sweep.
     - pstep prints expansion at every corner; agree at tt
     - High-range expansion 4.1 dB (tt), 3.1 dB (slow_cold), 5.0 dB (fast_hot), past the 3 dB aim at every corner. The model shows 5.2, 4.7 and 5.4 dB; its high-range compression lies 0.12 dB from the transistors' at tt (model_agreement, met) and 0.55 dB above them at slow_cold, where no row holds it.
   * - R7
     - pstep reads an unsettled supply: 1 nH bond wires with about 50 pF on chip ring for 20 ns after each step.
     - high
     - Damped decoupling bank; each step ramped over 10 ns, held 20 cycles, read over the last 10.
     - pstep prints the vdd-vss ripple in each read window
     - Ripple at the 1 dB point 26.2 mV (tt), 14.7 mV (slow_cold), 33.6 mV (fast_hot) in the high range.
   * - R8
     - Range step past 7.5 dB from the shorted segments' loss and the cross-connected capacitors facing ac ground.
     - medium
     - Both ranges tuned together; a range-switched trim (R18).
     - ac prints the drain-load angle of pair 1 in both ranges; range step at every corner
     - The step is 5.69 dB (tt), 6.19 dB (slow_cold) and 5.49 dB (fast_hot) with the rail (R27).
   * - R9
     - A diode replica sits about 0.18 V below the core's cascode node and sets about 25% more core current.
     - medium
     - The replica has its own HV cascode at vdd.
     - startup prints the core idle current per device against the replica's, at every corner
     - Core device 5.7 to 6.8% below 30 times the replica over the corners (3.21 to 3.33 mA), with the replica's cascode on vcg (R31).
   * - R10
     - The low range loses the corner virtual grounds: each corner carries one device's current around the ring.
     - low
     - The core brings out its four corners and a lumped ring model joins them.
     - pstep prints the fundamental current at each corner and in both bond wires, in both ranges
     - Corner fundamentals at the 1 dB point: under 0.06 mA in the high range and 48 to 71 mA in the low range; bond-wire fundamentals under 0.04 mA in both ranges.
   * - R11
     - Compression had no stated reference while gain expands 2 to 7 dB. Counted from the small-signal gain, the first cut's slow_cold point lay 3 dB below its peak gain, near saturation.
     - high
     - The 1 dB point is read 1 dB below the sweep's peak gain, in both ranges, with every compression figure at that point and steps at least 2 dB past it.
     - pstep tests: an expanding stage with a closed-form point, peaks before and after an early dip, a sweep that never falls 1 dB below its peak; rows of the project's own on the overdrive
     - Tests pass. The steps reach 8.1 to 11.8 dB past the point at every corner.
   * - R12
     - The preamp's LV drains reached 2.18 V at fast_hot over the kit's 1.6 V VDS_MAX, and no bench printed device voltages.
     - high
     - An sg13_hv_nmos cascode over each preamp device, feedback from the cascode drain.
     - pstep prints the largest Vds, Vgs and Vgd of every LV device and Vds and Vgd of every HV device over both sweeps; rows of the project's own at 1.6 V and 3.0 V
     - LV reaches 1.985 V (tt), 1.471 V (slow_cold) and 2.311 V (fast_hot), the common-source devices' gate-drain voltage (R22, R30, pending). HV at most 2.54 V (fast_hot).
   * - R13
     - The preamp is a feedback amplifier with a resonant load, and its stability was never shown. In common mode the gate junctions are no ground, and a 100 ohm source with a floating centre gives no damping.
     - medium
     - Loop gain of the preamp's feedback measured with a Tian probe, held by a row of the project's own (at least 45 degrees).
     - prestab in both ranges at every corner, differential and common mode, source centre grounded and floating
     - Differential loop gain stays under 0 dB. Margin 180 degrees at every corner and at four of the five crossings; at slow_bcs the common-mode loop with a floating source stays above 0 dB to 20 GHz and no margin is read (one run outside CI, pending).
   * - R14
     - The output network's sections were a 1.73:1 step-down, where the specification asks for 1:1.
     - high
     - 1:1 sections at k = 0.6, 0.9 nH on the extracted core.
     - dat values; ac and pstep at every corner
     - 1:1 sections of 0.735 nH: 22.1 to 22.8 ohm per drain, network efficiency 0.56 to 0.58 (high) and 0.36 to 0.37 (low) in the ac sweep, 0.57 to 0.58 at the high range's 1 dB point.
   * - R15
     - The knee follows the HV overdrive, so the high range's drains stand higher than the low range's, which shrinks the step.
     - high
     - High-range drain swing at its 1 dB point at least 0.9 of the low range's; more HV width in units; cascode gate held at the supply.
     - pstep prints both ranges' lowest drain voltage and swing and their ratio at every corner
     - Ratio 0.92 (tt), 0.96 (slow_cold), 0.89 (fast_hot) with the cascode gates on the rail (R27); range_step met at every corner.
   * - R16
     - The kit's HV card adds rgo = 35 ohm per instance, which loads each drain through Cgd.
     - medium
     - HV devices as one instance of 240 units of 50 um with m.
     - stack bench prints the drain loss at every corner
     - With the cascode gate at 1.3 V the stack bench reads a net drain conductance of -5.37 to -7.48 mS over the corners (make stack); the cause was not examined, and the whole driver's two-port is stable (R29).
   * - R17
     - vdd-vss ripple at the 1 dB point was 31 to 116 mV because the damped bank presents 2.5 ohm to the pairs' second harmonic.
     - medium
     - Undamped cap_cmim across the supply beside the damped bank.
     - pstep prints the ripple in each read window; ac run of the decoupling
     - Ripple at the 1 dB point 14.7 to 33.6 mV in the high range.
   * - R18
     - A drain trim is a lossless shunt and cannot change the low range's resistance or network efficiency.
     - medium
     - The trim only brings the low range's drain load within 20 degrees of real; fitted to all four pairs, closed in the low range.
     - ac prints the drain-load angle of pair 1 in both ranges, referred to the drain current, and the low-range gain
     - With the trim at 0.6 pF per side and 0.735 nH sections the low range's drain load is 19.1, 6.4 and 29.9 degrees inductive at tt, slow_cold and fast_hot, and 4.8 to 26.8 degrees at the crossings (ac). Low-range gain 12.4, 13.6 and 10.4 dB at 2.45 GHz.
   * - R19
     - A wider common-source device biased at the replica's density idles 2 to 3 times higher and breaks iq_low.
     - high
     - The replica rescaled with the common-source width (1/30).
     - startup prints each core device's idle current and iq in both ranges
     - iq 43.93 and 31.24 mA at tt; 3.29 mA per device.
   * - R20
     - Keeping every unit a separate instance grows the core to 800 to 1,250 transistors and one pstep corner past 30 minutes.
     - medium
     - Units written as one kit instance with m in the schematic and the merged extraction.
     - bench run times printed by CI
     - pstep takes 23 to 25 minutes per corner for both ranges with the pump running, and the whole CI 38 minutes, past its 30-minute aim.
   * - R21
     - The drawn core couples each drain to its cascode node with 3.0 pF, mostly the kit device's own interleaved strips, and adds 3.7 to 4.3 pF to the drains and cascode nodes, which detuned the passives (found on the extracted core).
     - high
     - Unit straps redrawn as metal3 bars at the strips' far ends (2.5 pF); sections, cascode-node coils, gate coils and preamp load retuned on the extracted core, which now replaces the schematic core in the models configuration.
     - every row of the models configuration on the extracted core; ac at the four crossings
     - Gain 14.65 to 18.05 dB and match -28.49 dB or better at the corners; at five crossings gain 14.19 dB and match -17.54 dB at worst (one run outside CI), and s11_high_slow_hot -17.54 dB (R39).
   * - R22
     - On the extracted core the cascode node rises while its cascode is off, pulled up by the drain coupling of R21, and the common-source device sees 2.04 V from gate to drain at fast_hot.
     - high
     - None kept. Drain-to-antiphase-node capacitors lower the stress (1.81 and 1.62 V at 1.0 and 1.5 pF) and gate-to-node neutralisation does not (2.08 V), and each costs PAE at slow_cold below 15% (three attempts in the design notes); a device change waits until the whole specification is built.
     - pstep's largest LV voltage at every corner; lv_stress row
     - 1.985 V (tt), 1.471 V (slow_cold), 2.311 V (fast_hot) with the rail; lv_stress pending.
   * - R23
     - The first tune on the extracted core missed the high range's match at slow devices, 1.08 V and 85 C (-9.74 dB), and left the low range's drain load 19 to 29 degrees inductive.
     - medium
     - Sections and gate coils chosen from an ac sweep over the corners and crossings together; drain trim 0.6 pF per side.
     - ac at the crossings; row s11_high_slow_hot; ac prints the drain-load angle in both ranges
     - s11_high_slow_hot -17.54 dB with the feedback around the common-source devices (R39); low-range drain load 6.4 to 29.9 degrees inductive over the corners.
   * - R24
     - With the routed control logic in the driver, ngspice's Newton solve and then its gmin stepping failed at the operating point (prestab at tt, model at fast_hot), and the benches stopped on the warning (found on the routed logic).
     - high
     - The switch drivers of R25 took the heavy loads off the logic, whose chains then end at buf_8, and ngspice's default order (Newton, gmin stepping, source stepping) converges. Source stepping alone (gminsteps=0), tried first, failed at slow_cold in the ac, pstep, func, prestab and model benches, while startup and loop ran there.
     - prestab and model at every corner; every bench's log read for 'failed'
     - Every bench ran at every corner in the clean-clone CI run named in the README, with the routed logic; preamp_stability 180 degrees at every corner. The ac, prestab and model decks with the first routed logic, run by hand at tt, slow_cold and fast_hot, found every operating point by gmin stepping.
   * - R25
     - Each range switch's on_b line carries 7.2 to 8.8 pF of gate, beyond the 4.8 pF that any kit cell is rated for, and the routed logic reported 8 slew and capacitance violations (found on the routed logic).
     - medium
     - A two-inverter switch driver on each on_b line beside the logic, so that the logic drives 15 fF.
     - flow_violations row; func and startup at every corner
     - flow_violations 0, setup slack 13.92 ns, hold slack 1.152 ns; function 16.79, 17.37 and 15.70 dB; startup 1.02, 1.35 and 0.87 us, serial behind the rail (R36).
   * - R26
     - The model's second harmonic read each pair's imbalance with ideal gate sources, so a slip in the gate network could not move it.
     - medium
     - The mismatch bench drives a second core's gates through the gate network and the model adds each side's gate-drive imbalance; a planted fault (a coupling capacitor wired to the other side's gate) must fail the hd2 row.
     - hd2 at every corner; the fault run
     - hd2 -50.23 (tt), -50.97 (slow_cold) and -49.80 dBc (fast_hot), worst of 20 seeds; the planted fault was caught in that run (-23.6 dBc at worst).
   * - R27
     - The cascode gate is tied to vdd, which is lowest where the HV threshold is highest. At slow_cold the high range's drains stop at 0.44 V and the low range's at 0.28 V (swing ratio 0.78), so the step is 4.37 dB against 4.5 after four sizing attempts. An ideal 1.30 V rail on the same extracted netlist, the replica's cascode included, gives a step of 5.38 dB.
     - high
     - A regulated cascode rail, vcg, from a ring oscillator, a bootstrapped cross-coupled pump on sg13_hv devices and a regulator, feeding the core's cascode gates through HV pull-ups behind vss-to-vcg level shifters, and the preamp's and the replica's cascodes directly.
     - pstep at every corner (range_step, op1db, PAE, swing ratio); rail bench at every corner
     - range_step 5.69, 6.19 and 5.49 dB at tt, slow_cold and fast_hot (met). At slow_cold op1db_high 18.75 dBm, PAE 22.5%, swing ratio 0.96.
   * - R28
     - The low range's gain dips before its peak (0.99 dB at slow_cold in the landed design), and a dip past 1 dB makes the peak-gain rule read the dip as compression.
     - high
     - pstep prints each range's dip, the deepest fall below the highest gain so far before the peak; rows of the project's own hold it to 1 dB (aim 0.5 dB).
     - pstep at every corner; rows gain_dip_high and gain_dip_low
     - High range 0.04 to 0.23, low range 0 to 0.01 dB over the corners.
   * - R29
     - The whole driver's stability was not shown. As a two-port the landed driver had mu of 0.65 to 0.71 in the high range near 2.40 GHz, with S22 above 0 dB: the drawn 2.5 pF from drain to cascode node regenerates through the resonant node.
     - high
     - A cap_cmim of 1.5 pF from each drain to the antiphase cascode node, drawn in every pair, with 0.55 nH node coils and 0.735 nH sections; the mu bench prints the smallest mu and mu' of each range from 0.1 to 20 GHz. Planted fault: the capacitors wired to their own side's node in the schematic, which the core script follows.
     - mu at every corner, rows stability_high and stability_low; mu at the four crossings (dev run); the fault run
     - mu 1.013 to 1.016 (high) and 1.014 to 1.017 (low) over the corners and 1.013 to 1.017 at five crossings (one run outside CI), the smallest at 20 GHz where the output network alone sets it. The planted fault was caught by stability_high in the same run (mu 0.677 at slow_cold).
   * - R30
     - The common-source devices see 2.04 V from gate to drain at fast_hot on the top steps: the cascode node at 1.51 V while its cascode is off, and the gate at -0.53 V.
     - high
     - Neutralisation (R29) lowers the node's excursion; the larger capacitor that would meet the row at fast_hot (2.0 pF, 1.55 V in a dev run) takes the gain at fast_hot near 13 dB.
     - pstep lv_stress at every corner
     - 2.311 V (fast_hot), 1.985 V (tt) and 1.471 V (slow_cold) with the rail; lv_stress pending.
   * - R31
     - With the core's cascodes on a rail and the replica's at vdd, the core idles 9.2% higher at 1.30 V and iq_low passes 32 mA.
     - high
     - The replica's cascode moves to vcg with the core's, and the op-amp is held at vss until rail_ok (bias_en).
     - startup (iq per range, each core device against the replica)
     - iq 43.93 and 31.24 mA at tt with every cascode on the rail; each core device 6.2% below 30 times the replica at tt and 5.7 to 6.8% over the corners.
   * - R32
     - The rail seemed to add 2.5 dB of gain at slow_cold, which was the replica's error (R31); the gain must stay inside 13 to 19 dB with a spread of at most 4 dB over the corners and crossings.
     - medium
     - Neutralisation took about 2 dB of regenerative gain, and the preamp's wider cascode and pair (320 units, 800 um) and a 2 nH load restore the drive at the same 8 mA a side.
     - ac at every corner and the crossings
     - Gain 14.65 to 18.05 dB over the corners and 14.19 to 17.81 dB at five crossings, slow devices with best-case passives at 1.08 V and 85 C among them (one run outside CI), a spread of 3.86 dB.
   * - R33
     - A reference from the fixed iref through a resistor cannot hold a window. rsil (3100 ppm/K) puts a rail set to 1.30 V at 1.75 V at the slow-and-hot crossing, above the LV limit of the pull-downs; rppd (10%) puts it at 1.42 and 1.18 V at slow_cold and fast_hot.
     - high
     - Reference from an HV replica's gate-source voltage at the core's knee density (7.5 uA/um) plus 20 uA through a 28.5 kohm rsil string; an LV pmos clamp across the string, which depends on no resistor, holds vcg under 1.5 V.
     - rail bench at every corner and at the slow-and-hot crossing (rows rail_window, rail_window_slow_hot, rail_peak); planted fault with the clamp's gate wired to vdd
     - vcg 1.327 V (tt), 1.363 V (slow_cold), 1.254 V (fast_hot) and 1.425 V at the slow-and-hot crossing; 1.205 to 1.41 V at the crossings in the driver's ac bench (dev run). The planted fault was caught by rail_window_slow_hot in the same run (1.512 V).
   * - R34
     - ctrl has no clock and no signal from the rail, so rail_en, bias_en and on1 to on4 switch within a few gate delays of en while vcg needs up to 1 us. The preamp's cascode gates sit on vcg with no switch, so a pump overshoot towards 2 vdd would put about 2.0 V on its LV drains.
     - medium
     - rail_ok, from a comparator with hysteresis on the reference string, gates on1 to on4 and bias_en in ctrl.sv; the regulator's pass device stays off until its reference is up; the clamp.
     - rail bench prints vcg's peak during enable and during a supply ramp with en high; logic and reset benches cover rail_ok; the routed decode in every driver bench
     - vcg's peak equals its settled level at every corner, during enable and the supply ramp (1.254 V at fast_hot, 1.425 V at the slow-and-hot crossing). logic_bench and logic_reset 0 with rail_ok in both; the inverted-decode fault was caught.
   * - R35
     - A running pump cannot sit in an operating point, so each pstep range would first simulate the rail's start, about 20 minutes more per range. Pump current pulses also ripple the supply current on which start-up settling is read.
     - medium
     - The transient driver benches start from an initial condition on the pump's reservoir with the pump running; the small-signal benches hold the reservoir at 1.9 vdd from the chip's vss; every driver bench fails if vcg is outside 1.2 to 1.45 V at its start; startup reads settling on supply current averaged over four pump periods.
     - CI prints every bench's time; startup row
     - pstep 1411 to 1480 s per corner, startup 897 to 1149 s, rail 338 to 522 s; the whole CI 38 minutes, past its 30-minute aim. startup 1.02, 1.35 and 0.87 us.
   * - R36
     - With rail_ok gating bias_en the start-up is serial, leaving little of the 2 us. Turning pairs on draws the charge of 72 pF of cascode-gate decoupling at enable (36 pF at a range change) from the rail, which can pull vcg back through rail_ok's hysteresis and toggle the pairs.
     - medium
     - rail_ok within 0.5 us of en, with a bootstrapped pump and 11 pF flying capacitors; about 0.3 V of hysteresis, set 0.12 V under the reference.
     - rail bench prints rail_ok's timing, vcg's droop at enable and at each range change, and whether rail_ok falls; startup row
     - rail_ok 0.249, 0.457 and 0.193 us after en (0.477 us at the slow-and-hot crossing); droop with four pairs at enable 234, 277 and 234 mV (337 mV at the slow-and-hot crossing), at a range change 118, 114 and 120 mV (138 mV); rail_ok never falls. startup 1.02, 1.35 and 0.87 us against 2 us.
   * - R37
     - The preamp's wider cascode (R32) brought its common-mode loop margin with a floating source to 40.8 degrees at fast_hot, against the row's 45 (found in the work).
     - medium
     - A 20 ohm, 7 pF snubber from each gate junction to vss, which the differential drive never sees. A resistor at the load coil's centre tap, tried first, carried the pair's even-order current and collapsed the match on the top steps.
     - prestab at every corner and the crossings; loop
     - preamp_stability 180 degrees at every corner and at four of the five crossings (R13); bias loop 66.2 degrees at worst over the corners and crossings.
   * - R38
     - The same wider cascode took the high range's match at slow devices and 85 C from -10.80 to -8.73 dB (found in the work).
     - medium
     - None kept then; with the preamp's cascodes on vcg (R27) the match recovered.
     - row s11_high_slow_hot
     - -17.54 dB, met, after R39.
   * - R39
     - Lumped extraction hid the fault: as extracted, S11 -7.25 dB at tt.
     - high
     - Feedback from the common-source drains, gate coil.
     - ac, mu, crossings
     - S11 -17.5 dB or better, mu 1.013 or more.
   * - R40
     - Documents claimed unconditional stability, lv_stress met at tt, a merged core.
     - low
     - Rewritten from this run.
     - README, datasheet
     - lv_stress 1.985 V at tt, pending.
