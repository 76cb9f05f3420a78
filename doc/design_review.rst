Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirement and the plan. A second reading of the plan added S1 to S5. The table keeps each failing case, its severity, the fix and the test or run that covers it. Where the covering test is not built yet, the row says so and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Storage at 3.3 V with VDD absent leaves the level shifters in random states, so PBAT and NX can close together and discharge storage through the inductor.
     - breaks the circuit
     - The supervisor senses VDD on its own and forces SAFE after the level shifters while VDD is below about 0.8 V. PBAT and PINV close only with its storage-domain enable.
     - safety configuration, bench vdd_absent (storage current under 1 uA, SAFE held)
   * - R2
     - EN falls at the end of INVEST or at the DRAIN_N current peak, and only NY carries the current, so a pad is driven a junction outside the rails.
     - breaks the circuit
     - SAFE opens PBAT and PINV first. The grounded pad's switches, NX and NY then close in the order of S2, so the current circulates through large switches.
     - safety configuration, bench en_drop (every pad within -0.3 V and VSTO + 0.3 V)
   * - R3
     - EN rises while the source current is negative, PA is released falling and clamps below ground, and the first peak is lost.
     - breaks a locked row
     - The detector flags a falling pad and the sequencer moves to the other hold. SAFE holds the sequencer in reset until the reference is ready.
     - startup bench at two source phases 180 degrees apart; sequencer testbench
   * - R4
     - The clock stops during INVEST, or the sensor never fires, so PBAT or PINV stays closed and the inductor current ramps.
     - breaks the circuit
     - A storage-domain watchdog forces SAFE and raises FAULT until EN falls.
     - safety configuration, bench clock_stop (inductor current under 0.1 A, FAULT raised, pads inside the rails)
   * - R5
     - The old halt band reached 3.40 V and depended on the MOS reference's PTAT term.
     - breaks the circuit
     - Trip band 3.22 to 3.30 V from the delta-VBE current of substrate PNP diodes (1 to 220 units) and a VBE, with rppd alone in the core and the divider.
     - control configuration, bench halt: trip at every corner (halt_trip) and for 20 mismatch samples at tt, ss_hot and ff_hot (halt_trip_mismatch)
   * - R6
     - INVEST ended by opening PBAT at 128 to 170% of the drain peak.
     - breaks a locked row
     - A separate switch PINV carries the investment, and PBAT opens only at the sensor's trip.
     - harvest bench, zcs_residual over every opening of PBAT
   * - R7
     - The zero-current window is about one sigma of an untrimmed HV pair, and a fixed early-trip voltage spreads 2:1 over the corners.
     - breaks the circuit in silicon
     - Auto-zero in the last clocks of each drain and a threshold from a scaled replica of PBAT.
     - interface configuration, bench delivery at every corner (zcs_residual) and for 20 mismatch samples at tt (zcs_residual_seeds)
   * - R8
     - The detector's capacitors see the drain and dump steps and leave its input clamped or charged.
     - breaks the circuit
     - The input is held at its operating point while the detector is off, and the detector keeps it held for its own timed hold (6.6 to 20.2 us) after RUN_H rises at the start of each hold, with the arming cleared.
     - peak bench, which fires after real drain and dump edges; detector bench, hold_us at every corner (own row detector_hold)
   * - R9
     - SAX and SBX pass a pad well above ground, where body effect leaves little overdrive.
     - breaks a locked row
     - Both are sized at their worst terminal voltage, SBX as a mostly NMOS transmission gate.
     - power configuration, bench switch (Ron against terminal voltage); efficiency row
   * - R10
     - One loop resistance in the loss arithmetic overstates net energy at the slow corners.
     - breaks a locked row
     - The model integrates each quarter period with Ron tables from the switch bench.
     - model_agreement row. The model is not built yet.
   * - R11
     - Break-before-make gaps of a whole clock at the current-interrupting changes cost 3.4 nJ a period, and shortening them opened a shoot-through path.
     - breaks a locked row
     - Gaps are made by the storage-domain interlock of the drivers. PBAT and PINV are interlocked against NY, SAY and SBY.
     - power configuration, bench drain (body-diode time at each commutation); efficiency row
   * - R12
     - The budget had no leakage.
     - degrades margin
     - A leakage line per corner.
     - harvest bench prints the idle storage current from a hold phase at every corner
   * - R13
     - Whole-circuit runs did not fit CI's time, and a free-running clock forced many time steps.
     - degrades CI
     - The bench clock places no breakpoints while CLK_REQ is low.
     - CPU time of each bench, recorded in the README
   * - R14
     - QUARTER 37 leaves 0.13 to 0.15 V on CP after each drain.
     - degrades margin
     - QUARTER is chosen from the drain bench.
     - power configuration, bench drain (residual CP voltage for 37 and 38)
   * - S1
     - With storage at the halt threshold the drain is skipped, and the free pad's later fall raises the falling flag, so the sequencer moves to the other hold and grounds a charged pad.
     - breaks the circuit
     - The falling flag is honoured only between leaving reset and the first peak that led to a drain. A skipped drain clears the arming and stays in the same hold.
     - sequencer testbench (halt case). A halted period on transistors is not run yet.
   * - S2
     - Entering SAFE during a hold closes every bridge switch across the charged transducer, and the grounded pad is driven below ground.
     - breaks the circuit
     - A storage-domain cell reads from the switch gates which pad is grounded and keeps that pad's switches closed. The free pad is discharged through about 0.9 kohm, and its switches close only once a sensor reports it below about 0.1 V. SAFE is released only after that. The sequencer is reset by the cell's SAFE_TAKEN_H, which rises once the cell's select has taken the switches over, so its reset pattern cannot reach them; EN acts on it only through SAFE.
     - power configuration, bench safe_entry (both holds with the free pad at up to 2.6 V, three points of a drain; pads, entry time, final state) and the supervisor bench (SAFE held until the entry is over); safety configuration, bench hold_entry (EN falling in HOLD_N in the whole macro, every corner)
   * - S3
     - VDD dips with EN held high, the sequencer wakes in an arbitrary state and SAFE is released into it.
     - breaks the circuit
     - SAFE resets the sequencer asynchronously, through the safe-entry cell once it has taken the switches over (S2), and SAFE is released only once VDD is present, EN is high and the reference is ready.
     - safety configuration, bench vdd_absent (VDD absent then ramped). A dip with EN held high is not run yet.
   * - S4
     - The driver gap at LX leaves the inductor current no path, so LX leaves the rails at every current-interrupting change.
     - breaks the circuit
     - The LX side overlaps, since both its nodes are at 0 V. NX closes one clock before SBY and NY open, and SBX closes one clock before SAX and NX open. The gap stays on the LY side only.
     - harvest bench, own rows on the lowest and highest of PA, PB and LX
   * - S5
     - No bench reaches the halt threshold, so a charge comparator that never trips passes.
     - breaks the circuit
     - A halt bench holds the trip to 3.22 to 3.30 V.
     - control configuration, bench halt at every corner and over 20 mismatch samples at three corners. A halted period on transistors is not run yet.
   * - S6
     - Reset from SAFE_H, the sequencer's reset pattern passed the cell's select before it switched: in HOLD_N SBY closed and PA fell to -0.40 V at tt.
     - breaks the circuit
     - The sequencer is reset from the cell once its select has switched (S2).
     - safety configuration, bench hold_entry

