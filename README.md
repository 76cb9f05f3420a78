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

RESULTS_TABLE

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
