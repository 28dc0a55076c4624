#!/usr/bin/env python3
"""Sum of the unknown output bits that the reset test found at each level it ran."""

import re
import sys
from pathlib import Path

SUMMARY = re.compile(r"^(\w+): (\d+) unknown of (\d+) output bits in (\d+) runs$")


def level_count(text):
    """The level's name and its unknown output bits, from the one summary line of a run."""
    found = [SUMMARY.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ValueError(f"{len(found)} summary lines, not 1")
    level, unknown, bits, runs = found[0].group(1), *map(int, found[0].group(2, 3, 4))
    if runs == 0 or bits == 0 or unknown > bits:
        raise ValueError(f"{level}: {unknown} unknown of {bits} bits in {runs} runs")
    return level, unknown


def total(texts):
    counts = dict()
    for text in texts:
        level, unknown = level_count(text)
        if level in counts:
            raise ValueError(f"level {level} twice")
        counts[level] = unknown
    return sum(counts.values())


def main(paths):
    if not paths:
        raise SystemExit("usage: unknown_outputs.py LOG...")
    try:
        figure = total(Path(path).read_text() for path in paths)
    except (OSError, ValueError) as error:
        raise SystemExit(f"unknown_outputs.py: {error}")
    print(f"unknown_outputs = {figure}")


if __name__ == "__main__":
    main(sys.argv[1:])