Review of the first cut
-----------------------

The first cut was read at its netlists and its benches were rerun at tt. The rows below are those that a whole period of the macro needs. The remaining rows of that review (F1 to F3, F5, B2 to B5, V1, V2, V4) come with the safe-state work and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The sequencer on transistors costs 20 to 30 s of CPU a clock and stops at clock edges, so it cannot run inside a whole-macro period.
     - stops the run
     - Whole-macro benches run the synthesized gate-level netlist in Icarus through d_cosim, behind bridges and one kit buffer for each output into the level shifters. The sequencer's own energy comes from its transistor netlist alone at the same corner, clocked by a plain pulse source, and is scaled by the clocks and the window.
     - harvest bench (command bench over both periods and the energy run); tests/test_harvest.py
   * - T2
     - The run stops with timestep too small at the reference's ready edge.
     - stops the run
     - The ready flag switches through a current-limited comparator with a capacitor on every node of its feedback. The stop itself came from starved stages crossing their threshold inside one long step, and the whole-macro configurations set chgtol to 3e-16.
     - reference bench (ready_edge_ns at every corner); the harvest and startup runs pass the ready edge at every corner
   * - T3
     - The run stops on the storage ammeter's 0 V branch at the end of DUMP.
     - stops the run
     - Storage and control currents are read across 1 mohm resistors.
     - harvest bench (no stop on the ammeters since)
   * - T4
     - The detector fires at the start of HOLD_N, and a falling flag that stays high keeps the re-arm path and the clock running.
     - breaks the circuit
     - Seven PMOS hold the detector's latches and comparator output cleared whatever the bias until the detector's own hold ends after RUN_H rises. After the first drain a falling flag neither requests the clock nor changes the phase.
     - detector bench (power-up case, flags_off_max_v); sequencer testbench (held and repeated falling flags); peak and harvest benches
   * - T5
     - PEAK_H and FALL_H rise during power-up and keep the clock running through SAFE.
     - slows the run
     - The detector's flags are held low by RUN_H low, and every term of CLK_REQ is gated by the released reset.
     - detector bench; sequencer testbench (flags raised during reset)
   * - T6
     - Any XSPICE device cuts trtol to 1 for the whole circuit.
     - slows the run
     - The whole-macro configurations set xtrtol to 7, and each run stops at the end of its window.
     - CPU time of each bench, recorded in the README
   * - T7
     - At the start of each drain the charge that lifts LX to the free pad's voltage returns through NY (100 ohm) into the grounded pad, which falls to a junction below ground (PA at -0.67 V at tt); whole-macro runs stopped at that edge.
     - breaks the pad rows
     - NY is 1 mm (about 2 ohm), and the LX switches close more slowly than they open (last pull-up of gate_driver_x and last pull-down of gate_driver_p a third of their former width; SBX's PMOS gate now falls in 4.9 ns instead of 1.6 ns at tt).
     - switch bench, ron_ny (at most 4 ohm, formerly 50 to 200 ohm for the 100 ohm device); harvest bench, pad rows; the power-stage runs at tt in the design note on the drain start's return path
   * - T8
     - The startup bench read the reference's monitor current through a 0 V meter on the storage node, unfiltered, so meter rounding while the clock ran (steps of about 1 nA in 10 nA) and nanosecond kicks at switch edges counted as unsettled; phase 180's change from HOLD_P to HOLD_N set 297 to 334 us.
     - measures something else
     - The monitor's drain sits on its own bench source at the storage voltage, and its current is read through a 1 us low-pass.
     - startup bench, reference_settle at every corner (73.1 us at tt, 102.1 us at ss_cold)
   * - F4
     - The disabled zero-current sensor leaves OUT2 floating, so its output inverter conducts.
     - breaks the circuit
     - OUT1 is held at VSTO and OUT2 at VSS while the sensor is disabled.
     - interface configuration, bench sensor_idle (uic power-up, current averaged over 150 to 200 us)
   * - V3
     - At INVEST into DUMP, NX and SAX opening with PINV leave the inductor current only SBX into PB.
     - breaks the pad rows
     - The LY change comes first. SBX closes and NX and SAX open one clock after PINV opens and SAY and NY close.
     - sequencer testbench; harvest bench, pad rows
   * - V5
     - With storage already full at the first armed peak, the drain is skipped and the free pad falls below ground.
     - breaks the pad rows
     - The first armed peak after reset is always drained. FULL skips a drain only from the second.
     - sequencer testbench (reset with storage full)
   * - B1
     - harvest and startup took the PBAT_G threshold from the supply at t = 0, which is 0 V.
     - measures something else
     - The threshold is half the settled VCTL, and the precharge is read when the clock stops after the dump.
     - harvest and startup benches
   * - W1
     - The pad rows counted PA, PB and LX but not LY, which reached VSTO + 0.92 V into DELIVER_N, -0.78 V at INVEST into DUMP and -0.46 V after each PBAT opening.
     - breaks the pad rows
     - The harvest bench's pad rows count LY.
     - harvest bench, pads_above_ground and pads_below_storage (every pad within -0.12 V and VSTO + 0.21 V at every corner on the schematic)
   * - W2, P1
     - After the sensor opened PBAT, LY floated until NY closed through the sequencer's synchroniser two to three clocks later, and with INVEST above 0 NY then opened again under the residual before PINV closed.
     - breaks the pad rows
     - LY gets its next path at the trip in the storage domain. PINV, requested from the second clock of DELIVER_P when INVEST is above 0, takes LY from PBAT, and INVEST is counted from the synchronised trip. Otherwise gate_driver_ny closes NY on TRIP_H, with its interlock in the last stage. The watchdog times PBAT and PINV separately, because the handover joins their closures.
     - drain bench, trips on both paths with residuals of +1.4 and -1.4 mA at every corner (LY at most VSTO + 0.15 V on the NY path and VSTO + 0.04 V on the PINV path); design notes on LY after the trip and the watchdog across the handover
   * - W3
     - The fixed LY gaps of 1.2 to 1.4 ns overshot at large currents (VSTO + 0.92 V at 31.1 mA, -0.78 V at 19.8 mA).
     - breaks the pad rows
     - PBAT is requested a clock before the Y switches open and closes at full strength once LY has swung up (a pull-down gated by LY). SAY and NY are requested a clock before PINV opens, and SAY closes at full strength once LY has swung down. Weak paths behind the old interlocks close them when LY cannot swing.
     - drain bench, LY gaps at 5, 14 and 28 to 38 mA at every corner (LY at most VSTO + 0.26 V into the deliveries); INVEST into DUMP at 37 mA, beyond INVEST 12's 21 to 29 mA, still reaches -0.42 V at ss_hot and stands in signoff/pending
   * - W4
     - The harvest bench read the current at each PBAT opening at a time passed through a variable, 3.4 ns late.
     - a figure reads low
     - The current is read at the gate crossing itself (meas find when). The count of openings is rounded, because the loop had stopped one opening early in the invested period.
     - harvest bench, zcs_residual
   * - W5, P2
     - The dump ran past the current's zero by 102 ns, and LX floated a clock with 1.28 mA reversed (-0.44 V).
     - breaks the pad rows
     - The dump counts QUARTER - 2 clocks, because damping moves its current zero about two clocks ahead of the drain's CP zero. The residual still flows towards PB when SBX opens, and NX closes a clock later.
     - drain bench, dump end at every corner (residual -0.11 to -0.45 mA towards PB, LX no lower than -0.12 V); harvest bench, pad rows
   * - W6
     - Whole-macro runs of other inputs stopped where the bench's own finished (INVEST 8 at tt on SAFE_H).
     - a user's case cannot be simulated
     - SAFE_H had only the drivers' inputs on it, and every request edge kicked it by 40 to 68 mV. A 1 pF MIM capacitor in the supervisor holds it, and the net now has its wire estimate too. The LY-side changes above removed the edges at which the INVEST 0 period had stopped.
     - INVEST 8 and the harvest bench at tt on their first settings (design note on SAFE_H's request kicks)
   * - W9
     - The safety benches at ff_hot failed on other causes than their pending reasons gave, one on a time reversal of the Icarus view after ngspice had rejected a step.
     - a pending reason is untrue
     - The whole-macro benches run the sequencer's gate-level netlist as XSPICE digital primitives, which take rejected steps back. The pending reasons give what the last run showed.
     - sequencer_views bench (XSPICE against Icarus, 0 mismatches at tt); safety configuration

Review at the corners and over mismatch
---------------------------------------

A later reading of the first cut ran its blocks at the corners and over 20 mismatch samples. The rows below are those that changed a circuit or a bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1, V4
     - The charge comparator's trip over 20 samples at tt spread with a sigma of about 60 mV, because the offsets of the equalizer pair and mirrors were multiplied by a resistor ratio of 6.5 and a divider of 3.11. A sigma of 12 mV would still spend the half band on mismatch alone, with the VBE corner shift on top.
     - breaks the circuit
     - A delta-VBE of 142 mV from 1 to 220 substrate PNP units sets the resistor ratio to 3. Every resistor is rppd in whole units, the mirrors are 2 x 1.5/12 um in strong inversion, the equalizer 4 x 20/4 um and the input pair 4 x 10/4 um, at about 4 uA a branch while enabled. Sigma is 7.1 to 7.5 mV.
     - control configuration, halt_trip at every corner (3.2497 to 3.2666 V) and halt_trip_mismatch over 20 samples at tt, ss_hot and ff_hot (3.2356 to 3.2797 V)
   * - B4
     - The halt bench tied VBN to ground and VBP to VCTL, so the macro's bias draw was missing from its power figures.
     - measures something else
     - The bench runs the comparator beside an enabled bias_reference with the bias lines' wire loads. The comparator takes its own current from its delta-VBE core, so VBN and VBP stay unused inside it.
     - halt bench
   * - F2
     - With the real battery switch and driver the sensor opened PBAT with 2 mA of a 14 mA drain still flowing at ff_hot, because its early-trip bias came from an rhigh resistor off VCTL and spread 2.6 to 1 over the corners while the slope VSTO/L moves only 1.33 to 1.
     - breaks a locked row
     - The bias is an rppd resistor of about 175 kohm off VCTL, and the early trip comes from a replica of 1/250 of PBAT against a VSTO tie. The comparator's delay fell to 23 to 29 ns, so the corners need nearly the same trip current.
     - interface configuration, bench delivery (worst leg 0.54% tt to 2.46% ff_hot); harvest bench, zcs_residual at every corner
   * - B3
     - The delivery bench used a bare PMOS and its own driver, counted only the VCTL pin and had no leg below 15 mA.
     - hides a fault
     - The bench runs battery_switch and battery_driver with the Y switches and their drivers, a real drain through SBX and the inductor at 13.9, 15 and 33 mA, and meters every pin of the sensor.
     - delivery bench, zcs_residual, zcs_residual_seeds and delivery_peak rows
   * - B5
     - The detector bench stopped on a small timestep at ff_hot and in 8 of 20 samples at tt, and one sample raised FALL_H on a rising pad.
     - stops the run
     - The bench stepped across the starved stages' edges with a 10 us step cap and the default charge tolerance. It now runs with the whole-macro step control (2 us cap, chgtol 3e-16).
     - detector bench at every corner; make detector-seeds over 20 samples at tt (0.02 to 1.80%, no false falling flag, doc/detector_seeds.md); peak bench over 20 samples at tt in CI
   * - W7
     - Each transfer ran about 60 clocks after its end only to release the detector.
     - costs controller energy and simulated clocks
     - The detector holds its own input for 6.6 to 20.2 us after RUN_H rises, timed from its bias current, and the sequencer raises DET_RUN on the first clock of each hold.
     - detector bench, detector_hold; sequencer testbench (one-clock release); harvest bench, clocks printed (206 a period with investment at tt, 321 before)
   * - W8
     - The detector fires after the true peak, once the source current has reversed, which costs energy every period.
     - degrades margin
     - A design choice. With the new fire level it fires 24 to 148 us after the peak over the 20 samples at tt.
     - peak bench (peak_error) and harvest bench

Status
------

The whole-macro benches run the sequencer's gate-level netlist as XSPICE digital primitives. Both periods of the harvest bench and both phases of the startup bench finish at every corner, the ff_hot invested period and startup phase 0 at ss_cold and ff_hot on their second settings, and the ss_hot sequencer energy run on its third (clean-clone CI run of commit 51d7b88). Every pad, LY included, stays within -0.12 V and VSTO + 0.13 V over both harvest periods at every corner, and the sensor opens PBAT within 2.4% of the drain peak. The charge comparator's trip holds over 20 mismatch samples at three corners, and the detector and the sensor hold their rows over 20 samples at tt. The controller at ff_hot (2.08 uW) and the efficiency there (51.5% on the schematics) miss the project's own margins, and the sequencer's leakage at ff_hot its own 100 nA row; all three stand in signoff/pending with the levers tried. The drain bench's two stress runs still take a pad below -0.3 V. The en_drop run at ff_hot stops on the charge comparator's substrate PNP before EN falls. The sequencer testbench covers the R3, S1, T4, V3, V5 and W7 logic in Icarus, and the sequencer netlist matches its Icarus view at all four corners.
