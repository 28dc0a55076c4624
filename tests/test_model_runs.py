import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_runs  # noqa: E402

PRINTED = """model_mean_v = 1.201058
model_ripple_mv = 41.0099
model_code_low = 1
model_code_high = 2
model/dilas_loop_tb.sv:83: $finish called at 14000000 (1ps)
"""


def test_figures_read():
    figures = model_runs.read_values(PRINTED, model_runs.FIGURES)
    assert figures == {"model_mean_v": 1.201058, "model_ripple_mv": 41.0099,
                       "model_code_low": 1, "model_code_high": 2}


@pytest.mark.parametrize("text", [
    PRINTED.replace("model_ripple_mv = 41.0099\n", ""),
    PRINTED.replace("41.0099", "4l.0099"),
    PRINTED.replace("41.0099", "nan"),
    PRINTED + "model_mean_v = 1.3\n",
    "",
])
def test_figures_missing_or_garbled(text):
    with pytest.raises(ValueError):
        model_runs.read_values(text, model_runs.FIGURES)


def test_params_point():
    assert model_runs.params_point("build/x/ss_cold_1.98.params") == ("ss_cold", 1.98)
    with pytest.raises(ValueError):
        model_runs.params_point("ss_cold.params")


def rows(values):
    return [{"iload_ua": load, "model_mean_v": mean, "model_ripple_mv": ripple} for load, mean, ripple in values]


def test_worst_in_both_orders():
    values = [(10, 1.21, 30.0), (100, 1.19, 60.0), (200, 1.20, 45.0)]
    for ordered in (values, values[::-1]):
        summary = model_runs.worst(rows(ordered))
        assert (summary["mean_low_v"], summary["mean_low_ua"]) == (1.19, 100)
        assert (summary["mean_high_v"], summary["mean_high_ua"]) == (1.21, 10)
        assert (summary["ripple_mv"], summary["ripple_ua"]) == (60.0, 100)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        model_runs.worst([])


def test_largest_passing_finds_the_limit():
    assert model_runs.largest_passing(lambda scale: scale <= 1.37, 0.1, 4.0, 0.01) == pytest.approx(1.37, abs=0.01)
    assert model_runs.largest_passing(lambda scale: scale <= 0.74, 0.1, 4.0, 0.01) == pytest.approx(0.74, abs=0.01)


def test_largest_passing_at_the_ends():
    assert model_runs.largest_passing(lambda scale: False, 0.1, 4.0, 0.01) is None
    assert model_runs.largest_passing(lambda scale: True, 0.1, 4.0, 0.01) == 4.0


PARAMS = """cap_f 2e-10
delay_fall 1e4 200
delay_fall 1e5 100
delay_fall 1e6 50
delay_rise 1e5 80
"""


def test_delay_table_and_interpolation():
    fall = model_runs.delay_table(PARAMS, "fall")
    assert fall == [(1e4, 200), (1e5, 100), (1e6, 50)]
    assert model_runs.delay_at(fall, 1e5) == pytest.approx(100)
    # log-log halfway between 1e4 and 1e5 is the geometric mean of the delays
    assert model_runs.delay_at(fall, 10 ** 4.5) == pytest.approx((200 * 100) ** 0.5)
    assert model_runs.delay_at(fall, 1e3) == 200
    assert model_runs.delay_at(fall, 1e7) == 50
    assert model_runs.delay_at(model_runs.delay_table(PARAMS, "rise"), 3e4) == 80


def test_delay_table_missing_or_garbled():
    with pytest.raises(ValueError):
        model_runs.delay_table("cap_f 2e-10\n", "fall")
    with pytest.raises(ValueError):
        model_runs.delay_table("delay_fall 1e4\n", "fall")
