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

Every figure below comes from a schematic view (no block is drawn yet) and names the run that made it. The whole-macro figures come from one `signoff run -j 3 signoff/harvester.toml` in this tree (its harvest, peak and startup benches; some startup runs had not finished when the figures were taken), whose per-corner logs signoff leaves in build/signoff/harvester/spec/. The block figures come from `signoff sim` or `signoff run` of the named configuration.

### Whole macro

| corner | net, INVEST 0 | net, INVEST 12 | gain | efficiency | controller | zcs residual | lowest pad | highest pad over VSTO | precharge | PB peak |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | not measured | not measured | | | | | | | | |
| ss_cold | 16.0 nJ | 28.7 nJ | 1.79 | 69% | 0.40 uW | 2.6% | -0.61 V | -0.34 V | 1.10 V | 2.06 V |
| ss_hot | 16.9 nJ | 29.7 nJ | 1.76 | 66% | 0.44 uW | 1.0% | -0.62 V | -0.32 V | 1.09 V | 2.08 V |
| ff_hot | not measured | not measured | | | | | | | | |

At tt the INVEST 0 period stops with timestep too small in every attempt, at the start of DRAIN_N (where PA is pulled to a junction below ground, as the design note on pads driven below ground at three commutations describes) or at the end of DELIVER_N, so the bench gives no figure there and harvest_typical is not met yet. At ff_hot the INVEST 12 period stops in every attempt at INVEST or its change into the dump. A development run at tt with the sequencer netlist before its dump join (`signoff sim signoff/harvester.toml harvest --corner tt`, schematic) finished the invested period with 35.0 nJ into storage, 1.78 nJ drawn by the control line and the macro's VDD pin, 49.3 nJ from the source, a precharge of 1.25 V, a PB peak of 2.25 V and a zero-current residual of 3.7%, while its INVEST 0 period stopped at 3.944 ms.

In the peak bench 19 of the 20 samples at tt give a firing error of 0.80 to 4.35%, and sample 2 stops with timestep too small at 3.34 ms (harvester/peak, schematic). In the startup bench (same run) phase 0 settles the reference in 87.6 us at tt, 120.9 us at ss_cold and 93.4 us at ss_hot, and its first drain brings 84.4%, 82.4% and 82.1% of CP's energy into storage. At ss_cold the phase 180 run meets a time reversal of the Icarus view (a rejected step that d_cosim cannot take back) at 346.8 us, and its repeat stops there on a small timestep, and at ff_hot both phases stop before their first drain in both attempts. In an earlier run at tt phase 180 drained 85.3% of its first peak.

The precharge is PB less PA when the clock stops after the dump, and the PB peak is the largest PB less PA before the negative drain. The controller figure counts the control line (VCTL), the core supply at the macro's VDD pin (level shifters and the buffers behind the Icarus view) and the sequencer's own energy from its transistor netlist.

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
| sequencer energy a clock, static current | | 0.77 pJ and 22.4 nA tt, 0.59 pJ and 2.7 nA ss_cold, 0.59 pJ and 9.7 nA ss_hot | harvester/harvest (sequencer run), schematic |

### CPU time

| bench | CPU | budget | note |
| --- | --- | --- | --- |
| harvest (two periods and the sequencer run, side by side) | 48 min at ss_hot with every run finishing at its first attempt, 67 min at ss_cold with one repeated run (the repeat of a stopped run is where most of the time goes) | about 10 min an INVEST case | over budget: the step control follows starved stages (chgtol 3e-16), and a run that stops is repeated |
| startup (two phases side by side) | about 12 min a phase | about 5 min a phase | over budget for the same reasons |
| peak (one sample) | about 120 s | about 90 s a sample | over budget, 20 samples at tt |
| detector | 37 s | | control configuration |
| reference | 3 s | | control configuration |
| halt | 33 s | | control configuration |
| delivery | 39 s | | interface configuration (tt) |
| sensor_idle | 2.5 s | | interface configuration |
| sequencer_netlist | about 23 min | 5 min limit | times out in CI, see signoff/pending |
| switch, drain, supervisor | 6, 82, 7 s | | power configuration, from the first cut |
| vdd_absent, en_drop, clock_stop | up to the 5-minute limit each, at ff_hot | | safety configuration |

CI runs the harvester configuration on a third of the cores, because each whole-macro command bench runs up to three ngspice processes. Its CPU time is printed at the end of .ci/run. The whole run is over the 200 minutes of CPU that a 2-core machine could finish within CI's 120 minutes.

## How the whole-macro figures are made

The harvest and startup benches are command benches (benches/harvest.py and benches/startup.py). Each writes its decks into the run folder that signoff gives it, each deck starting with the corner's header and the leaf cells ($SIGNOFF_HEADER and $SIGNOFF_NETLIST), and runs them side by side in ngspice, one thread each.

- The whole macro runs on transistors, except the sequencer, whose synthesized gate-level netlist (the one the flow places) runs in Icarus through d_cosim. Bridges at half the core supply carry its inputs, and each output reaches its level shifter through one kit buffer on transistors (benches/sequencer_icarus.sp).
- The harvest bench runs one period with INVEST 0 and one with INVEST 12. Each starts from zero with the supplies ramping, and its window opens 20 us ahead of the first positive-peak drain and lasts 3.5 ms. The run stops at the end of the window. Energy into storage and the control draw are read across 1 mohm ammeters in the storage and control lines.
- The sequencer in Icarus draws nothing, so its own energy comes from its transistor netlist alone at the same corner (benches/sequencer_energy.sp): the energy of ten counting clocks and the static current with the clock stopped. The bench scales them by the clocks counted in each window and the window's length, and adds them to the control draw. Net energy is the energy into storage less that total, and the controller power is the total over the window.
- A whole-macro run that stops on a small timestep is repeated once with chgtol 2e-16 and vntol 10 uV, where the stop often moves. The bench prints which attempt gave its figures, and every attempt's log stays in the run folder.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with its Icarus co-simulation library (ivlng), xschem, Yosys, Icarus Verilog, Python 3 with pytest, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

```
make harvest     # builds the netlists and the Icarus image, and runs the harvest bench at tt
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
| rtl/ | phase sequencer, its synthesis script and the cell-model copier for the Icarus view |
| benches/ | ngspice testbenches and the command benches that run the whole macro |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | pytest tests |
| doc/ | design review and design notes |
