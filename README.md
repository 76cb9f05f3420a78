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

Every figure below comes from a schematic view (no block is drawn yet) and names the run that made it. The whole-macro figures come from the clean-clone `.ci/run` of commit f9e5de5, whose `signoff run -j 3 signoff/harvester.toml` ran harvester/harvest, harvester/startup and harvester/peak at their corners. The block figures come from `signoff sim` or `signoff run` of the named configuration.

### Whole macro

| corner | net, INVEST 0 | net, INVEST 12 | gain | efficiency | controller | zcs residual | lowest pad | highest pad over VSTO | precharge | PB peak |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 16.9 nJ | 34.2 nJ | 2.02 | 65.0% | 0.62 uW | 3.3% | -0.11 V | +0.06 V | 1.43 V | 2.43 V |
| ss_cold | 15.8 nJ | 30.1 nJ | 1.91 | 64.2% | 0.41 uW | 1.9% | -0.11 V | +0.11 V | 1.38 V | 2.34 V |
| ss_hot | 16.7 nJ | 31.1 nJ | 1.87 | 62.3% | 0.45 uW | 0.44% | -0.11 V | +0.13 V | 1.35 V | 2.34 V |
| ff_hot | 11.0 nJ | 31.5 nJ | 2.87 | 53.3% | 2.31 uW | 15.1% | -0.11 V | +0.05 V | 1.60 V | 2.61 V |

Both periods finish on their first settings at every corner. Every pad, LY included, stays within the rails over both periods; the lowest is LX at -0.11 V as DRAIN_N starts, and the highest is LY just after a trip or into DELIVER_N. INVEST is counted from the synchronised trip, so INVEST 12 now holds PINV for about 14.5 clocks, and the precharge and PB peak are higher than with the earlier count. At ff_hot the battery switch opens after the first drain with about 2 mA of a 14 mA peak still flowing, so the zero-current residual is over its 10% bound. This matches the design review's F2, which puts it on the sensor's early-trip current, biased from an rhigh resistor off VCTL; its fix is not built yet. The controller figure is bounded at tt only. At ff_hot it is about 2.3 uW, of which the sequencer's static current (705 nA at 1.32 V, the transistor run) makes about 0.93 uW.

In the peak bench 17 of the 20 samples at tt fire within 5% of the true peak (0.005 to 4.89%), and samples 3, 13 and 16 miss at 5.02%, 5.68% and 6.40% (harvester/peak, schematic). Each miss is the first positive hold, which swings only from 0 to 0.94 V, where the detector fired 242 to 274 us after the peak; the invested hold of the same samples stays under 2.4%. The detector has not changed since the CI run of commit 9d750f3, where all 20 samples gave 0.80 to 4.35%, but the power stage ahead of it in the netlist gained devices, which we take to have changed each sample's mismatch draws (not traced). The row stands in signoff/pending. In the startup bench the worse phase settles the reference within 5% in 73.1 us at tt, 102.0 us at ss_cold, 89.2 us at ss_hot and 49.7 us at ff_hot, and the first drain brings 82.0%, 79.0%, 79.4% and 84.5% of CP's energy into storage (worse phase; harvester/startup, schematic).

The precharge is PB less PA when the clock stops after the dump, and the PB peak is the largest PB less PA before the negative drain. The controller figure counts the control line (VCTL), the core supply at the macro's VDD pin (level shifters and the buffers behind the sequencer's logic view) and the sequencer's own energy from its transistor netlist.

### Blocks

