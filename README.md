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

The harvest and startup benches do not finish within their run limits, and in the peak bench, which runs to its end, the detector does not fire yet. No figure of the specification's binding rows is measured. Every such row stands in signoff/pending with its reason. The block figures below come from the blocks' own benches on schematics at tt, run with `signoff sim` in this tree (the configuration and bench are named in the last column).

| figure | limit | value | run and view |
| --- | --- | --- | --- |
| net energy per period with investment (harvest_typical) | at least 20 nJ | not measured | harvest, schematic, tt: stopped at its 12-minute limit |
| switch on-resistance, SAX worst / SBX worst / PBAT | own bounds 5 / 3 / 2.5 ohm | 1.55 / 1.35 / 1.37 ohm | power/switch, schematic, tt |
| residual CP voltage after a drain, QUARTER 37 / 38 | | 52 / 12 mV | power/drain, schematic, tt |
| energy delivered from 11 nJ on CP, QUARTER 38 | | 9.55 nJ | power/drain, schematic, tt |
| watchdog time | 1.5 to 3 us | 2.07 us | power/supervisor, schematic, tt |
| reference settling after enable | at most 200 us | 54 us | control/reference, schematic, tt |
| detector firing error, one seed | at most 5% | 1.56% | control/detector, schematic, tt |
| charge comparator trip | 3.22 to 3.30 V | 3.2475 V | control/halt, schematic, tt |
| zero-current residual at PBAT opening | at most 10% | 2.0% | interface/delivery, schematic, tt |
| level_up delay | at most 20 ns | 1.8 ns | interface/level_shift, schematic, tt |

CPU time at tt, one run each: switch 6 s, drain 82 s, supervisor 7 s, reference 2 s, detector 22 s, halt 32 s, level_shift 6 s, delivery 45 s. The harvest and startup benches were stopped at their 12-minute limit. Development runs of the whole macro with the sequencer co-simulated in Icarus (not a sign-off view) reached the first drain, delivery, investment and dump at tt in about 5 minutes of CPU time for 2.2 ms, but none has finished a period yet. They stop with timestep too small (on a charge comparator HBT, or on the storage ammeter's branch) or slow down sharply in the HOLD_N after the dump.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Yosys, Icarus Verilog, Python 3 with pytest, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

```
make harvest     # builds the netlists and runs the harvest bench at tt
make test        # builds and runs the tests
```

CI runs `bash .ci/run`, which builds everything, runs `make test`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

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
| rtl/ | phase sequencer and its synthesis script |
| benches/ | ngspice testbenches |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | pytest tests |
| doc/ | design review and design notes |
