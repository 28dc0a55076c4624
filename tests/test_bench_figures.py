import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench_figures  # noqa: E402

SCRIPT = ROOT / "scripts" / "bench_figures.py"


def run(bench, folder):
    return subprocess.run([sys.executable, str(SCRIPT), bench], env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def code_log(levels):
    return "".join(f"vout_code{code} = {level:.6e}\n" for code, level in enumerate(levels))


# forced code

def test_even_ramp():
    result = bench_figures.code_steps(bench_figures.code_levels(code_log([0.01 * code for code in range(17)])))
    assert result["falls"] == 0
    assert result["min_step_mv"] == pytest.approx(10, rel=1e-3)
    assert result["max_step_mv"] == pytest.approx(10, rel=1e-3)


def test_flat_step_is_a_fall():
    levels = [0.01 * code for code in range(17)]
    levels[10:] = [levels[9] + 2e-6] + [level - 0.01 for level in levels[11:]]
    result = bench_figures.code_steps(levels)
    assert result["falls"] == 1
    assert result["min_step_mv"] == pytest.approx(0.002, rel=1e-3)


def test_fall_found_at_either_end():
    for place in (1, 16):
        levels = [0.02 * code for code in range(17)]
        levels[place] = levels[place - 1] - 0.005
        result = bench_figures.code_steps(levels)
        assert result["falls"] == 1
        assert result["min_step_mv"] == pytest.approx(-5, rel=1e-3)


def test_smallest_and_largest_step_in_either_order():
    small_first = [0.0, 0.004] + [0.004 + 0.008 * code for code in range(1, 16)]
    large_first = [0.0, 0.008] + [0.008 + 0.004 * code for code in range(1, 16)]
    for levels in (small_first, large_first):
        result = bench_figures.code_steps(levels)
        assert result["min_step_mv"] == pytest.approx(4, rel=1e-3)
        assert result["max_step_mv"] == pytest.approx(8, rel=1e-3)


def test_lines_read_by_name_not_order():
    levels = [0.01 * code for code in range(17)]
    text = "".join(reversed(code_log(levels).splitlines(keepends=True)))
    assert bench_figures.code_levels(text) == pytest.approx(levels)


def test_missing_code_fails():
    text = code_log([0.01 * code for code in range(17)]).replace("vout_code7 =", "vout_cod7 =")
    with pytest.raises(ValueError, match="vout_code7"):
        bench_figures.code_levels(text)


def test_garbled_or_repeated_value_fails():
    text = code_log([0.01 * code for code in range(17)])
    with pytest.raises(ValueError):
        bench_figures.code_levels(text.replace("vout_code3 = 3.000000e-02", "vout_code3 = 3.0e-0x2"))
    with pytest.raises(ValueError, match="nan"):
        bench_figures.code_levels(text.replace("vout_code3 = 3.000000e-02", "vout_code3 = nan"))
    with pytest.raises(ValueError, match="2 times"):
        bench_figures.code_levels(text + "vout_code5 = 1.0\n")


def test_forced_code_command(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: forced code\n" + code_log([0.01 * code for code in range(17)]))
    done = run("forced_code", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "falls = 0" in done.stdout
    assert "min_step_mv = 10" in done.stdout


# comparator

def test_offset_and_hysteresis():
    result = bench_figures.comparator({"trip_low_mv": -3.0, "trip_high_mv": 5.0, "delay_fall_ns": 80, "delay_rise_ns": 60})
    assert result["offset_mv"] == pytest.approx(1.0)
    assert result["hyst_mv"] == pytest.approx(8.0)


def test_offset_sign_follows_the_trip_points():
    result = bench_figures.comparator({"trip_low_mv": -9.0, "trip_high_mv": -1.0, "delay_fall_ns": 1, "delay_rise_ns": 1})
    assert result["offset_mv"] == pytest.approx(-5.0)


def test_slower_delay_in_either_order():
    for fall, rise in ((80, 60), (60, 80)):
        result = bench_figures.comparator({"trip_low_mv": 0, "trip_high_mv": 4, "delay_fall_ns": fall, "delay_rise_ns": rise})
        assert result["delay_ns"] == 80


def test_swapped_trip_points_fail():
    with pytest.raises(ValueError, match="below"):
        bench_figures.comparator({"trip_low_mv": 5.0, "trip_high_mv": -3.0, "delay_fall_ns": 1, "delay_rise_ns": 1})


def test_comp_offset_command_needs_every_value(tmp_path):
    (tmp_path / "run.log").write_text("trip_low_mv = -2\ntrip_high_mv = 2\ndelay_fall_ns = 70\n")
    done = run("comp_offset", tmp_path)
    assert done.returncode != 0
    assert "delay_rise_ns" in done.stderr
    assert "offset_mv" not in done.stdout


# power-up

def wave(points):
    return "".join(f"{time:.9e} {volt:.6f}\n" for time, volt in points)


def power_up(settle_at, end=30e-6, start=9e-6, peak=1.5):
    points = []
    for step in range(3001):
        time = end * step / 3000
        if time < start:
            volt = 0.0
        elif time < start + 2e-6:
            volt = peak
        elif time < start + settle_at:
            volt = 1.35
        else:
            volt = 1.21
        points.append((time, volt))
    return points


def test_settle_time_and_overshoot():
    times, volts = zip(*power_up(settle_at=8e-6))
    result = bench_figures.settling(list(times), list(volts), 9e-6)
    assert result["settle_us"] == pytest.approx(8.0, abs=0.02)
    assert result["settled"] == 1
    assert result["overshoot_mv"] == pytest.approx(300, abs=0.1)
    assert result["peak_v"] == pytest.approx(1.5, abs=1e-4)


def test_peak_counts_only_after_the_start():
    points = [(time, 1.9 if 2e-6 < time < 3e-6 else volt) for time, volt in power_up(settle_at=8e-6)]
    times, volts = zip(*points)
    result = bench_figures.settling(list(times), list(volts), 9e-6)
    assert result["peak_v"] == pytest.approx(1.5, abs=1e-4)


def test_undershoot_counts_as_outside():
    points = [(time, 1.2 - (volt - 1.2) if time > 9e-6 else volt) for time, volt in power_up(settle_at=4e-6)]
    times, volts = zip(*points)
    result = bench_figures.settling(list(times), list(volts), 9e-6)
    assert result["settle_us"] == pytest.approx(4.0, abs=0.02)


def test_unsettled_end_gives_the_lower_bound():
    times, volts = zip(*power_up(settle_at=30e-6))
    result = bench_figures.settling(list(times), list(volts), 9e-6)
    assert result["settled"] == 0
    assert result["settle_us"] == pytest.approx(21.0, abs=0.02)


def test_start_outside_run_fails():
    times, volts = zip(*power_up(settle_at=5e-6))
    with pytest.raises(ValueError, match="outside"):
        bench_figures.settling(list(times), list(volts), 40e-6)


def test_startup_command(tmp_path):
    (tmp_path / "run.log").write_text("release_s = 9e-06\n")
    (tmp_path / "vout.txt").write_text(wave(power_up(settle_at=6e-6)))
    done = run("startup", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "settle_us = 6" in done.stdout


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "run.log").write_text("release_s = 9e-06\n")
    (tmp_path / "vout.txt").write_text(wave(power_up(settle_at=6e-6)).replace("\n", " x\n", 1))
    done = run("startup", tmp_path)
    assert done.returncode != 0
    assert "settle_us" not in done.stdout


def test_missing_wave_fails(tmp_path):
    (tmp_path / "run.log").write_text("release_s = 9e-06\n")
    assert run("startup", tmp_path).returncode != 0


def test_unknown_bench_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    done = run("nobench", tmp_path)
    assert done.returncode != 0
    assert "no figures for a bench named nobench" in done.stderr


# loop: register steps away from the clock

def square(times, edges_up, edges_down, high=1.8):
    """A signal that is high between each rising time and the next falling time, with 0.2 ns edges."""
    marks = sorted([(t, high) for t in edges_up] + [(t, 0.0) for t in edges_down])
    volts, level = [], high if marks and marks[0][1] == 0.0 else 0.0
    for time in times:
        for when, target in marks:
            if when <= time < when + 0.2e-9:
                level = target * (time - when) / 0.2e-9 + (high - target) * (1 - (time - when) / 0.2e-9)
            elif time >= when + 0.2e-9:
                level = target
        volts.append(level)
    return volts


def code_file(folder, times, clock, gates):
    lines = []
    for k, time in enumerate(times):
        lines.append(" ".join(f"{time:.12e} {signal[k]:.6e}" for signal in [clock] + gates))
    (folder / "code.txt").write_text("\n".join(lines) + "\n")


TIMES = [k * 0.1e-9 for k in range(20000)]
RISES = [100e-9 + 200e-9 * k for k in range(10)]
FALLS = [200e-9 + 200e-9 * k for k in range(10)]


def test_steps_after_rising_edges_are_clocked():
    clock = square(TIMES, RISES, FALLS)
    gate = square(TIMES, [RISES[2] + 1.5e-9], [RISES[5] + 2e-9])
    result = bench_figures.unclocked_steps(TIMES, clock, [gate])
    assert result == {"unclocked_steps": 0, "clocked_steps": 2}


def test_step_between_edges_is_unclocked():
    clock = square(TIMES, RISES, FALLS)
    gate = square(TIMES, [RISES[2] + 50e-9], [RISES[5] + 2e-9])
    result = bench_figures.unclocked_steps(TIMES, clock, [gate])
    assert result == {"unclocked_steps": 1, "clocked_steps": 1}


def test_step_after_falling_edge_is_unclocked():
    clock = square(TIMES, RISES, FALLS)
    gate = square(TIMES, [FALLS[3] + 1.5e-9], [])
    assert bench_figures.unclocked_steps(TIMES, clock, [gate])["unclocked_steps"] == 1
    # the same step against the inverted clock follows a rising edge
    inverted = [1.8 - volt for volt in clock]
    assert bench_figures.unclocked_steps(TIMES, inverted, [gate])["unclocked_steps"] == 0


def test_step_before_the_first_edge_is_unclocked():
    clock = square(TIMES, RISES, FALLS)
    gate = square(TIMES, [50e-9], [])
    assert bench_figures.unclocked_steps(TIMES, clock, [gate])["unclocked_steps"] == 1


def test_many_gates_counted_in_either_order():
    clock = square(TIMES, RISES, FALLS)
    clocked = square(TIMES, [RISES[1] + 1e-9], [])
    stray = square(TIMES, [RISES[1] + 30e-9], [RISES[4] + 80e-9])
    for gates in ([clocked, stray], [stray, clocked]):
        assert bench_figures.unclocked_steps(TIMES, clock, gates) == {"unclocked_steps": 2, "clocked_steps": 1}


def test_still_clock_fails():
    with pytest.raises(ValueError):
        bench_figures.unclocked_steps(TIMES, [0.0] * len(TIMES), [[1.8] * len(TIMES)])


def test_loop_bench_end_to_end(tmp_path):
    times = TIMES[::5]
    clock = square(times, RISES, FALLS)
    gates = [square(times, [RISES[3] + 1e-9], [])] + [[1.8] * len(times)] * 14 + [square(times, [RISES[6] + 40e-9], [])]
    code_file(tmp_path, times, clock, gates)
    done = run("loop", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "unclocked_steps = 1" in done.stdout
    assert "clocked_steps = 1" in done.stdout
    assert "double_steps = 0" in done.stdout


def test_loop_bench_missing_file_fails(tmp_path):
    done = run("loop", tmp_path)
    assert done.returncode != 0
    assert "code.txt" in done.stderr


def short_line(words):
    return words[:-2]


def shifted_time(words):
    return words[:2] + ["9.9e-07"] + words[3:]


@pytest.mark.parametrize("garble", [short_line, shifted_time])
def test_loop_bench_garbled_line_fails(tmp_path, garble):
    times = TIMES[::50]
    clock = square(times, RISES, FALLS)
    code_file(tmp_path, times, clock, [[1.8] * len(times)] * 16)
    text = (tmp_path / "code.txt").read_text().split("\n")
    text[7] = " ".join(garble(text[7].split()))
    (tmp_path / "code.txt").write_text("\n".join(text))
    done = run("loop", tmp_path)
    assert done.returncode != 0
    assert ":8:" in done.stderr


def test_window_is_five_nanoseconds():
    clock = square(TIMES, RISES, FALLS)
    inside = square(TIMES, [RISES[2] + 4e-9], [])
    outside = square(TIMES, [RISES[2] + 8e-9], [])
    assert bench_figures.unclocked_steps(TIMES, clock, [inside])["unclocked_steps"] == 0
    assert bench_figures.unclocked_steps(TIMES, clock, [outside])["unclocked_steps"] == 1


def test_two_gates_at_one_edge_are_one_double_step():
    clock = square(TIMES, RISES, FALLS)
    first = square(TIMES, [RISES[2] + 1e-9], [])
    second = square(TIMES, [RISES[2] + 3e-9], [])
    assert bench_figures.double_steps(TIMES, clock, [first, second]) == {"double_steps": 1}
    assert bench_figures.unclocked_steps(TIMES, clock, [first, second])["unclocked_steps"] == 0


def test_gates_at_two_edges_are_no_double_step():
    clock = square(TIMES, RISES, FALLS)
    first = square(TIMES, [RISES[2] + 1e-9], [RISES[6] + 1e-9])
    second = square(TIMES, [RISES[3] + 1e-9], [])
    for gates in ([first, second], [second, first]):
        assert bench_figures.double_steps(TIMES, clock, gates) == {"double_steps": 0}


def test_double_steps_counted_by_edge_and_within_the_window():
    clock = square(TIMES, RISES, FALLS)
    gates = [square(TIMES, [RISES[1] + 1e-9], [RISES[4] + 1e-9]),
             square(TIMES, [RISES[1] + 2e-9], [RISES[4] + 8e-9]),
             square(TIMES, [RISES[1] + 4e-9], [RISES[7] + 1e-9]),
             square(TIMES, [RISES[7] + 2e-9], [])]
    # two edges with more than one gate, and a change 8 ns after an edge that is outside the window
    assert bench_figures.double_steps(TIMES, clock, gates) == {"double_steps": 2}
    assert bench_figures.double_steps(TIMES, clock, gates[:2]) == {"double_steps": 1}


def test_double_steps_end_to_end(tmp_path):
    times = TIMES[::5]
    clock = square(times, RISES, FALLS)
    gates = [square(times, [RISES[3] + 1e-9], [])] * 2 + [[1.8] * len(times)] * 14
    code_file(tmp_path, times, clock, gates)
    done = run("loop", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "double_steps = 1" in done.stdout
    assert "unclocked_steps = 0" in done.stdout


def test_double_steps_with_still_clock_fails():
    with pytest.raises(ValueError):
        bench_figures.double_steps(TIMES, [1.8] * len(TIMES), [[0.0] * len(TIMES)] * 2)


# load step and step back

def levels(marks, end=30e-6, count=3001):
    """Points every end/(count - 1) holding each (time, volt) mark's level from its time to the next mark."""
    points = []
    for step in range(count):
        time = end * step / (count - 1)
        points.append((time, [volt for when, volt in marks if when <= time][-1]))
    return points


# 1.5 V up to just before the mean's window, which reads 1.20 V for 3 us and 1.24 V for 1 us; VOUT
# answers each step 0.1 us after it, so that no level changes at a sample on a window's edge
BEFORE = [(0.0, 1.5), (3.9e-6, 1.20), (7e-6, 1.24)]
# a dip to 0.8 V, out of the band until 12 us; the step back at 16 us peaks at 1.6 V and is back in the band at 22 us
FULL = BEFORE + [(8.1e-6, 1.0), (8.5e-6, 0.8), (9e-6, 1.1), (12e-6, 1.19),
                 (16.1e-6, 1.4), (16.2e-6, 1.6), (16.5e-6, 1.35), (22e-6, 1.22)]


def step_figures(marks, step=8e-6, back=16e-6, **wave):
    times, volts = zip(*levels(marks, **wave))
    return bench_figures.load_step(list(times), list(volts), step, back)


def test_window_mean_is_time_weighted_and_interpolated():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    volts = [1.0, 1.0, 2.0, 2.0]
    # 0.5 to 2.5 us: 0.5 us at 1 V, a 1 us ramp averaging 1.5 V, 0.5 us at 2 V
    assert bench_figures.window_mean(times, volts, 0.5e-6, 2.5e-6) == pytest.approx(1.5, abs=1e-9)
    # 1.5 to 3 us: 0.5 us from 1.5 to 2 V, then 1 us at 2 V
    assert bench_figures.window_mean(times, volts, 1.5e-6, 3e-6) == pytest.approx(1.9166667, abs=1e-6)
    with pytest.raises(ValueError, match="outside"):
        bench_figures.window_mean(times, volts, 2e-6, 4e-6)


def test_step_and_step_back():
    result = step_figures(FULL)
    assert result["step_before_v"] == pytest.approx(1.21, abs=1e-4)
    assert result["step_before_pp_mv"] == pytest.approx(40, abs=0.01)
    assert result["step_low_v"] == pytest.approx(0.8, abs=1e-6)
    assert result["step_undershoot_mv"] == pytest.approx(410, abs=0.1)
    assert result["step_settle_us"] == pytest.approx(4.0, abs=0.02)
    assert result["step_settled"] == 1
    assert result["stepped_back"] == 1
    assert result["back_high_v"] == pytest.approx(1.6, abs=1e-6)
    assert result["back_overshoot_mv"] == pytest.approx(400, abs=0.01)
    assert result["back_settle_us"] == pytest.approx(6.0, abs=0.02)
    assert result["back_settled"] == 1


def test_no_step_back_inside_the_run():
    result = step_figures(FULL, back=31e-6, end=10e-6, count=1001)
    assert result["stepped_back"] == 0
    assert not any(name.startswith("back_") for name in result)
    assert result["step_undershoot_mv"] == pytest.approx(410, abs=0.1)
    # out of the band at the end of the run: the time to the end, a lower bound
    assert result["step_settled"] == 0
    assert result["step_settle_us"] == pytest.approx(2.0, abs=0.02)


def test_step_settling_ends_at_the_step_back():
    # out of the band up to the step back, and the peak after it is not taken for the step's settling
    marks = [mark for mark in FULL if mark[0] != 12e-6]
    result = step_figures(marks)
    assert result["step_settled"] == 0
    assert result["step_settle_us"] == pytest.approx(8.0, abs=0.02)
    assert result["back_settle_us"] == pytest.approx(6.0, abs=0.02)


def test_step_back_that_never_settles():
    marks = [mark for mark in FULL if mark[0] != 22e-6]
    result = step_figures(marks)
    assert result["back_settled"] == 0
    assert result["back_settle_us"] == pytest.approx(14.0, abs=0.02)
    assert result["step_settled"] == 1


def test_dip_after_step_back_and_peak_before_step_are_not_counted():
    marks = sorted(FULL + [(2e-6, 1.9), (2.5e-6, 1.5), (25e-6, 0.5), (25.5e-6, 1.22)])
    assert min(volt for time, volt in marks) == 0.5 and max(volt for time, volt in marks) == 1.9
    result = step_figures(marks)
    assert result["step_low_v"] == pytest.approx(0.8, abs=1e-6)
    assert result["back_high_v"] == pytest.approx(1.6, abs=1e-6)


def test_lowest_and_highest_in_either_order():
    dips = [[(8.5e-6, 0.8), (9e-6, 1.1), (10e-6, 0.9)], [(8.5e-6, 0.9), (9e-6, 1.1), (10e-6, 0.8)]]
    peaks = [[(16.2e-6, 1.6), (16.5e-6, 1.35), (18e-6, 1.5)], [(16.2e-6, 1.5), (16.5e-6, 1.35), (18e-6, 1.6)]]
    for dip in dips:
        for peak in peaks:
            marks = BEFORE + [(8.1e-6, 1.0)] + dip + [(11e-6, 1.1), (12e-6, 1.19), (16.1e-6, 1.4)] + peak + [(22e-6, 1.22)]
            result = step_figures(marks)
            assert result["step_low_v"] == pytest.approx(0.8, abs=1e-6)
            assert result["back_high_v"] == pytest.approx(1.6, abs=1e-6)


def test_step_times_out_of_order_or_range_fail():
    with pytest.raises(ValueError, match="does not come after"):
        step_figures(FULL, step=16e-6, back=8e-6)
    with pytest.raises(ValueError, match="leaves no"):
        step_figures(FULL, step=3e-6)
    with pytest.raises(ValueError, match="leaves no"):
        step_figures(FULL, step=31e-6, back=40e-6)


def step_folder(folder, marks, log="step_s = 8e-06\nback_s = 1.6e-05\n"):
    (folder / "run.log").write_text(log)
    (folder / "vout.txt").write_text(wave(levels(marks)))


def test_load_step_command(tmp_path):
    step_folder(tmp_path, FULL)
    done = run("load_step", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "step_undershoot_mv = 410" in done.stdout
    assert "back_overshoot_mv = 400" in done.stdout
    assert "back_settled = 1" in done.stdout


def test_load_step_command_at_the_defaults(tmp_path):
    (tmp_path / "run.log").write_text("step_s              =  8.00000e-06\nback_s              =  1.10000e-05\n")
    (tmp_path / "vout.txt").write_text(wave(levels(FULL, end=10e-6, count=1001)))
    done = run("load_step", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "stepped_back = 0" in done.stdout
    assert "back_" not in done.stdout


def test_load_step_command_missing_or_garbled_wave_fails(tmp_path):
    (tmp_path / "run.log").write_text("step_s = 8e-06\nback_s = 1.6e-05\n")
    done = run("load_step", tmp_path)
    assert done.returncode != 0
    assert "vout.txt" in done.stderr
    (tmp_path / "vout.txt").write_text(wave(levels(FULL)).replace("\n", " 1.2\n", 5))
    done = run("load_step", tmp_path)
    assert done.returncode != 0
    assert "step_" not in done.stdout
    (tmp_path / "vout.txt").write_text("")
    assert run("load_step", tmp_path).returncode != 0


def test_load_step_command_needs_the_step_times(tmp_path):
    step_folder(tmp_path, FULL, log="step_s = 8e-06\n")
    done = run("load_step", tmp_path)
    assert done.returncode != 0
    assert "back_s" in done.stderr
