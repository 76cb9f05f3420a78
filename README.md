# tinypiezoharvest

An energy-investing piezoelectric harvester macro on IHP SG13G2 for a microcontroller chip. It charges the chip's storage node from a vibrating cantilever through one off-chip inductor. At each voltage peak an H-bridge of sg13_hv switches drains the transducer capacitance into the inductor and a battery switch empties the inductor into storage. After the positive-peak drain the macro invests storage energy and precharges the transducer negative, so the next half cycle swings further and its drain returns more than was invested. Every pad stays between ground and storage because the grounded pad is always the low one and the free pad always rises.

The controller is built from duty-cycled comparators (a differentiator peak detector, a zero-current sensor across the battery switch and a charge comparator that halts harvesting at 3.3 V), a beta-multiplier reference, a supervisor and a SystemVerilog phase sequencer clocked at 16 MHz only during transfers.

```
          PA ───┬── SAX ───┐                  ┌── PBAT (battery switch) ── VSTO
   CP ∥ iPZ     │          LX ══ L 100uH ══ LY├── PINV (investment) ────── VSTO
          PB ───┼── SBX ───┘    3.4 ohm       ├── SAY ── PA
                │               NX to VSS     ├── SBY ── PB
                │                             └── NY to VSS
   peak_detector (PA, PB)   zero_current_sensor (LY, VSTO)   charge_comparator (VSTO)
          │                        │                                │
   level_down ─────────── sequencer (VDD 1.2 V, CLK 16 MHz) ─────── level_up
                                   │                                    │
            bias_reference ── supervisor (VDD present, EN, watchdog) ── gate drivers from VCTL
```

## Results

Every figure below comes from a schematic view (no block is drawn yet) and names the run that made it. The whole-macro figures come from the clean-clone `.ci/run` of commit 8692370, whose `signoff run -j 3 signoff/harvester.toml` ran harvester/harvest, harvester/startup and harvester/peak at their corners. The block figures come from `signoff sim` or `signoff run` of the named configuration on the same cells, by hand where a row says so.

### Whole macro

| corner | net, INVEST 0 | net, INVEST 12 | gain | efficiency, INVEST 12 | controller | zcs residual | lowest pad | highest pad over VSTO | precharge | PB peak | clocks, INVEST 12 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 17.5 nJ | 35.7 nJ | 2.05 | 63.5% | 0.63 uW | 1.18% | -0.11 V | +0.05 V | 1.52 V | 2.53 V | 206 |
| ss_cold | 16.4 nJ | 31.2 nJ | 1.91 | 64.5% | 0.42 uW | 2.37% | -0.11 V | +0.11 V | 1.37 V | 2.34 V | 207 |
| ss_hot | 17.3 nJ | 32.2 nJ | 1.87 | 62.5% | 0.45 uW | 2.32% | -0.11 V | +0.13 V | 1.34 V | 2.34 V | 207 |
| ff_hot | 10.8 nJ | 31.2 nJ | 2.89 | 51.4% | 2.09 uW | 0.93% | -0.11 V | +0.05 V | 1.73 V | 2.72 V | 202 |

Both periods finish on their first settings at tt and ss_hot, and on the second (1 us step cap) at ss_cold and ff_hot. The sequencer's energy run finishes on its first settings at every corner. Against the run of commit 51d7b88, before the safe-entry cell, the table moved only in its last digit: the ss_cold net energy with investment (31.3 nJ then) and PB peak (2.35 V), the ss_hot gain (1.86) and efficiency (62.6%), and the ff_hot efficiency (51.5%), controller (2.08 uW) and residual (0.94%). Every pad, LY included, stays within the rails over both periods. The zero-current sensor now opens PBAT within 2.4% of the drain peak at every corner, so each investment starts at the current's zero and runs its whole INVEST time. That raises the precharge, and the source then delivers more energy, so the efficiency fell by 1.5 points at tt and 1.8 points at ff_hot while the net energy rose at three corners. The detector holds its own input after each transfer, so a period with investment runs about 205 clocks in place of about 320.

