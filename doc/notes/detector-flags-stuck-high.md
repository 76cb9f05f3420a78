# Detector flags stuck high in the peak bench

In the peak bench at tt, PEAK_H and FALL_H of the reworked detector rose to VCTL at 6.9 us, while the storage supply was still ramping and RUN_H was low, and they stayed high for the rest of the run. The bench then found no rising PEAK_H in any hold, for every sample. The detector's own bench started with the supplies and bias already up, so it did not show this. A replay of a whole-macro run into the detector alone showed the same fault in normal operation: the peak and fall latches were never cleared while RUN_H was low, and at each release the peak latch set again and PEAK_H followed 5.6 us later.

The set gates of the three latches (ASB, SPB, SFB) are starved NAND gates. SPB has no RUN_H input, and the pull-ups of all three are limited to IU by a VBP device, so nothing drove them high while RUN_H was low. A set gate left low (from power-up, or from a firing just before the drain) kept its set PMOS on against the clear NMOS on RUNB. The latch then sat at about 0.3 V and the output buffer read its complement, which a starved inverter could not hold either. The set and clear devices drew 79 uA from VCTL during a transfer, 104 uA during a re-arm and 379 uA with the bias enable low. With the bias off the starved pull-ups carry no current at all, so the set gates stay wherever power-up left them.

Seven PMOS gated by RUN_H now force the cleared state directly from VCTL, whatever the bias: the set gates ASB, SPB and SFB, the latch complements QAB, QPB and QFB (so the keepers and both flag buffers follow), and the fall comparator's output OL (see the note on the falling flag after a late drain). Each is 1 um by 0.5 um, far stronger than the IU pull-downs that can oppose them, and it is off while RUN_H is high. The detector bench has a power-up case with storage ramping from 0 V, RUN_H low and the reference enabled at 100 us, and RUN_H also falls again after both flags have risen.

| figure (detector bench, schematic) | before, tt | after, tt | after, ss_cold |
| --- | --- | --- | --- |
| flags_off_max_v, highest flag with RUN_H low | 2.70 V | 0.052 V | 0.061 V |
| ioff_bias_na, VCTL current with RUN_H low, bias up | 1,420 nA | 14.1 nA | 10.0 nA |
| ioff_nobias_na, VCTL current with RUN_H low, bias off | 355,000 nA | 0.78 nA | 0.69 nA |
| ioff_peak_na, highest VCTL current after the ramp | 355,000 nA | 659 nA | 452 nA |
| error_pct | 1.56% | 1.56% | 4.50% |
| idet_na, running | 32.1 nA | 32.2 nA | 20.5 nA |

The remaining flag voltage is reached at 2.4 us of the supply ramp, with VCTL below the PMOS threshold. The highest current after the ramp is the detector's nodes charging to their operating points while the reference starts with VBP and VBN overshooting, about 1 us long. At ff_hot the bench still stops with timestep too small on VBN (see the note on Newton collapse on the bias lines). In the peak bench both flags now stay low while RUN_H is low, and the detector fires in both measured holds at tt.
