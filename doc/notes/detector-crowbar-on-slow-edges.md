# Detector drew 100 to 260 nA from slow comparator edges

The comparator outputs of the peak detector cross mid-rail slowly, because the input derivative changes slowly and the stages run at a few nanoamps. The inverters that followed them conducted tens of microamps for microseconds at every crossing, so the detector averaged 98 nA at tt.

Each comparator output now drives a current-starved inverter first (short limiter devices on VBN and VBP, a few hundred nanoamps), and that inverter feeds back a switched IU pull-up onto the comparator output, which snaps it through the threshold. The second-stage gate was also made small to cut the charge the first stage must move. The detector averages about 35 nA at tt (94 nW at 2.7 V).

The feedback pull-up was later removed, because it made each comparator output a nanoamp bistable that long time steps could flip (see the note on latch flips). The crowbar current is now bounded instead by starving every gate that sees a slow edge to IU, and the two output buffers use long gates. The detector averages 32 nA at tt and 20 nA at ss_cold.