The controller is 2.09 uW at ff_hot, over the specification's 1.2 uW that holds at tt, and the efficiency there with INVEST 12 is 51.4%, 1.4 points over the specification's bound before any cell is drawn and under the 57% that we hold on the schematics. With investment off the efficiency at ff_hot is 47.9%, under the specification's 50% (10.78 nJ net of 22.52 nJ from the source). Of the 7.3 nJ that the controller draws in the ff_hot period, the sequencer's leakage with the clock stopped makes 3.3 nJ (724 nA at 1.32 V, from its transistor run). Of the rest, about 1.0 nJ is VCTL's idle draw in the holds and about 2.4 nJ the drivers' switching, mostly the switches' gate charge (the control draw less the idle currents, an estimate). The levers taken so far, and what each gave at ff_hot:

| lever | controller at ff_hot | run |
| --- | --- | --- |
| SBX's PMOS well moved from VCTL to VSTO | about -0.35 uW, with no change of net energy, because its junction leakage now leaves storage instead of the control line | operating point of the power stage in HOLD_P (design note on the controller draw at ff_hot) |
| detector hold in the storage domain, one-clock release | 115 fewer clocks a period, about -0.04 uW | clocks counted by the harvest bench, times about 1.1 pJ a clock |
| longer core devices in the level shifters | core leakage up by 2.7 nA a pair, so not kept | level_shift bench |
| zero-current sensor biased from rppd, replica of PBAT | sensor 36.0 uA in place of 24.9 uA while enabled | delivery bench |

Together with the new charge comparator (about +0.04 uW) they moved ff_hot from 2.31 uW and 53.3% (CI run of commit 3c8aa75) to 2.08 uW and 51.5%. The efficiency fell because every investment now starts at the current's zero, so the source delivered 1.6 nJ more, while the net energy fell by 0.3 nJ.

What remains is the sequencer's leakage, which the kit's standard cells (one threshold flavour, no power-gating or retention cells) cannot cut by synthesis, and the switches' gate charge at 3.2 V of storage. Both need a change of the plan (a retention or power-gated sequencer, or a lower gate drive), and they stand in signoff/pending with their figures.

In the startup bench the worse phase settles the reference within 5% in 75.9 us at tt, 105.5 us at ss_cold, 91.5 us at ss_hot and 52.1 us at ff_hot, and the first drain brings 81.4%, 79.3%, 79.1% and 81.5% of CP's energy into storage. Phase 0 finished on its third settings at tt and its second at ss_cold, and phase 180 on its second at ff_hot. The ff_hot stop named the charge comparator's substrate PNP, which was static there, so the name was stale (design note on the whole-macro stops named Q1).

In the peak bench all 20 mismatch samples at tt fire within 0.16 to 2.38% of the true peak (0.05 to 1.89% before the safe-entry cell's sensors and soft switches loaded the pads). A run by hand of the same detector before SBX's well moved fired 24 to 148 us after the peak.

The precharge is PB less PA when the clock stops after the dump, and the PB peak is the largest PB less PA before the negative drain. The controller figure counts the control line (VCTL), the core supply at the macro's VDD pin (level shifters and the buffers behind the sequencer's logic view) and the sequencer's own energy from its transistor netlist. The buffers stand in for the sequencer's output cells, which its transistor run already counts, so the figure is high by about 0.07 uW at ff_hot.

### Blocks

