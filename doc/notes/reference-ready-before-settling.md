# Reference ready flag rose before settling at ff_hot

At ff_hot the reference bench raised READY_H 22.8 us after EN_H, while IU came within 5% of its final value only at 32.8 us. The timer tripped near VBN, which is lowest at ff_hot where IU is largest, and the kick's overshoot of the mirrored current (72 nA against 17.9 nA final) charged the capacitor early. The margin at tt was 5.6 us.

The new comparator trips where RC reaches VBP, about one PMOS gate-source voltage below VCTL. That voltage is largest at ff_hot, where the supply is 3.2 V, so the delay tracks settling better across corners and the capacitor could shrink from 1.4 pF to 0.5 pF. READY_H now follows settling by 23 us at ff_hot, 33 us at ss_hot, 45 us at tt and 60 us at ss_cold.
