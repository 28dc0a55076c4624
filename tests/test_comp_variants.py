import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import comp_variants  # noqa: E402

SCRIPT = ROOT / "scripts" / "comp_variants.py"

NETLIST = """* tail
xmt1 TAIL NBIAS VSS VSS unit
xmt2 TAIL NBIAS VSS VSS unit

xm17 SHIFT VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 $ level shift
xm13 T G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 $ buffer tail
"""

LAYOUT = """            island(1.0, 4.0, "VSS NBIAS TAIL NBIAS VSS"),
            island(1.0, 4.0, "START NBIAS VSS NBIAS NBIAS"),
            island(0.42, 4.0, "SHIFT VIN@4 VSS G T"),
"""


def figures(fall, hysteresis=4.0):
    return {"delay_fall_ns": fall, "delay_rise_ns": fall * 0.7, "trip_low_mv": -hysteresis / 2,
            "trip_high_mv": hysteresis / 2, "offset_mv": 0.0, "hyst_mv": hysteresis, "icore_ua": 9.0, "ibuf_ua": 1.5}


def line(corner, vdd, values):
    where = f"{corner} vdd={vdd}" if vdd else corner
    return f"comp_offset {where}: " + ", ".join(f"{key}={value}" for key, value in values.items())


def write_logs(folder, runs):
    folder.mkdir(parents=True, exist_ok=True)
    crossing = comp_variants.CROSSING["name"]
    (folder / "corners.log").write_text("\n".join(
        [line(corner, vdd, values) for (corner, vdd), values in runs.items() if corner != crossing]
        + ["Not a sign-off."]) + "\n")
    (folder / "crossing.log").write_text(line(crossing, None, runs[crossing, None]) + "\n")


def every_point(fall=100.0):
    runs = {(corner, vdd): figures(fall) for corner in comp_variants.CORNERS for vdd in comp_variants.SUPPLIES}
    runs[comp_variants.CROSSING["name"], None] = figures(fall)
    return runs


def test_comparator_sets_units_and_lengths():
    text = comp_variants.comparator(NETLIST, 5, 3.3, 6.0)
    units = [row for row in text.splitlines() if row.startswith("xmt")]
    assert [row.split()[0] for row in units] == ["xmt1", "xmt2", "xmt3", "xmt4", "xmt5"]
    assert " l=3.3 " in next(row for row in text.splitlines() if row.startswith("xm17"))
    assert " l=6 " in next(row for row in text.splitlines() if row.startswith("xm13"))
    assert text.index("xmt5") < text.index("xm17")


def test_comparator_without_level_shift_fails():
    with pytest.raises(ValueError, match="xm17"):
        comp_variants.comparator(NETLIST.replace("xm17", "xm18"), 4, 4.0, 4.0)


def test_comparator_without_tail_fails():
    with pytest.raises(ValueError, match="tail"):
        comp_variants.comparator(NETLIST.replace("xmt", "xmq"), 4, 4.0, 4.0)


def test_drawing_alternates_tail_drains_and_sources():
    text = comp_variants.drawing(LAYOUT, 3, 5.0, 6.0)
    assert 'island(1.0, 4.0, "VSS NBIAS TAIL NBIAS VSS NBIAS TAIL")' in text
    assert 'island(0.42, 6, "SHIFT VIN@5 VSS G T")' in text
    text = comp_variants.drawing(LAYOUT, 4, 4.0, 4.0)
    assert text.count("NBIAS TAIL") + text.count("TAIL NBIAS") == 4


def test_drawing_without_tail_island_fails():
    with pytest.raises(ValueError, match="tail island"):
        comp_variants.drawing(LAYOUT.replace("VSS NBIAS TAIL", "VSS NBIAS TALL"), 4, 4.0, 4.0)


def test_slowest_and_least_pick_either_order():
    runs = every_point()
    runs["ss_hot", "1.98"] = figures(130.0, 6.6)
    runs["ss_cold", "1.98"] = figures(129.0, 2.5)
    assert comp_variants.slowest(runs, "1.98") == (130.0, "ss_hot")
    assert comp_variants.least_hysteresis(runs) == (2.5, "ss_cold", "1.98")
    runs["ss_hot", "1.98"], runs["ss_cold", "1.98"] = figures(129.0, 2.5), figures(130.0, 6.6)
    assert comp_variants.slowest(runs, "1.98") == (130.0, "ss_cold")
    assert comp_variants.least_hysteresis(runs) == (2.5, "ss_hot", "1.98")
    assert comp_variants.slowest(runs, "1.62") == (100.0, "tt")


def test_points_table_reads_the_logs(tmp_path):
    runs = every_point()
    runs["tt", "1.8"] = figures(122.1, 4.8)
    write_logs(tmp_path, runs)
    table = comp_variants.points(tmp_path)
    assert "tt, 1.8 V" in table and "122.1 / 85.5" in table and "-2.40 / +2.40" in table
    assert "ss_hot, 1.8 V" not in table


def test_missing_point_fails(tmp_path):
    runs = every_point()
    del runs["ff_cold", "1.62"]
    write_logs(tmp_path, runs)
    with pytest.raises(ValueError, match="ff_cold 1.62"):
        comp_variants.variant_runs(tmp_path)


def test_garbled_figure_fails(tmp_path):
    runs = every_point()
    write_logs(tmp_path, runs)
    log = tmp_path / "crossing.log"
    log.write_text(log.read_text().replace("hyst_mv=", "hyst="))
    with pytest.raises(ValueError, match="ff_hot_1v62"):
        comp_variants.variant_runs(tmp_path)


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "points", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "comp_variants:" in result.stderr


def test_variants_stay_out_of_signoff():
    with pytest.raises(ValueError, match="signoff"):
        comp_variants.write("signoff/variants")