| figure | limit | value | run and view |
| --- | --- | --- | --- |
| detector firing error, one sample | at most 5% | 0.56% tt, 3.37% ss_cold, 0.94% ss_hot, 0.85% ff_hot | control/detector, schematic |
| detector firing error, 20 mismatch samples at tt | at most 5% | 0.02 to 1.80%, no false falling flag | make detector-seeds (doc/detector_seeds.md), schematic |
| detector input hold after RUN_H rises | at least 3.75 us | 12.8 tt, 20.2 ss_cold, 12.7 ss_hot, 6.6 ff_hot us | control/detector, schematic |
| reference settling after enable | at most 200 us | 47.5 tt, 68.8 ss_cold, 63.9 ss_hot, 34.0 ff_hot us | control/reference, schematic |
| charge comparator trip | 3.22 to 3.30 V | 3.2581 tt, 3.2647 ss_cold, 3.2666 ss_hot, 3.2497 ff_hot V | control/halt, schematic |
| charge comparator trip, 20 mismatch samples at tt, ss_hot and ff_hot | 3.22 to 3.30 V | 3.2356 to 3.2797 V, sigma 7.1 to 7.5 mV | control/halt, schematic |
| disabled zero-current sensor, uic power-up | at most 1 nA | 0.0009 tt, 0.104 ff_hot nA | interface/sensor_idle, schematic |
| zero-current residual at PBAT opening, worst of 13.9, 15 and 33 mA | at most 10% | 0.54% tt, 1.95% ss_cold, 2.03% ss_hot, 2.46% ff_hot | interface/delivery, schematic |
| the same, 20 mismatch samples at tt | at most 10% | 0.19 to 1.28% | interface/delivery, schematic |
| sequencer netlist against its Icarus view | 0 mismatches | 0 at ss_hot; 0 at tt, ss_cold and ff_hot (doc/sequencer_corners.md) | interface/sequencer_netlist, schematic |
| storage current with VDD absent, 3.3 V | at most 1 uA | 5.20 uA ff_hot (missed) | safety/vdd_absent, schematic, signoff run of commit 09dd94d |
| clock cut in INVEST at ff_hot: inductor current, FAULT, pads | at most 100 mA, raised, -0.3 V to VSTO + 0.3 V | 39.7 mA, raised, -0.015 V to VSTO - 0.016 V | safety/clock_stop, schematic, signoff run of commit 09dd94d |
| sequencer energy a clock, static current | static at most 100 nA | 0.72 pJ and 25.0 nA tt, 0.55 pJ and 3.1 nA ss_cold, 0.55 pJ and 10.8 nA ss_hot, 1.06 pJ and 724 nA ff_hot (missed) | harvester/harvest (sequencer run), schematic, CI run of commit 8692370 |
| pads at every commutation in the sequencer's order, LY gaps at 5 to 38 mA and trips at ±1.4 mA, apart from the two runs below | -0.3 V to VSTO + 0.3 V | -0.16 V to VSTO + 0.26 V at every corner (-0.154 V at ff_hot, where it was -0.13 V before the safe-entry cell) | power/drain, schematic, CI run of commit 8692370 |
| the same, drain of PA from 2.7 V (2.4 V at ss) | -0.3 V | PB -0.45 V tt, -0.48 V ss_cold, -0.50 V ss_hot, -0.19 V ff_hot (missed at three corners) | power/drain, schematic, CI run of commit 8692370 |
| the same, 37 mA into DUMP | -0.3 V | LY -0.06 V tt, -0.28 V ss_cold, -0.42 V ss_hot (missed), -0.07 V ff_hot | power/drain, schematic |
| watchdog, PBAT and PINV timed separately | 1.5 to 3 us | 2.02 us tt, 3.10 us ss_cold (missed), 2.64 us ss_hot; no value at ff_hot | power/supervisor, schematic, CI run of commit 51d7b88 |
| SAFE entry in either hold with the free pad charged and at three points of a drain: lowest and highest pad, entry time | -0.3 V to VSTO + 0.3 V, at most 300 us | -0.129 V and VSTO + 0.083 V, 110.6 us tt; -0.113 V and VSTO + 0.036 V, 125.6 us ss_cold; -0.132 V and VSTO + 0.064 V, 152.7 us ss_hot; -0.147 V and VSTO - 0.380 V, 89.2 us ff_hot | power/safe_entry, schematic, CI run of commit 8692370 |
| EN falling in HOLD_N in the whole macro, PB charged, the requests through the supervisor, the SAFE core shifter, the sequencer with its transistor reset delay and the request shifters: lowest and highest pad, entry time | -0.3 V to VSTO + 0.3 V, at most 300 us | -0.039 V and VSTO - 0.76 V, 95.2 us tt; -0.033 V and VSTO - 0.65 V, 110.0 us ss_cold; -0.047 V and VSTO - 1.05 V, 82.4 us ff_hot; ss_hot not run by hand | safety/hold_entry, schematic, signoff sim by hand at tt, ss_cold and ff_hot |
| SAFE held after EN returns while the entry is not over | SAFE_H at least 2.0 V | held at tt, ss_cold and ss_hot; no value at ff_hot, as for every supervisor row there | power/supervisor, schematic, CI run of commit 8692370 |
| sequencer logic views, XSPICE against Icarus | 0 mismatches | 0 at tt | interface/sequencer_views, CI run of commit 51d7b88 |

