#!/usr/bin/env python3
"""Scratch variants of the drawn comparator, and the tables of their comp_offset runs.

Each variant is a copy of the comparator's netlist and of the layout script that differs only in the
tail's unit count and in the lengths of the level-shift device xm17 and the buffer tail xm13. The
copies go under build/, never into blocks/ or layout/.
"""

import re
import sys
from pathlib import Path

BLOCKS = Path("blocks")
LAYOUT = Path("layout/dilas_core.py")
CORE_CONFIG = Path("signoff/dilas_core.toml")

# tail units, xm17 length, xm13 length (um)
VARIANTS = [
    (6, 3.3, 4.0),
    (5, 3.3, 4.0),
    (5, 5.0, 4.0),
    (4, 3.3, 4.0),
    (4, 4.0, 4.0),
    (4, 5.0, 4.0),
    (4, 6.0, 4.0),
    (4, 7.0, 4.0),
    (4, 4.0, 6.0),
    (4, 5.0, 6.0),
]

# the fast hot crossing of the record runs, added to the locked corners
CROSSING = {"name": "ff_hot_1v62", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"}
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SUPPLIES = ["1.62", "1.8", "1.98"]

TAIL_UNIT = "sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias diode unit, same l"


def number(value):
    return f"{value:g}"


def name(units, shift, buffer):
    return f"tail{units}_shift{number(shift)}_buffer{number(buffer)}"


def replace_once(pattern, replacement, text, what):
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise ValueError(f"found {what} {count} times, not once")
    return text


def comparator(text, units, shift, buffer):
    """The comparator's netlist with the tail's units and the two lengths set."""
    if units < 1:
        raise ValueError(f"a tail needs at least one unit, not {units}")
    lines = text.splitlines()
    tail = [index for index, line in enumerate(lines) if re.match(r"xmt\d+ TAIL NBIAS VSS VSS ", line)]
    if not tail or tail != list(range(tail[0], tail[0] + len(tail))):
        raise ValueError("no single run of tail units xmt1 to xmtN in the comparator")
    units_text = [f"xmt{index} TAIL NBIAS VSS VSS {TAIL_UNIT}" for index in range(1, units + 1)]
    text = "\n".join(lines[:tail[0]] + units_text + lines[tail[-1] + 1:]) + "\n"
    text = replace_once(r"^(xm17 SHIFT VIN VSS VSS \S+ w=\S+ l=)[0-9.]+", rf"\g<1>{number(shift)}", text, "xm17")
    return replace_once(r"^(xm13 T G VSS VSS \S+ w=\S+ l=)[0-9.]+", rf"\g<1>{number(buffer)}", text, "xm13")


def drawing(text, units, shift, buffer):
    """The layout script with the tail island and the island of xm17 and xm13 set."""
    regions = " NBIAS ".join("TAIL" if index % 2 else "VSS" for index in range(units + 1))
    text = replace_once(r'island\(1\.0, 4\.0, "VSS NBIAS TAIL[A-Z ]*"\)', f'island(1.0, 4.0, "{regions}")',
                        text, "the tail island")
    return replace_once(r'island\(0\.42, [0-9.]+, "SHIFT VIN@[0-9.]+ VSS G T"\)',
                        f'island(0.42, {number(buffer)}, "SHIFT VIN@{number(shift)} VSS G T")',
                        text, "the island of xm17 and xm13")


def configuration(folder):
    text = CORE_CONFIG.read_text()
    text = replace_once(r'^layout = ".*"$', f'layout = "{folder}/dilas_core.gds"', text, "the layout key")
    text = replace_once(r'^schematic = ".*"$', f'schematic = "{folder}/dilas_core.spice"', text, "the schematic key")
    text = re.sub(r"\n\[\[fault\]\]\n(?:[^\n]+\n?)*", "\n", text)
    corner = "\n".join(["[[corner]]"] + [f"{key} = {value!r}".replace("'", '"') for key, value in CROSSING.items()])
    return f'name = "{folder.name}"\n' + text.rstrip() + "\n\n" + corner + "\n"


def write(out):
    out = Path(out)
    if out.resolve().is_relative_to(Path("signoff").resolve()):
        raise ValueError("variants must not be written into signoff/, which CI runs whole")
    comp = (BLOCKS / "dilas_comp.spice").read_text()
    script = LAYOUT.read_text()
    for units, shift, buffer in VARIANTS:
        folder = out / name(units, shift, buffer)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "dilas_comp.spice").write_text(comparator(comp, units, shift, buffer))
        for block in ("dilas_bias.spice", "dilas_core.spice"):
            (folder / block).write_text((BLOCKS / block).read_text())
        (folder / "dilas_core.py").write_text(drawing(script, units, shift, buffer))
        (folder / "core.toml").write_text(configuration(folder))


# tables

