#!/usr/bin/env python3
"""Records of the loop model too long or too many for CI: the fine load sweep, 1 ms records,
the power-up and the comparator delay limits, from the parameter files of each corner."""

import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_figures import read_values, settling  # noqa: E402

FIGURES = ["model_mean_v", "model_ripple_mv", "model_code_low", "model_code_high", "model_start_end_us"]
MEAN_BAND = 0.06
TARGET = 1.2
RIPPLE_LIMIT_MV = 120
# ramps of the comp_offset bench's delay, V/s
OFFSET_BENCH_RATES = {"fall": 3e4, "rise": 1e5}
POWERUP_LOADS = (10, 100, 200)
RESET_RELEASE = 300e-9
# The steady runs ramp their load in only after the soft start has ended, which it does within
# 1 us at no load from VREF. A start from above VREF ends it at the second rising edge after the
# release, the first at which the synchroniser has passed the release on.
LOAD_START = 2e-6
FIRST_PAIR_END_US = 0.6
POWERUP_END = 80e-6
NAME = re.compile(r"^(?P<corner>[a-z_]+)_(?P<vdd>\d\.\d+)\.params$")


def params_point(path):
    """Corner and supply of a parameter file named CORNER_VDD.params."""
    match = NAME.match(Path(path).name)
    if not match:
        raise ValueError(f"{path}: not named CORNER_VDD.params")
    return match["corner"], float(match["vdd"])


def run_model(vvp, params, **plusargs):
    command = ["vvp", "-n", str(vvp), f"+model_params={params}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(command, capture_output=True, text=True, timeout=3600)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise RuntimeError(f"model run failed: {' '.join(command)}\n{done.stdout}{done.stderr}")
    return read_values(done.stdout, FIGURES)


def check_start_end(figures, latest_us, what):
    """The soft start must have ended, and by latest_us, or the run is not of the normal loop."""
    end = figures["model_start_end_us"]
    if end < 0 or end > latest_us + 1e-3:
        raise RuntimeError(f"{what}: the soft start ended at {end:.3f} us, not by {latest_us:.3f} us")
    return end


def worst(rows):
    """Lowest and highest mean and largest ripple over a sweep, with the load of each."""
    if not rows:
        raise ValueError("no runs to judge")
    low = min(rows, key=lambda row: row["model_mean_v"])
    high = max(rows, key=lambda row: row["model_mean_v"])
    ripple = max(rows, key=lambda row: row["model_ripple_mv"])
    return {
        "mean_low_v": low["model_mean_v"], "mean_low_ua": low["iload_ua"],
        "mean_high_v": high["model_mean_v"], "mean_high_ua": high["iload_ua"],
        "ripple_mv": ripple["model_ripple_mv"], "ripple_ua": ripple["iload_ua"],
    }


def largest_passing(passes, low, high, resolution):
    """Largest value in [low, high] for which passes() holds, by bisection.

    Passing is taken to hold below a limit and fail above it. None if low already fails, and high
    if high still passes."""
    if not passes(low):
        return None
    if passes(high):
        return high
    while high - low > resolution:
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def delay_table(text, edge):
    """Rates (V/s) and delays (ns) of one edge's delay lines in a parameter file."""
    table = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == f"delay_{edge}":
            if len(words) != 3:
                raise ValueError(f"bad line: {line}")
            table.append((float(words[1]), float(words[2])))
    if not table:
        raise ValueError(f"no delay_{edge} lines")
    return table


def delay_at(table, rate):
    """Delay at a ramp rate, log-log between the table's rates and held beyond them, as the model does."""
    if rate <= table[0][0]:
        return table[0][1]
    for (rate0, delay0), (rate1, delay1) in zip(table, table[1:]):
        if rate <= rate1:
            share = math.log(rate / rate0) / math.log(rate1 / rate0)
            return delay0 * (delay1 / delay0) ** share
    return table[-1][1]


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# the runs

def sweep(vvp, params, out, jobs):
    """Every load from 10 to 200 uA in 1 uA steps, ramped in over 4 us once the soft start has ended,
    and a 16 us window from 8 us after the ramp began."""
    corner, vdd = params_point(params)
    loads = range(10, 201)

    def one(load):
        figures = run_model(vvp, params, vin=vdd, iload=f"{load}e-6", load_start=LOAD_START,
                            t_from=f"{LOAD_START + 8e-6}", t_to=f"{LOAD_START + 24e-6}")
        check_start_end(figures, LOAD_START * 1e6, f"sweep {corner} {vdd} V {load} uA")
        return {"iload_ua": load, **figures}

    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(one, loads))
    write_csv(out / f"sweep_{corner}_{vdd}.csv", rows)
    summary = worst(rows)
    print(f"sweep {corner} {vdd} V: mean {summary['mean_low_v']:.4f} V at {summary['mean_low_ua']} uA "
          f"to {summary['mean_high_v']:.4f} V at {summary['mean_high_ua']} uA, "
          f"ripple {summary['ripple_mv']:.1f} mV at {summary['ripple_ua']} uA")
    return summary


