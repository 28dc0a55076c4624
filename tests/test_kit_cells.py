import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "dilas.toml"
CONTROLLER = ROOT / "build" / "ctrl" / "dilas_ctrl.spice"
KIT_PREFIX = "sky130_fd_sc_hd__"


def instances(path):
    """Subcircuit names of the x instances in a SPICE file, continuation lines joined."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    names = set()
    for line in lines:
        tokens = [token for token in line.split() if "=" not in token]
        if len(tokens) > 1 and tokens[0][0] in "xX":
            names.add(tokens[-1])
    return names


def kit_cells(names):
    return {name for name in names if name.startswith(KIT_PREFIX)}


@pytest.fixture(scope="module")
def config():
    return tomllib.loads(CONFIG.read_text())


def controller_cells():
    # the netlist is built by make, and without it nothing below can be compared
    assert CONTROLLER.is_file(), f"{CONTROLLER.relative_to(ROOT)} is missing, run make first"
    cells = kit_cells(instances(CONTROLLER))
    assert cells, f"{CONTROLLER.relative_to(ROOT)} has no kit cells"
    return cells


def bench_cells():
    cells = set()
    for path in sorted((ROOT / "benches").iterdir()) + sorted((ROOT / "blocks").glob("*.spice")):
        if path.suffix in (".sp", ".spice"):
            cells |= kit_cells(instances(path))
    return cells


def test_listed_kit_cells_equal_the_used_ones(config):
    listed = kit_cells(config["library"]["cells"])
    used = controller_cells() | bench_cells()
    assert sorted(used - listed) == [], "used but not listed"
    assert sorted(listed - used) == [], "listed but not used"


def test_controller_is_not_listed(config):
    assert "dilas_ctrl" not in config["library"]["cells"]


def test_kit_cells_are_extracted(config):
    assert config["library"].get("parasitics") == "c"
    own = {cell["name"]: cell for cell in config.get("cell", [])}
    for name in kit_cells(config["library"]["cells"]):
        assert own.get(name, {}).get("parasitics", "c") == "c", name


def test_instances_found_across_continuation(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("x1 a b\n+ c sky130_fd_sc_hd__inv_1\nxbig a b sky130_fd_sc_hd__dfrtp_1 m=1\n"
                    "r1 a b 1k\n* x9 a sky130_fd_sc_hd__nand2_1\n")
    assert instances(deck) == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1"}


def test_model_bench_lists_every_library_cell(config):
    # a command bench's netlist holds only the cells that it lists
    bench = next(bench for bench in config["bench"] if bench["name"] == "model")
    assert sorted(bench["cell"]) == sorted(config["library"]["cells"])
