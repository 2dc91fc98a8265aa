"""Mirror ratio bench tests"""

from pathlib import Path

import pytest

from maglatchlib.ngspice import read_figures, run_deck
from spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mirror_ratio.sp"
LINEAR = ROOT / "tests" / "cases" / "mirror_linear.sp"


@pytest.mark.parametrize("errors, worst", [
    ((0.3, -0.5, 0.1), -0.5),
    ((-0.5, 0.3, 0.1), -0.5),
    ((0.1, 0.3, 0.5), 0.5),
    ((0.5, 0.3, -0.1), 0.5),
    ((0.0, 0.0, 0.0), 0.0),
], ids=["worst_second", "worst_first", "worst_last", "worst_first_positive", "exact"])
def test_worst_error_of_a_linear_mirror(tmp_path, errors, worst):
    params = {f"error_{index + 1}": value for index, value in enumerate(errors)}
    text = run_deck(tmp_path, DECK, netlist=LINEAR, params=params)
    figures = read_figures(text, ("ratio_error_pct", "error_1_pct", "error_2_pct", "error_3_pct"))
    print(f"mirror bench: errors {errors} read {[round(figures[f'error_{k}_pct'], 6) for k in (1, 2, 3)]}, "
          f"worst {figures['ratio_error_pct']:+.4f} %")
    for index, value in enumerate(errors):
        assert figures[f"error_{index + 1}_pct"] == pytest.approx(value, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(worst, abs=1e-6)


def test_missing_cell_fails(tmp_path):
    stand_in = tmp_path / "empty.sp"
    stand_in.write_text("* No mirror here\n")
    with pytest.raises(SpiceError):
        run_deck(tmp_path / "run", DECK, netlist=stand_in)
