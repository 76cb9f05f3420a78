# Detector flags stuck high in the peak bench

In the peak bench at tt, PEAK_H and FALL_H of the reworked detector rise to VCTL at 6.9 us, while the storage supply is still ramping and RUN_H is low, and they stay high for the rest of the run. The bench then finds no rising PEAK_H in any hold, for every sample. The detector's own bench starts with the supplies and bias already up, so it does not show this.

The clear path on RUNB does not hold the flags low while the bias is still off, and nothing clears them once the bias comes up. In the macro the sequencer ORs PEAK and FALLING into CLK_REQ, so stuck flags would also keep the 16 MHz clock running, which fits the slow HOLD_N seen in the co-simulated runs. The fix belongs in the detector: flags forced low by RUN_H low whatever the bias, and a bench case that powers up from zero. Not done yet.