| figure | limit | value | run and view |
| --- | --- | --- | --- |
| detector firing error, one sample | at most 5% | 1.56% tt, 4.50% ss_cold; ff_hot stops on a small timestep | control/detector, schematic |
| detector flags while RUN_H is low, power-up from zero | | 0.052 V tt | control/detector, schematic |
| reference settling after enable | at most 200 us | 47.5 tt, 68.8 ss_cold, 63.9 ss_hot, 34.0 ff_hot us | control/reference, schematic |
| ready flag edge, 10 to 90% | | 1.3 us tt, 0.87 us ff_hot | control/reference, schematic |
| charge comparator trip | 3.22 to 3.30 V | 3.265 tt, 3.2675 ss_cold, 3.250 ss_hot, 3.270 ff_hot V | control/halt, schematic |
| disabled zero-current sensor, uic power-up | at most 1 nA | 0.001 tt, 0.14 ff_hot nA | interface/sensor_idle, schematic |
| zero-current residual at PBAT opening | at most 10% | 2.06% tt to 5.85% ff_hot | interface/delivery, schematic |
| storage current with VDD absent, 3.3 V | at most 1 uA | 5.19 uA ff_hot (missed) | safety/vdd_absent, schematic |
| sequencer energy a clock, static current | | 0.80 pJ and 24.3 nA tt, 0.61 pJ and 2.9 nA ss_cold, 0.61 pJ and 10.4 nA ss_hot, 1.17 pJ and 705 nA ff_hot | harvester/harvest (sequencer run), schematic |
| pads at every commutation in the sequencer's order, LY gaps at 5 to 38 mA and trips at ±1.4 mA, apart from the two runs below | -0.3 V to VSTO + 0.3 V | -0.13 V to VSTO + 0.26 V at every corner | power/drain, schematic |
| the same, drain of PA from 2.7 V (2.4 V at ss) | -0.3 V | PB -0.45 V tt, -0.48 V ss_cold, -0.50 V ss_hot, -0.19 V ff_hot (missed at three corners) | power/drain, schematic |
| the same, 37 mA into DUMP | -0.3 V | LY -0.06 V tt, -0.28 V ss_cold, -0.42 V ss_hot (missed), -0.07 V ff_hot | power/drain, schematic |
| LY after a trip, NY path and PINV path | at most VSTO + 0.3 V | VSTO + 0.15 V ss_cold worst, VSTO + 0.04 V | power/drain, schematic |
| LY into a delivery, 5 to 38 mA | at most VSTO + 0.3 V | VSTO + 0.26 V ss_hot worst (33 mA into DELIVER_N) | power/drain, schematic |
| dump current when SBX opens | | -0.33 mA tt, -0.20 ss_cold, -0.11 ss_hot, -0.45 ff_hot, towards PB | power/drain, schematic |
| watchdog, PBAT and PINV timed separately | 1.5 to 3 us | 2.02 us tt, 3.07 us ss_cold (missed), 2.61 us ss_hot; no value at ff_hot | power/supervisor, schematic |
| sequencer logic views, XSPICE against Icarus | 0 mismatches | 0 in 75,488 samples tt | interface/sequencer_views |

### CPU time

| bench | CPU | budget | note |
| --- | --- | --- | --- |
| harvest (two periods and the sequencer run, side by side) | 30.9 min at tt, 32.0 min at ss_cold, 30.6 min at ss_hot and 28.4 min at ff_hot, every run on its first attempt, in the CI run named above. One INVEST 12 period at tt alone, before the storage-domain commutations: 9.5 min, 38,811 time points (7,558 rejected) and 123,341 Newton iterations, run by hand | about 10 min an INVEST case | the sequencer's transistor run adds about 9 min at each corner; the step control follows starved stages (chgtol 3e-16), and with reltol 1e-3 the same period stopped at 107 us on the charge comparator |
| startup (two phases side by side) | 12.1 min at tt, 12.9 min at ss_cold, 11.5 min at ss_hot and 12.0 min at ff_hot in the CI run, every run on its first attempt | about 5 min a phase | slightly over budget |
| peak (one sample) | 56 to 89 s in the CI run | about 90 s a sample | 20 samples at tt |
| detector | 37 s | | control configuration |
| reference | 3 s | | control configuration |
| halt | 33 s | | control configuration |
| delivery | 39 s | | interface configuration (tt) |
| sensor_idle | 2.5 s | | interface configuration |
| sequencer_views | 64 s | | interface configuration (tt) |
| sequencer_netlist | about 23 min | 5 min limit | times out in CI, see signoff/pending |
| switch, drain, supervisor | 6 s, 190 to 230 s a corner, 7 s | | power configuration; the drain bench runs 18 transients a corner |
| vdd_absent, en_drop, clock_stop | up to the 5-minute limit each, at ff_hot | | safety configuration |