The drain, supervisor, delivery, halt, detector and sequencer rows were also met or missed as listed in the clean-clone CI run of commit 8692370. The drain bench's operating point now converges at ss_cold (design note on the safe-entry cell's simulation cost). `make crossings` runs each block's shortest benches at the crossings of the specification's ranges and writes doc/crossings.md.

### CPU time

CI must finish within 200 minutes of CPU, so that a 2-core machine stays within CI's 120 minutes. The clean-clone `.ci/run` of commit 8692370 took 220.0 minutes of CPU (printed at its end) and 59 minutes on 8 cores, over that bound and listed in signoff/pending (155.1 minutes for commit 49c2637, before the safe-entry cell, whose devices every whole-macro run and the drain bench now carry; design note on its simulation cost). The figures below come from that run, where the bench prints its own CPU time as cpu_s, and from runs by hand where it does not.

| bench | CPU | runs in CI | note |
| --- | --- | --- | --- |
| harvest (two periods and the sequencer run, side by side) | 18.1 min tt, 22.2 min ss_cold, 18.1 min ss_hot, 23.4 min ff_hot | 4 | both periods needed their second settings at ss_cold and ff_hot |
| startup (two phases side by side) | 12.6 min tt, 12.3 min ss_cold, 10.4 min ss_hot, 10.5 min ff_hot | 4 | phase 0 needed its third settings at tt and its second at ss_cold, phase 180 its second at ff_hot |
| peak (one sample) | 81 to 103 s, 29.8 min for the 20 | 20 | |
| sequencer_netlist | 11.4 min at ss_hot; 11.5 tt, 11.1 ss_cold, 10.6 ff_hot in make sequencer-corners (before the reset change) | 1 | 38 clocks on transistors with a 10 ns step cap |
| drain | 198 to 251 s | 4 | 18 transients a corner |
| halt | 10 to 12 s, by hand | 4 and 60 samples | |
| detector | 40 s, by hand | 4 | 20 samples in make detector-seeds |
| delivery | 18 s, by hand | 4 and 20 samples | |
| sequencer_views | 16 s, by hand | 1 | |
| safe_entry | 72 to 81 s | 4 | six transients of 310 us a corner |
| reference, level_shift, sensor_idle, switch, supervisor | under 5 s each | 4 each | |
| vdd_absent, clock_stop | 71 s and 233 s | 1 each, at ff_hot | |
| en_drop | 162 s | 1, at ff_hot | its first leg stops at 0.808 ms, before its trigger |

CI runs the harvester configuration on a third of the cores, because each whole-macro command bench runs up to three ngspice processes.

## Commutations

Every change of the bridge is made in the storage domain, inside the switch drivers, so that no pad leaves the rails while the sequencer's clock and synchroniser catch up.

- Into each delivery, NX closes a clock before the Y switches open, and PBAT is requested in that same clock. PBAT's driver is then armed and closes PBAT at full strength as soon as LY has swung up, through a last pull-down gated by LY. A weak path behind the interlock on the Y gates closes it in tens of nanoseconds if LY cannot swing.
- When the zero-current sensor trips, PBAT opens without the clock. After DELIVER_P with INVEST above 0, PINV (requested from the second clock of the delivery) takes LY over at the same trip, and INVEST is counted from the synchronised trip. After DELIVER_N, or DELIVER_P with INVEST 0, NY clamps LY to ground at the trip. Its interlock against PBAT_G and PINV_G sits in its last stage, so NY holds LY while PBAT's gate is still rising.
- At INVEST into DUMP, SAY and NY are requested a clock before PINV opens, and SAY closes at full strength once LY has swung down. SBX then closes, NX and SAX open a clock later, and the dump runs QUARTER - 2 clocks, so its current still flows towards PB when SBX opens. NX closes a clock after that.
- The watchdog times PBAT and PINV separately, because the handover at the trip joins their closures.

