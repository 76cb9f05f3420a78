# Reference drew 29 uA while disabled

With EN_H low, the starved pull-up of the ready inverter is cut off by VBP at VCTL, so its output floated near 1.1 V and the output inverter drew about 29 uA. A PMOS with its gate on EN_H now holds that node at VCTL while the reference is off.
