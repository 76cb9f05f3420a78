# The dump overran the inductor current's zero

The dump was timed by QUARTER clocks, the same count as each drain. At tt SBX opened 102 ns after the current's zero with 1.28 mA reversed, and LX floated for the clock until NX closed and sat at -0.44 V for 50 ns (-0.50 V at ss_cold).

The two counts should differ. A drain starts at zero current and ends when CP has crossed zero, which damping pushes past a quarter period. The dump starts at the investment current with CP near zero and ends at the current's zero, which damping pulls ahead of a quarter period. Each shift is about R/(2·ω·L) ≈ 0.05 rad, so the two ends lie about 140 ns or two clocks apart.

Fix: the dump counts QUARTER - 2 clocks (at least 1). The residual then still flows towards PB when SBX opens, so LX rises towards PB, inside the rails, until NX closes a clock later. A current sensor across SAY was not built, because a count a little early is enough at every corner so far. SBX still opens a clock before NX closes, because the precharge on PB would otherwise be shorted through about 3 ohm.