def records(vvp, params, out, jobs):
    """1 ms at 10, 100 and 200 uA against the loop bench's 4 to 8 us window, both counted from the
    start of the load ramp."""
    corner, vdd = params_point(params)
    cases = [(load, window) for load in (10, 100, 200) for window in ("short", "long")]

    def one(case):
        load, window = case
        span = {"short": (4e-6, 8e-6), "long": (100e-6, 1e-3)}[window]
        figures = run_model(vvp, params, vin=vdd, iload=f"{load}e-6", load_start=LOAD_START,
                            t_from=f"{LOAD_START + span[0]}", t_to=f"{LOAD_START + span[1]}")
        check_start_end(figures, LOAD_START * 1e6, f"record {corner} {vdd} V {load} uA")
        return {"iload_ua": load, "window": window, **figures}

    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(one, cases))
    write_csv(out / f"records_{corner}_{vdd}.csv", rows)
    for load in (10, 100, 200):
        short, long = (next(row for row in rows if row["iload_ua"] == load and row["window"] == window)
                       for window in ("short", "long"))
        print(f"record {corner} {vdd} V {load} uA: 0.1 to 1 ms mean {long['model_mean_v']:.4f} V ripple "
              f"{long['model_ripple_mv']:.1f} mV codes {long['model_code_low']:.0f} to {long['model_code_high']:.0f}; "
              f"4 to 8 us mean {short['model_mean_v']:.4f} V ({1e3 * (short['model_mean_v'] - long['model_mean_v']):+.1f} mV) "
              f"ripple {short['model_ripple_mv']:.1f} mV")
    return rows


def read_wave(path):
    """Times and VOUT from the loop testbench's wave file."""
    times, volts = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 4:
                raise ValueError
            times.append(float(words[0]))
            volts.append(float(words[1]))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a line of time, VOUT, up and units") from None
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: too few points, or time does not increase")
    return times, volts


def powerup(vvp, params, out, jobs):
    """From VOUT at 0 V at 10, 100 and 200 uA, with VIN up and the reset released at 300 ns."""
    corner, vdd = params_point(params)
    out.mkdir(parents=True, exist_ok=True)

    def one(load):
        wave = out / f"powerup_{corner}_{vdd}_{load}u.txt"
        figures = run_model(vvp, params, vin=vdd, iload=f"{load}e-6", vout_start=0, load_rise="50e-9",
                            rst_release=f"{RESET_RELEASE}", t_from="70e-6", t_to=f"{POWERUP_END}", wave=wave)
        result = settling(*read_wave(wave), RESET_RELEASE)
        return {"iload_ua": load, "peak_v": TARGET + result["overshoot_mv"] / 1e3, **result,
                "start_end_us": figures["model_start_end_us"]}

    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(one, POWERUP_LOADS))
    write_csv(out / f"powerup_{corner}_{vdd}.csv", rows)
    for row in rows:
        print(f"power-up {corner} {vdd} V {row['iload_ua']} uA: peak {row['peak_v']:.3f} V, "
              f"within 60 mV {row['settle_us']:.2f} us after the reset release"
              + ("" if row["settled"] else " (not settled)")
              + f", soft start ended at {row['start_end_us']:.2f} us")
    return rows


def delay_limits(vvp, params, out, jobs):
    """Largest scale of the comparator's characterised delays at which a start from 1.5 V with the
    register cleared, at 100 uA, still ends in a ripple within the ripple_recovery limit."""
    corner, vdd = params_point(params)

    def passes(scale):
        figures = run_model(vvp, params, vin=vdd, iload="100e-6", vout_start=1.5, load_rise="50e-9",
                            t_from="10e-6", t_to="14e-6", delay_scale=f"{scale:.4f}")
        check_start_end(figures, FIRST_PAIR_END_US, f"delay limit {corner} {vdd} V at {scale:.2f}")
        return figures["model_ripple_mv"] <= RIPPLE_LIMIT_MV

    scale = largest_passing(passes, 0.1, 4.0, 0.01)
    if scale is None:
        print(f"delay limit {corner} {vdd} V: none, the start fails even at a tenth of the delays")
        return None
    text = Path(params).read_text()
    fall = delay_at(delay_table(text, "fall"), OFFSET_BENCH_RATES["fall"])
    rise = delay_at(delay_table(text, "rise"), OFFSET_BENCH_RATES["rise"])
    print(f"delay limit {corner} {vdd} V: delay scale {scale:.2f}, falling {scale * fall:.1f} ns "
          f"(characterised {fall:.1f}) and rising {scale * rise:.1f} ns (characterised {rise:.1f}) "
          f"at the comp_offset bench's ramps")
    return scale


RUNS = {"sweep": sweep, "records": records, "powerup": powerup, "delay_limits": delay_limits}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=sorted(RUNS))
    parser.add_argument("vvp", type=Path)
    parser.add_argument("params", type=Path, nargs="+")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    for params in args.params:
        RUNS[args.run](args.vvp, params, args.out, args.jobs)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"model_runs: {error}")
