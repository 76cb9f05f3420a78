"""Hold-entry bench: EN falls in HOLD_N with PB charged, in the whole macro.

The requests reach the safe-entry cell through the macro's own path, from the
supervisor's SAFE_H through the core shifter, the sequencer's reset and the
request shifters. The run is repeated with the next settings of the whole-macro
list if it stops on a small timestep.
"""
import macro_runs

FIGURES = ("pad_low_v", "pad_over_v", "entry_us", "hold_n_at_drop", "pb_trigger_v",
           "view_safe_to_sby_ps")


def main():
    logs = macro_runs.run({"hold_n": ("benches/hold_entry.sp", "")}, macro_runs.ATTEMPTS)
    figures = macro_runs.figures(logs["hold_n"], FIGURES)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"cpu_s = {macro_runs.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
