"""Startup bench: the macro enabled at two source phases 180 degrees apart, side by side.

Each phase runs from power-up through its first drain, and the worse phase is
reported.
"""
import macro_runs

PHASE_FIGURES = ("window_reached", "settle_us", "first_drain_pct", "peak_v", "drain_ms")
SIMULATIONS = {f"phase{phase}": ("benches/startup.sp", f".param src_phase={phase}")
               for phase in (0, 180)}


def combine(phases):
    """The worse of the phases: the longest settling and the smallest first drain."""
    return {"settle_us": max(phase["settle_us"] for phase in phases),
            "first_drain_pct": min(phase["first_drain_pct"] for phase in phases)}


def main():
    logs = macro_runs.run(SIMULATIONS, macro_runs.ATTEMPTS)
    phases = {name: macro_runs.figures(log, PHASE_FIGURES) for name, log in logs.items()}
    for name, phase in phases.items():
        if phase["window_reached"] != 1:
            raise SystemExit(f"{name}: the run ended before its first delivery")
    for name, value in combine(list(phases.values())).items():
        print(f"{name} = {value:.6g}")
    for name, phase in phases.items():
        for figure in PHASE_FIGURES:
            print(f"{figure}_{name} = {phase[figure]:.6g}")
    print(f"cpu_s = {macro_runs.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
