#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
LIBRARIES = ("ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95", "ff_100C_1v95")


def run(command, log, env=None):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        sys.stderr.write("\n".join(lines[-30:]) + "\n")
        sys.exit(f"failed ({status}): {' '.join(map(str, command))}, log in {log}")


def main():
    parser = argparse.ArgumentParser(description="dilas_ctrl through the stock OpenROAD flow, timed at four libraries")
    parser.add_argument("--work", default="build/flow", help="run folder, emptied first")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        sys.exit("FLOW_HOME does not name the OpenROAD flow scripts")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_lib = Path(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/lib")

    work = (ROOT / args.work).resolve()
    if work.exists():
        shutil.rmtree(work)
    timing = work / "timing"
    timing.mkdir(parents=True)
    start = time.monotonic()

    # synthesis to route
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={args.cores}", f"PDK_ROOT={pdk_root}", "finish"], work / "flow.log")

    # one library at a time on the routed design
    results = work / "results/sky130hd/dilas_ctrl/base"
    for library in LIBRARIES:
        liberty = kit_lib / f"sky130_fd_sc_hd__{library}.lib"
        if not liberty.is_file():
            sys.exit(f"missing library {liberty}")
        env = dict(os.environ, TIMING_LIBRARY=str(liberty), TIMING_RESULTS=str(results),
                   TIMING_SDC=str(FLOW_DIR / "constraint.sdc"), TIMING_REPORT=str(timing / f"{library}.rpt"))
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(args.cores), str(FLOW_DIR / "timing.tcl")],
            timing / f"{library}.log", env)

    print(f"flow and timing done in {time.monotonic() - start:.0f} s, reports in {timing}", file=sys.stderr)


if __name__ == "__main__":
    main()
