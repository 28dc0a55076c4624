import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_runs  # noqa: E402

PRINTED = """model_mean_v = 1.201058
model_ripple_mv = 41.0099
model_code_low = 1
model_code_high = 2
model_start_end_us = 0.600
model/dilas_loop_tb.sv:83: $finish called at 14000000 (1ps)
"""


def test_figures_read():
    figures = model_runs.read_values(PRINTED, model_runs.FIGURES)
    assert figures == {"model_mean_v": 1.201058, "model_ripple_mv": 41.0099,
                       "model_code_low": 1, "model_code_high": 2, "model_start_end_us": 0.6}


@pytest.mark.parametrize("text", [
    PRINTED.replace("model_ripple_mv = 41.0099\n", ""),
    PRINTED.replace("model_start_end_us = 0.600\n", ""),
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


def test_start_end_checked():
    assert model_runs.check_start_end({"model_start_end_us": 0.6}, 0.6, "run") == 0.6
    with pytest.raises(RuntimeError):
        model_runs.check_start_end({"model_start_end_us": 1.0}, 0.6, "run")
    # -1 is printed when the soft start never ended
    with pytest.raises(RuntimeError):
        model_runs.check_start_end({"model_start_end_us": -1.0}, 2.0, "run")


def wave_text(points):
    return "".join(f"{time:.4e} {volt:.6f} 1 2\n" for time, volt in points)


def test_wave_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(wave_text([(5e-9, 0.0), (1e-8, 0.1), (1.5e-8, 0.25)]))
    assert model_runs.read_wave(path) == ([5e-9, 1e-8, 1.5e-8], [0.0, 0.1, 0.25])


@pytest.mark.parametrize("text", [
    "",
    wave_text([(5e-9, 0.0)]),
    wave_text([(1e-8, 0.0), (5e-9, 0.1)]),
    "5.0000e-09 0.000000 1\n1.0000e-08 0.100000 1 2\n",
    "5.0000e-09 0.0O0000 1 2\n1.0000e-08 0.100000 1 2\n",
])
def test_wave_missing_or_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_runs.read_wave(path)


def test_powerup_peak_and_settling(tmp_path, monkeypatch):
    """Each load's wave rises to its own peak and enters the band at its own time, so a swapped load,
    a peak taken before the release or a time taken from 0 s shows."""
    shapes = {10: (1.31, 4e-6), 100: (1.25, 9e-6), 200: (1.21, 15e-6)}

    def fake_run(vvp, params, **plusargs):
        peak, settle = shapes[round(float(plusargs["iload"]) * 1e6)]
        points = [(0.0, 1.9), (0.2e-6, 0.0)]
        points += [(settle - 1e-6, peak), (settle - 10e-9, 1.2 - 0.061), (settle, 1.2 + 0.005), (80e-6, 1.2)]
        plusargs["wave"].write_text(wave_text(points))
        return {"model_start_end_us": settle * 1e6 - 2}

    monkeypatch.setattr(model_runs, "run_model", fake_run)
    rows = model_runs.powerup("loop.vvp", tmp_path / "tt_1.98.params", tmp_path / "out", 2)
    assert [row["iload_ua"] for row in rows] == [10, 100, 200]
    for row in rows:
        peak, settle = shapes[row["iload_ua"]]
        assert row["peak_v"] == pytest.approx(peak, abs=1e-6)
        assert row["settle_us"] == pytest.approx((settle - model_runs.RESET_RELEASE) * 1e6, abs=1e-6)
        assert row["settled"] == 1
        assert row["start_end_us"] == pytest.approx(settle * 1e6 - 2)
    assert (tmp_path / "out" / "powerup_tt_1.98.csv").is_file()