def read_runs(text):
    """Figures of comp_offset by (corner, vdd) from signoff sim's printout; vdd is None at the corner's own."""
    runs = {}
    for line in text.splitlines():
        found = re.match(r"comp_offset (\S+)(?: vdd=(\S+))?: (.*)", line)
        if not found:
            continue
        figures = {}
        for item in found.group(3).split(", "):
            key, _, value = item.partition("=")
            figures[key] = float(value)
        runs[found.group(1), found.group(2)] = figures
    return runs


FIGURES = ["delay_fall_ns", "delay_rise_ns", "trip_low_mv", "trip_high_mv", "offset_mv", "hyst_mv", "icore_ua", "ibuf_ua"]


def variant_runs(folder):
    runs = {}
    for log in ("corners.log", "crossing.log"):
        runs.update(read_runs((Path(folder) / log).read_text()))
    needed = [(corner, vdd) for corner in CORNERS for vdd in SUPPLIES] + [(CROSSING["name"], None)]
    missing = [f"{corner} {vdd or ''}".strip() for corner, vdd in needed
               if any(figure not in runs.get((corner, vdd), {}) for figure in FIGURES)]
    if missing:
        raise ValueError(f"no comp_offset figures in {folder} at {', '.join(missing)}")
    return runs


def slowest(runs, vdd):
    """Slowest falling delay among the locked corners at one supply, and its corner."""
    corner = max(CORNERS, key=lambda corner: runs[corner, vdd]["delay_fall_ns"])
    return runs[corner, vdd]["delay_fall_ns"], corner


def least_hysteresis(runs):
    corner, vdd = min(((corner, vdd) for corner in CORNERS for vdd in SUPPLIES), key=lambda key: runs[key]["hyst_mv"])
    return runs[corner, vdd]["hyst_mv"], corner, vdd


def rst_table(rows, header=2):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule]
    for index, row in enumerate(rows):
        lines.append(" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if index == header - 1:
            lines.append(rule)
    return "\n".join(lines + [rule])


def summary(out):
    rows = [["Tail", "xm17", "xm13", "core / buffer", "delay at tt,", "slowest falling", "slowest falling",
             "least hysteresis", "ff, 85 C, 1.62 V:"],
            ["units", "l, um", "l, um", "at tt, uA", "fall / rise, ns", "at 1.62 V, ns", "at 1.98 V, ns",
             "at the corners, mV", "hysteresis, falling delay"]]
    for units, shift, buffer in VARIANTS:
        runs = variant_runs(Path(out) / name(units, shift, buffer))
        typical, crossing = runs["tt", "1.8"], runs[CROSSING["name"], None]
        low, high = slowest(runs, "1.62"), slowest(runs, "1.98")
        hysteresis = least_hysteresis(runs)
        rows.append([str(units), number(shift), number(buffer),
                     f"{typical['icore_ua']:.2f} / {typical['ibuf_ua']:.2f}",
                     f"{typical['delay_fall_ns']:.1f} / {typical['delay_rise_ns']:.1f}",
                     f"{low[0]:.1f} ({low[1]})", f"{high[0]:.1f} ({high[1]})",
                     f"{hysteresis[0]:.2f} ({hysteresis[1]}, {hysteresis[2]} V)",
                     f"{crossing['hyst_mv']:.2f} mV, {crossing['delay_fall_ns']:.1f} ns"])
    return rst_table(rows)


def points(folder):
    runs = variant_runs(folder)
    rows = [["Point", "delay, falling /", "trip points,", "offset", "hysteresis", "core", "buffer"],
            ["", "rising, ns", "low / high, mV", "mV", "mV", "uA", "uA"]]
    order = [(corner, vdd) for corner in CORNERS for vdd in (SUPPLIES if corner == "tt" else ["1.62", "1.98"])]
    for corner, vdd in order + [(CROSSING["name"], None)]:
        run = runs[corner, vdd]
        where = f"{corner}, {vdd} V" if vdd else "ff, 85 C, 1.62 V"
        offset = f"{run['offset_mv']:+.3f}".replace("-0.000", "0.000")
        rows.append([where, f"{run['delay_fall_ns']:.1f} / {run['delay_rise_ns']:.1f}",
                     f"{run['trip_low_mv']:+.2f} / {run['trip_high_mv']:+.2f}", offset,
                     f"{run['hyst_mv']:.2f}", f"{run['icore_ua']:.2f}", f"{run['ibuf_ua']:.2f}"])
    return rst_table(rows)


def main(argv):
    if len(argv) == 2 and argv[0] == "write":
        write(argv[1])
    elif len(argv) == 1 and argv[0] == "names":
        print(" ".join(name(*variant) for variant in VARIANTS))
    elif len(argv) == 2 and argv[0] == "summary":
        print(summary(argv[1]))
    elif len(argv) == 2 and argv[0] == "points":
        print(points(argv[1]))
    else:
        raise ValueError("usage: comp_variants.py write OUT | names | summary OUT | points FOLDER")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"comp_variants: {error}")