## Safe state

The supervisor forces SAFE_H while VDD is absent, while EN is low, until the reference is ready, and after a watchdog trip. The safe_entry cell then takes the four pad switches and NX from the sequencer, in the storage domain, through transmission gates that add almost no delay to the requests in normal operation. Once its select has passed them to its own states, the cell raises SAFE_TAKEN_H, and only that resets the sequencer, through its core shifter. The sequencer's reset pattern, which requests SBY whatever state it interrupts, therefore reaches the transmission gates only after they have shut it out, however fast the logic is:

- A pad is grounded while its Y switch and NY, or its X switch and NX, are closed. The cell reads this from the switch gates, not from the requests, so the level shifters' state with VDD absent plays no part.
- The grounded pad's two switches close at once. A closed X switch of the free pad stays closed until the grounded pad's X gate is high, and NX closes only once the free pad's X gate is low, so the inductor current is caught at LX through the grounded pad and the transducer is never shorted to ground (design note on the order at LX). NY, PBAT and PINV keep their own drivers' SAFE inputs.
- Both pads are discharged to ground through NMOS switches of about 0.9 kohm. A common-gate sensor on each pad, biased from a long PMOS until both pads are grounded, reports the pad below about 0.1 V (75 to 106 mV over the four corners), and only then do the free pad's NMOS halves close. Once closed, the pad reads as grounded, which keeps them closed.
- ENTRY_DONE_H rises when both pads are grounded. SAFE_H is released only after that, with VDD present, EN high and the reference ready, and the sequencer starts in HOLD_P.

With the free pad at up to 2.6 V on 22 nF the entry takes 89 to 153 us (power/safe_entry, schematic). With EN falling in HOLD_N in the whole macro, PB at about 1.9 V and the sequencer's own reset pattern arriving through its shifters, the pads stay between -0.047 V and VSTO - 0.65 V and the entry takes 82 to 110 us (safety/hold_entry, schematic, signoff sim by hand at tt, ss_cold and ff_hot).

## How the whole-macro figures are made

The harvest and startup benches are command benches (benches/harvest.py and benches/startup.py). Each writes its decks into the run folder that signoff gives it, each deck starting with the corner's header and the leaf cells ($SIGNOFF_HEADER and $SIGNOFF_NETLIST), and runs them side by side in ngspice, one thread each.

