import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNIT = "sky130_fd_pr__nfet_01v8 w=1 l=4 "


def units(text, drain, gate):
    """Bias-diode units with the given drain and gate, one instance each."""
    pattern = re.compile(rf"^x\S+ {re.escape(drain)} {re.escape(gate)} \S+ \S+ {re.escape(UNIT)}", re.M)
    return len(pattern.findall(text))


def test_bias_start_copies_every_tail_unit():
    tail = units((ROOT / "blocks" / "dilas_comp.spice").read_text(), "TAIL", "NBIAS")
    copy = units((ROOT / "benches" / "bias_start.sp").read_text(), "tail_replica", "xcore.nbias")
    assert tail > 0
    assert copy == tail


def test_units_known_answer():
    text = "\n".join([
        f"xmt1 TAIL NBIAS VSS VSS {UNIT}nf=1",
        f"xmt2 TAIL NBIAS VSS VSS {UNIT}nf=1",
        "xmt3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1",
        f"xmn1 NBIAS NBIAS VSS VSS {UNIT}nf=1",
        f"* xmt4 TAIL NBIAS VSS VSS {UNIT}nf=1",
    ])
    assert units(text, "TAIL", "NBIAS") == 2
    assert units(text, "NBIAS", "TAIL") == 0


def test_units_of_garbled_text_is_zero():
    assert units("xmt1 TAIL\nNBIAS VSS VSS", "TAIL", "NBIAS") == 0
