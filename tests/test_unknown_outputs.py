import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import unknown_outputs  # noqa: E402

SCRIPT = ROOT / "scripts" / "unknown_outputs.py"


def summary(level, unknown):
    return f"{level}: run 3, output bit 7 unknown\n{level}: {unknown} unknown of 1368 output bits in 72 runs\n"


def run(tmp_path, texts):
    paths = []
    for index, text in enumerate(texts):
        path = tmp_path / f"reset_{index}.log"
        path.write_text(text)
        paths.append(str(path))
    return subprocess.run([sys.executable, str(SCRIPT), *paths], capture_output=True, text=True)


def test_counts_add_in_either_order(tmp_path):
    for texts in ([summary("rtl", 3), summary("gates", 40)], [summary("gates", 40), summary("rtl", 3)]):
        result = run(tmp_path, texts)
        assert result.returncode == 0
        assert result.stdout == "unknown_outputs = 43\n"


def test_clean_levels_give_zero(tmp_path):
    result = run(tmp_path, [summary("rtl", 0), summary("gates", 0)])
    assert result.stdout == "unknown_outputs = 0\n"


def test_a_level_without_summary_fails(tmp_path):
    result = run(tmp_path, [summary("rtl", 0), "FATAL: dilas_ctrl_reset_tb: only 12 samples\n"])
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_garbled_or_repeated_summary_fails():
    with pytest.raises(ValueError):
        unknown_outputs.level_count("rtl: 0 unknown of output bits in 72 runs\n")
    with pytest.raises(ValueError):
        unknown_outputs.level_count(summary("rtl", 0) * 2)
    with pytest.raises(ValueError):
        unknown_outputs.level_count("rtl: 5 unknown of 4 output bits in 1 runs\n")
    with pytest.raises(ValueError):
        unknown_outputs.total([summary("rtl", 0), summary("rtl", 0)])


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
