# Reference settling read meter noise and switch-edge kicks

The startup bench reads the reference through a unit mirror on its NMOS bias line and takes the last time that the mirror's current leaves a 5% band around its value just ahead of the first drain. With NY at 1 mm, phase 180 gave 297 us at tt, 334 us at ss_cold and 317 us at ff_hot against 200 us, while phase 0 gave 87.6, 120.9 and 57.8 us.

A run of phase 180 at tt by hand (the startup deck of the clean-clone CI run, saving the monitor current, the bias lines, the pads and the switch commands up to 1.88 ms) showed the cause. Outside two short events the monitor current stayed within 1.5% of its pre-drain value from 125 us on, in both phases. The two events were:

- At 313 to 317 us phase 180 changes from HOLD_P to HOLD_N, so the clock runs for about 60 clocks. The meter, a 0 V source from the storage node to the mirror's drain, read its 10 nA in steps of about 0.93 nA whenever the clock ran (values such as 7.45, 9.31, 10.25 and 11.18 nA from one point to the next), because the storage node carries the drivers' milliamps. VBN moved by less than 0.1 mV while the reading jumped by up to 650%. The same happened for 0.3 us at 107.6 us, when SAFE is released, in both phases; that spike set phase 0's 87.6 us.
- With the drain moved to a quiet bench source at the storage voltage, the readings became smooth, and what was left was real but short: at each switch or level shifter edge VBN dips by up to 3 mV and the monitor current swings by up to 80% for about a nanosecond, and is back within 1% some 20 ns later.

Neither is the reference settling. The bench now feeds the monitor's drain from its own source at the storage voltage and reads the current through a 1 us low-pass (a current-controlled source into 1 Mohm and 1 pF), which itself settles within 5% in 3 us and so can only lengthen the figure. The edge kicks on the bias lines are not measured by any row yet.

`signoff sim signoff/harvester.toml startup` (all four corners, schematic) then gave a worse-phase settling of 73.1 us at tt, 102.1 us at ss_cold, 89.4 us at ss_hot and 49.3 us at ff_hot, with the two phases within 0.3 us of each other at each corner, and a first drain of 82.2 to 86.2% (worse phase).
