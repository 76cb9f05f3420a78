import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import startup  # noqa: E402


@pytest.mark.parametrize("swap", [False, True])
def test_worse_phase_is_reported(swap):
    early = {"settle_us": 60.0, "first_drain_pct": 71.0}
    late = {"settle_us": 80.0, "first_drain_pct": 64.0}
    phases = [late, early] if swap else [early, late]
    assert startup.combine(phases) == {"settle_us": 80.0, "first_drain_pct": 64.0}


def test_mixed_worst_comes_from_each_phase():
    phases = [{"settle_us": 90.0, "first_drain_pct": 75.0},
              {"settle_us": 50.0, "first_drain_pct": 40.0}]
    assert startup.combine(phases) == {"settle_us": 90.0, "first_drain_pct": 40.0}
