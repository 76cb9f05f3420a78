"""Harvest bench: two periods of the whole macro and the sequencer's energy on transistors.

The whole-macro runs take the sequencer's gate-level netlist as XSPICE
primitives, which draw nothing from the core supply, so the sequencer's own
energy is taken from its transistor netlist at the same corner (energy a clock
while counting and static current with the clock stopped) and scaled by the
clocks counted and the length of each window.
"""
import os

import macro_runs

PERIOD_FIGURES = ("window_reached", "esto_nj", "ectl_nj", "esrc_nj", "window_us", "clocks", "openings",
                  "zcs_worst_pct", "pad_low_v", "pad_over_v", "precharge_v", "pb_peak_v",
                  "idle_ctl_na")
SEQUENCER_FIGURES = ("clock_pj", "static_na")
SIMULATIONS = {"plain": ("benches/harvest_period.sp", ".param invest_on=0"),
               "invest": ("benches/harvest_period.sp", ".param invest_on=1"),
               "sequencer": ("benches/sequencer_energy.sp", "")}


def sequencer_nj(period, sequencer, vdd_core):
    """Energy of the sequencer over one window, from its clocks and its static current."""
    clocked = period["clocks"]*sequencer["clock_pj"]*1e-3
    static = sequencer["static_na"]*1e-9*vdd_core*period["window_us"]*1e-6*1e9
    return clocked + static


def combine(plain, invest, sequencer, vdd_core):
    """The bench's figures from both periods and the sequencer's own run."""
    result = {}
    for name, period in (("plain", plain), ("invest", invest)):
        logic = sequencer_nj(period, sequencer, vdd_core)
        result[f"sequencer_{name}_nj"] = logic
        result[f"net_{name}_nj"] = period["esto_nj"] - period["ectl_nj"] - logic
    controller = invest["ectl_nj"] + result["sequencer_invest_nj"]
    result["invest_gain"] = result["net_invest_nj"]/result["net_plain_nj"]
    result["efficiency_pct"] = 100*result["net_invest_nj"]/invest["esrc_nj"]
    result["controller_power_uw"] = 1e3*controller/invest["window_us"]
    result["zcs_residual_pct"] = max(plain["zcs_worst_pct"], invest["zcs_worst_pct"])
    result["pad_low_v"] = min(plain["pad_low_v"], invest["pad_low_v"])
    result["pad_over_v"] = max(plain["pad_over_v"], invest["pad_over_v"])
    result["precharge_v"] = invest["precharge_v"]
    result["pb_peak_v"] = invest["pb_peak_v"]
    result["idle_ctl_na"] = invest["idle_ctl_na"]
    return result


def main():
    logs = macro_runs.run(SIMULATIONS, macro_runs.ATTEMPTS)
    plain = macro_runs.figures(logs["plain"], PERIOD_FIGURES)
    invest = macro_runs.figures(logs["invest"], PERIOD_FIGURES)
    sequencer = macro_runs.figures(logs["sequencer"], SEQUENCER_FIGURES)
    for name, period in (("plain", plain), ("invest", invest)):
        if period["window_reached"] != 1:
            raise SystemExit(f"{name}: the run ended before its window")
    vdd_core = float(os.environ["SIGNOFF_VDD_CORE"])
    for name, value in combine(plain, invest, sequencer, vdd_core).items():
        print(f"{name} = {value:.6g}")
    for name in ("esto_nj", "ectl_nj", "esrc_nj", "clocks", "openings"):
        print(f"{name}_plain = {plain[name]:.6g}")
        print(f"{name}_invest = {invest[name]:.6g}")
    print(f"clock_pj = {sequencer['clock_pj']:.6g}")
    print(f"static_na = {sequencer['static_na']:.6g}")
    print(f"cpu_s = {macro_runs.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
