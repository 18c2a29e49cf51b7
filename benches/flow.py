#!/usr/bin/env python3
"""Flow bench: the calibration logic through the stock OpenROAD flow, routed and timed."""

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import MeasError  # noqa: E402
from meas.flow import drc_violations, timing  # noqa: E402

DESIGN = "durqan_logic"
PLATFORM = "ihp-sg13g2"
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("flow: FLOW_HOME is not set")
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"))
    work = run_dir / "flow"
    env = dict(os.environ, FLOW_WORK=str(work))
    start = time.time()

    # place and route
    result = subprocess.run(["bash", str(ROOT / "logic" / "flow.sh")], cwd=ROOT, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "flow.log").write_text(result.stdout)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-4000:])
        raise SystemExit(f"flow: the stock flow exited with {result.returncode}, log in {run_dir}/flow.log")
    print(f"flow: routed in {time.time() - start:.0f} s, {children_cpu():.0f} CPU-s", flush=True)

    # DRC of the detailed router
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.exists():
        raise SystemExit(f"flow: no DRC report {drc_report}")
    drc = drc_violations(drc_report.read_text())

    # antennas and slack at both corners with the flow's own extraction
    libs = Path(flow_home) / "platforms" / PLATFORM / "lib"
    env = dict(os.environ, RESULTS=str(results), SLOW_LIB_FILES=str(libs / SLOW_LIB),
               FAST_LIB_FILES=str(libs / FAST_LIB))
    report = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                             str(ROOT / "logic" / "flow_report.tcl")],
                            cwd=run_dir, env=env, capture_output=True, text=True)
    (run_dir / "flow_report.log").write_text(report.stdout + report.stderr)
    if report.returncode != 0:
        sys.stdout.write(report.stdout[-4000:] + report.stderr[-4000:])
        raise SystemExit(f"flow: the timing report exited with {report.returncode}")
    figures = timing(report.stdout)
    print(f"flow: {drc} DRC violations, {figures['antenna_nets']} antenna nets", flush=True)
    print(f"flow: {children_cpu():.0f} CPU-s in all", flush=True)

    print(f"route_violations = {drc + figures['antenna_nets']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        raise SystemExit(f"flow: {error}")