CI runs the harvester configuration on a third of the cores, because each whole-macro command bench runs up to three ngspice processes. Its CPU time is printed at the end of .ci/run. The clean-clone .ci/run of commit f9e5de5 took 49 minutes on 8 cores and 232 minutes of CPU, against 276 minutes for commit 9d750f3, most of it in the harvester configuration's whole-macro runs. That is still over the 200 minutes of CPU that a 2-core machine could finish within CI's 120 minutes.

## Commutations

Every change of the bridge is made in the storage domain, inside the switch drivers, so that no pad leaves the rails while the sequencer's clock and synchroniser catch up.

- Into each delivery, NX closes a clock before the Y switches open, and PBAT is requested in that same clock. PBAT's driver is then armed and closes PBAT at full strength as soon as LY has swung up, through a last pull-down gated by LY. A weak path behind the interlock on the Y gates closes it in tens of nanoseconds if LY cannot swing.
- When the zero-current sensor trips, PBAT opens without the clock. After DELIVER_P with INVEST above 0, PINV (requested from the second clock of the delivery) takes LY over at the same trip, and INVEST is counted from the synchronised trip. After DELIVER_N, or DELIVER_P with INVEST 0, NY clamps LY to ground at the trip. Its interlock against PBAT_G and PINV_G sits in its last stage, so NY holds LY while PBAT's gate is still rising.
- At INVEST into DUMP, SAY and NY are requested a clock before PINV opens, and SAY closes at full strength once LY has swung down. SBX then closes, NX and SAX open a clock later, and the dump runs QUARTER - 2 clocks, so its current still flows towards PB when SBX opens. NX closes a clock after that.
- The watchdog times PBAT and PINV separately, because the handover at the trip joins their closures.

## How the whole-macro figures are made

The harvest and startup benches are command benches (benches/harvest.py and benches/startup.py). Each writes its decks into the run folder that signoff gives it, each deck starting with the corner's header and the leaf cells ($SIGNOFF_HEADER and $SIGNOFF_NETLIST), and runs them side by side in ngspice, one thread each.

- The whole macro runs on transistors, except the sequencer, whose synthesized gate-level netlist (the one the flow places) runs as XSPICE digital primitives, one to four for each kit cell (rtl/xspice_view.py writes build/sequencer_xspice.sp). Bridges at half the core supply carry its inputs, and each output reaches its level shifter through one kit buffer on transistors. An earlier view ran the same netlist in Icarus through d_cosim (benches/sequencer_icarus.sp), which cannot take back a time step that ngspice rejects. The netlist bench still compares the Icarus view with the transistor netlist, and the sequencer_views bench compares the two views (`make views`).
- The harvest bench runs one period with INVEST 0 and one with INVEST 12. Each starts from zero with the supplies ramping, and its window opens 20 us ahead of the first positive-peak drain and lasts 3.5 ms. The run stops at the end of the window. Energy into storage and the control draw are read across 1 mohm ammeters in the storage and control lines.
- The sequencer's logic view draws nothing, so its own energy comes from its transistor netlist alone at the same corner (benches/sequencer_energy.sp): the energy of ten counting clocks and the static current with the clock stopped. The bench scales them by the clocks counted in each window and the window's length, and adds them to the control draw. Net energy is the energy into storage less that total, and the controller power is the total over the window.
- A whole-macro run that stops on a small timestep is repeated with the step capped at 1 us in place of 2 us, then with chgtol 2e-16 and vntol 10 uV, where the stop often moves, and last with trapezoidal integration, which agreed with gear within 0.1% on the energies of a period where both finished (the design note on the trapezoidal attempt). The bench prints which attempt gave its figures, and every attempt's log stays in the run folder.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with its Icarus co-simulation library (ivlng), xschem, Yosys, Icarus Verilog, Python 3 with pytest, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

```
make harvest     # builds the netlists and both logic views, and runs the harvest bench at tt
make views       # compares the XSPICE and Icarus views of the sequencer at tt
make test        # builds and runs the tests
```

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
| EN | input | core | low resets the sequencer and holds SAFE |
| INVEST[3:0] | input | core | investment time in clocks of 62.5 ns, codes above 12 act as 12, 0 turns investment off |
| QUARTER[5:0] | input | core | LC quarter period in clocks |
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
| doc/ | design review and design notes |
