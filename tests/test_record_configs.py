import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import record_configs  # noqa: E402

SCRIPT = ROOT / "scripts" / "record_configs.py"


def project():
    return (tomllib.loads((ROOT / record_configs.CONFIG).read_text()),
            tomllib.loads((ROOT / record_configs.LIMITS).read_text()))


def rows(text):
    return {row["name"]: row for row in tomllib.loads(text)["spec"]}


def test_crossings_keep_the_locked_limits():
    config, limits = project()
    written = tomllib.loads(record_configs.crossings(config, limits))
    locked = {row["name"]: row for row in limits["spec"]}
    assert [corner["name"] for corner in written["corner"]] == [corner["name"] for corner in record_configs.CORNERS]
    for row in written["spec"]:
        if row["name"] in locked:
            for bound in ("min", "max"):
                assert row.get(bound) == locked[row["name"]].get(bound)
    assert "samples" not in rows(record_configs.crossings(config, limits))["offset"]


def test_mismatch_row_has_samples_at_its_point():
    written = rows(record_configs.mismatch(*project()))
    assert written["vout_mean_mismatch"]["samples"] == record_configs.MISMATCH_SAMPLES
    assert written["vout_mean_mismatch"]["at"] == written["vout_mean_nominal"]["at"] == record_configs.MISMATCH_AT
    assert "samples" not in written["vout_mean_nominal"]


def test_missing_row_fails():
    config, limits = project()
    limits["spec"] = [row for row in limits["spec"] if row["name"] != "bias_startup"]
    with pytest.raises(ValueError, match="bias_startup"):
        record_configs.crossings(config, limits)


def test_refuses_signoff_folder_and_unknown_kind(tmp_path):
    for kind, output in (("crossings", "signoff/crossings.toml"), ("nokind", str(tmp_path / "x.toml"))):
        result = subprocess.run([sys.executable, str(SCRIPT), kind, output], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode != 0
        assert not (ROOT / "signoff" / "crossings.toml").exists()
        assert not (tmp_path / "x.toml").exists()


def test_model_configurations_change_only_the_command():
    config, limits = project()
    original = next(bench for bench in config["bench"] if bench["name"] == "model")
    for writer, command, corners in ((record_configs.model_params, record_configs.MODEL_CHARACTERISE,
                                      [corner["name"] for corner in limits["corner"]]),
                                     (record_configs.model_fault, record_configs.MODEL_WITHOUT_LOOP, ["tt"])):
        written = tomllib.loads(writer(config, limits))
        (bench,) = written["bench"]
        assert bench["command"] == command
        assert bench["cell"] == original["cell"]
        assert [corner["name"] for corner in written["corner"]] == corners
        assert "spec" not in written


def test_model_configuration_needs_the_command_bench():
    config, limits = project()
    config["bench"] = [bench for bench in config["bench"] if bench["name"] != "model"]
    with pytest.raises(ValueError, match="no command bench model"):
        record_configs.model_params(config, limits)


def test_recovery_mismatch_holds_every_sample_at_one_point():
    written = tomllib.loads(record_configs.recovery_mismatch(*project()))
    assert [corner["name"] for corner in written["corner"]] == ["ff_cold"]
    assert written["corner"][0]["process"] == "ff" and written["corner"][0]["temp"] == 0
    assert [bench["name"] for bench in written["bench"]] == ["loop"]
    found = {row["name"]: row for row in written["spec"]}
    assert sorted(found) == ["recovery_high_mismatch", "recovery_low_mismatch", "ripple_recovery_mismatch"]
    for row in found.values():
        assert row["samples"] == 30
        assert "statistic" not in row
        assert row["at"]["vout_start"] == 1.5
        assert row["at"]["vdd"] == 1.98
        assert row["at"]["iload"] == "100u"
        assert row["corners"] == ["ff_cold"]


def test_long_cycle_lengthens_only_the_loop_bench():
    config, limits = project()
    written = tomllib.loads(record_configs.long_cycle(config, limits))
    (bench,) = written["bench"]
    original = next(bench for bench in config["bench"] if bench["name"] == "loop")
    assert bench["minutes"] == record_configs.LONG_CYCLE_MINUTES
    assert {key: entry for key, entry in bench.items() if key != "minutes"} == original
    assert "spec" not in written
    config["bench"] = [bench for bench in config["bench"] if bench["name"] != "loop"]
    with pytest.raises(ValueError, match="no bench loop"):
        record_configs.long_cycle(config, limits)