- The whole macro runs on transistors, except the sequencer, whose synthesized gate-level netlist (the one the flow places) runs as XSPICE digital primitives, one to four for each kit cell (rtl/xspice_view.py writes build/sequencer_xspice.sp). Bridges at half the core supply carry its inputs, and each output reaches its level shifter through one kit buffer on transistors. An earlier view ran the same netlist in Icarus through d_cosim (benches/sequencer_icarus.sp), which cannot take back a time step that ngspice rejects. The netlist bench still compares the Icarus view with the transistor netlist, and the sequencer_views bench compares the two views (`make views`).
- The harvest bench runs one period with INVEST 0 and one with INVEST 12. Each starts from zero with the supplies ramping, and its window opens 20 us ahead of the first positive-peak drain and lasts 3.5 ms. The run stops at the end of the window. Energy into storage and the control draw are read across 1 mohm ammeters in the storage and control lines.
- The sequencer's logic view draws nothing, so its own energy comes from its transistor netlist alone at the same corner (benches/sequencer_energy.sp): the energy of ten counting clocks and the static current with the clock stopped. The bench scales them by the clocks counted in each window and the window's length, and adds them to the control draw. Net energy is the energy into storage less that total, and the controller power is the total over the window.
- The hold_entry bench (benches/hold_entry.py) runs the whole macro with INVEST 12 and pulls EN low 0.67 ms after the first positive-peak drain begins. Its view of the sequencer (benches/fixture_late_reset.sp) passes SAFE to the logic late by the difference between the transistor netlist's delay from SAFE to the reset pattern's SBY request and the XSPICE view's own: 198 ps at tt, 544 ps at ss_cold and ss_hot, 38 ps at ff_hot (runs by hand on a copy of the sequencer netlist bench with SAFE raised again in HOLD_N; the ss_hot transistor run stopped on a small timestep, so ss_hot takes ss_cold's figure). The other whole-macro benches run the plain view.
- A whole-macro run that stops on a small timestep is repeated with the step capped at 1 us in place of 2 us, then with chgtol 2e-16 and vntol 10 uV, where the stop often moves, then with trapezoidal integration, which agreed with gear within 0.1% on the energies of a period where both finished (the design note on the trapezoidal attempt), then with gmin 1e-14 and last with the step capped at 0.5 us (design note on the power-up stop at 16.2 us). The bench prints which attempt gave its figures, and every attempt's log stays in the run folder.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with its Icarus co-simulation library (ivlng), xschem, Yosys, Icarus Verilog, Python 3 with pytest, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

```
make harvest     # builds the netlists and both logic views, and runs the harvest bench at tt
make views       # compares the XSPICE and Icarus views of the sequencer at tt
make test        # builds and runs the tests
```

Three longer runs are make targets outside CI, each writing its figures, failures too, into doc/: `make sequencer-corners` (the sequencer netlist at tt, ss_cold and ff_hot, doc/sequencer_corners.md), `make detector-seeds` (the detector bench over 20 mismatch samples, doc/detector_seeds.md) and `make crossings` (each block's shortest benches at the crossings of the specification's ranges, doc/crossings.md).

CI runs `bash .ci/run`, which builds everything, runs `make test`, runs `signoff run` on every configuration in signoff/, prints signoff/pending and the CPU time of the whole run.

## Ports

| pin | direction | domain | function |
| --- | --- | --- | --- |
| PA, PB | analog | pad | transducer terminals |
| LX, LY | analog | pad | inductor terminals |
| VSTO | supply | storage | battery and investment switch source |
| VCTL | supply | storage | reference, comparators, supervisor, shifters and drivers; joined to VSTO on the chip |
| VDD, VSS | supply | core | 1.2 V logic supply and ground |
| CLK | input | core | 16 MHz, needed only while CLK_REQ is high |
| CLK_REQ | output | core | clock request |
| EN | input | core | low holds SAFE, which resets the sequencer. EN must be low while VSTO and VDD come up, and rise only after both have settled. The reference's start-up is armed while EN is low and started by EN's rising edge, and with EN held high through a slow storage ramp the reference can stay off (it did at all four corners with EN_H tied to a 3 ms ramp of VCTL, bias_reference schematic, run by hand), so the macro holds SAFE and does not harvest. |
| INVEST[3:0] | input | core | investment time in clocks of 62.5 ns, codes above 12 act as 12, 0 turns investment off |
| QUARTER[5:0] | input | core | LC quarter period in clocks, rounded up: 38 for 22 nF and 100 uH. The dump ends QUARTER - 2 clocks in, and a code one clock short (37 there) lets LX rise above storage at the end of each dump. Codes 0 and 1 are not usable. |
| FULL, FAULT | output | core | storage at the halt threshold; watchdog trip |

## Tree

| folder | contents |
| --- | --- |
| cells/ | xschem leaf cells |
| spice/ | power_stage, controller and harvester, hand-written SPICE above the leaf cells |
| rtl/ | phase sequencer, its synthesis script, the XSPICE view writer and the cell-model copier for the Icarus view |
| benches/ | ngspice testbenches and the command benches that run the whole macro |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | pytest tests |
| doc/ | design review, design notes and the records of the make targets above |
