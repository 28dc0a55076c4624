#!/usr/bin/env python3
"""Figures that the benches derive from what ngspice printed or wrote in the run folder."""

import bisect
import math
import os
import re
import sys
from pathlib import Path

CODES = range(17)
RISE_FLOOR = 1e-4
BAND = 0.06
TARGET = 1.2
GATES = 16
CLOCK_WINDOW = 5e-9
STEP_MEAN = 4e-6


def read_values(text, names):
    """The last printed value of each name, as ngspice's echo, print and .meas write them."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not hits:
            raise ValueError(f"no {name} in the log")
        if len(hits) > 1:
            raise ValueError(f"{name} is printed {len(hits)} times")
        found[name] = float(hits[0])
        if not math.isfinite(found[name]):
            raise ValueError(f"{name} is {hits[0]}")
    return found


# forced code

def code_levels(text):
    values = read_values(text, [f"vout_code{code}" for code in CODES])
    return [values[f"vout_code{code}"] for code in CODES]


def code_steps(levels):
    # a step under the floor counts as a fall, because an unchanged array still moves VOUT by solver noise
    rises = [after - before for before, after in zip(levels, levels[1:])]
    return {
        "falls": sum(step < RISE_FLOOR for step in rises),
        "min_step_mv": min(rises) * 1e3,
        "max_step_mv": max(rises) * 1e3,
    }


# comparator

def comparator(values):
    """Offset and hysteresis from the two trip points (mV), and the slower of the two delays (ns)."""
    low, high = values["trip_low_mv"], values["trip_high_mv"]
    if high < low:
        raise ValueError(f"the falling trip point {high} mV lies below the rising one {low} mV")
    return {
        "offset_mv": (low + high) / 2,
        "hyst_mv": high - low,
        "delay_ns": max(values["delay_fall_ns"], values["delay_rise_ns"]),
    }


# power-up

def read_wave(path):
    times, (volts,) = read_columns(path, 1)
    return times, volts


def settling(times, volts, start):
    """Time from start until VOUT stays inside the band, and the peak after start (V, and mV above the target).

    Where VOUT ends outside the band the time to the end of the run is given, which is a lower bound.
    """
    if not times[0] <= start < times[-1]:
        raise ValueError(f"the start {start} s lies outside the run")
    last_out = None
    for time, volt in zip(times, volts):
        if time >= start and abs(volt - TARGET) > BAND:
            last_out = time
    peak = max(volt for time, volt in zip(times, volts) if time >= start)
    settled = abs(volts[-1] - TARGET) <= BAND
    if not settled:
        settle = times[-1] - start
    elif last_out is None:
        settle = 0.0
    else:
        settle = next(time for time in times if time > last_out) - start
    return {"settle_us": settle * 1e6, "settled": int(settled), "overshoot_mv": (peak - TARGET) * 1e3, "peak_v": peak}


# loop: the register may move only just after a rising clock edge

def read_columns(path, count):
    """Time and count signals from a wrdata file, which repeats the time before each signal."""
    times, signals = [], [[] for _ in range(count)]
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if len(words) != 2 * count or any(words[2 * i] != words[0] for i in range(count)):
            raise ValueError(f"{path}:{number}: expected {count} pairs of time and voltage at one time")
        times.append(words[0])
        for i in range(count):
            signals[i].append(words[2 * i + 1])
    if len(times) < 2 or any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"{path}: too few points, or time does not increase")
    return times, signals


def crossings(times, volts, level, rising):
    """Times at which the signal crosses level (upward when rising is True, downward when False, both when None)."""
    found = []
    for t0, t1, v0, v1 in zip(times, times[1:], volts, volts[1:]):
        up, down = v0 < level <= v1, v0 >= level > v1
        if (up and rising is not False) or (down and rising is not True):
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def rising_edges(times, clock):
    """The clock's half swing, which is the threshold for the gates too as both swing from VSS to VIN,
    and the times of its rising edges."""
    if max(clock) - min(clock) < 0.5:
        raise ValueError("the clock does not switch")
    level = (max(clock) + min(clock)) / 2
    return level, crossings(times, clock, level, True)


def last_edge(edges, when):
    index = bisect.bisect_right(edges, when) - 1
    return index if index >= 0 else None


def unclocked_steps(times, clock, gates, window=CLOCK_WINDOW):
    """Array gate changes that follow no rising clock edge within the window, and those that do."""
    level, edges = rising_edges(times, clock)
    late = clocked = 0
    for gate in gates:
        for when in crossings(times, gate, level, None):
            last = last_edge(edges, when)
            if last is not None and when - edges[last] <= window:
                clocked += 1
            else:
                late += 1
    return {"unclocked_steps": late, "clocked_steps": clocked}


def double_steps(times, clock, gates, window=CLOCK_WINDOW):
    """Rising clock edges after which more than one array gate changes within the window.

    The register moves one unit a clock, so two gates changing at one edge is a double shift, which
    the count of unclocked changes cannot see.
    """
    level, edges = rising_edges(times, clock)
    changed = {}
    for number, gate in enumerate(gates):
        for when in crossings(times, gate, level, None):
            last = last_edge(edges, when)
            if last is not None and when - edges[last] <= window:
                changed.setdefault(last, set()).add(number)
    return {"double_steps": sum(len(numbers) > 1 for numbers in changed.values())}


# load step and step back

def window_mean(times, volts, start, stop):
    """Time average from start to stop, with the wave interpolated at both ends as ngspice's avg measure takes it."""
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"the window {start} to {stop} s lies outside the run")
    points = [(start, interpolate(times, volts, start))]
    points += [(time, volt) for time, volt in zip(times, volts) if start < time < stop]
    points.append((stop, interpolate(times, volts, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def interpolate(times, volts, when):
    index = bisect.bisect_left(times, when)
    if times[index] == when:
        return volts[index]
    t0, t1, v0, v1 = times[index - 1], times[index], volts[index - 1], volts[index]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def load_step(times, volts, step, back, span=STEP_MEAN):
    """Undershoot and settling after the step, and where the run goes past back, overshoot and settling after the step back.

    The settling after the step is judged up to the step back (or the end of the run). The mean
    before the step is taken over span, by default the 4 us that the deck's own vout_before
    measure averages.
    """
    if back <= step:
        raise ValueError(f"the step back at {back} s does not come after the step at {step} s")
    if not times[0] <= step - span < step < times[-1]:
        raise ValueError(f"the step at {step} s leaves no {span * 1e6:g} us before it, or lies outside the run")
    stop = min(back, times[-1])
    before = window_mean(times, volts, step - span, step)
    before_volts = [volt for time, volt in zip(times, volts) if step - span <= time <= step]
    high_times = [time for time in times if time <= stop]
    high_volts = volts[:len(high_times)]
    low = min(volt for time, volt in zip(high_times, high_volts) if time >= step)
    after_step = settling(high_times, high_volts, step)
    results = {
        "step_before_v": before,
        "step_before_pp_mv": (max(before_volts) - min(before_volts)) * 1e3,
        "step_low_v": low,
        "step_undershoot_mv": (before - low) * 1e3,
        "step_settle_us": after_step["settle_us"],
        "step_settled": after_step["settled"],
        "stepped_back": int(back < times[-1]),
    }
    if back < times[-1]:
        after_back = settling(times, volts, back)
        results.update({
            "back_high_v": after_back["peak_v"],
            "back_overshoot_mv": after_back["overshoot_mv"],
            "back_settle_us": after_back["settle_us"],
            "back_settled": after_back["settled"],
        })
    return results


def main(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    def log():
        return (folder / "run.log").read_text(errors="replace")

    if bench == "forced_code":
        results = code_steps(code_levels(log()))
    elif bench == "comp_offset":
        results = comparator(read_values(log(), ["trip_low_mv", "trip_high_mv", "delay_fall_ns", "delay_rise_ns"]))
    elif bench == "loop":
        times, signals = read_columns(folder / "code.txt", GATES + 1)
        results = unclocked_steps(times, signals[0], signals[1:])
        results.update(double_steps(times, signals[0], signals[1:]))
    elif bench == "startup":
        start = read_values(log(), ["release_s"])["release_s"]
        results = settling(*read_wave(folder / "vout.txt"), start)
    elif bench == "load_step":
        marks = read_values(log(), ["step_s", "back_s"])
        results = load_step(*read_wave(folder / "vout.txt"), marks["step_s"], marks["back_s"])
    else:
        raise ValueError(f"no figures for a bench named {bench}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise ValueError("usage: bench_figures.py BENCH")
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"bench_figures: {error}")
