import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import write_cap  # noqa: E402


def test_committed_netlist_is_current():
    assert (ROOT / "blocks" / "dilas_cap.spice").read_text() == write_cap.netlist()


def test_units_can_be_drawn():
    units = re.findall(r"(?m)^xc\d+ VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$", write_cap.netlist())
    assert len(units) == write_cap.UNITS
    assert all(float(w) <= 30 and float(l) <= 30 for w, l in units)
    assert " m=" not in write_cap.netlist()
