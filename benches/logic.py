#!/usr/bin/env python3
"""Logic bench: the calibration logic around the behavioural model, self-checking."""

import math
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import MeasError  # noqa: E402
from meas import read_columns, rotation  # noqa: E402
from meas.calibration import nearest_code, read_figures, read_sweep  # noqa: E402

BINARY = ROOT / "build" / "logic" / "Vtb_logic"
CASES = ROOT / "tests" / "cases"
FS = 125e6
TARGET = 4.092e6
CAL_CLOCKS = 14324
MIDDLE_CODE = 16

# the reset synchroniser's two stages, then the sequence's first edge
HOLD_RELEASE_CLOCKS = 3

CALIBRATE_FIGURES = ("hold_release_clocks", "cal_clocks", "kick_clocks", "cal_entries",
                     "reset_outputs_ok", "code", "cal_error", "cal_after_done")
BYPASS_FIGURES = ("reset_outputs_ok", "cal_clocks", "done_clocks", "code", "cal_error", "hold",
                  "code_later")

# rotation at code 16 with the ideal gc of 51 uS on 2 pF
ROTATION_16 = 51e-6 / (2 * math.pi * 2e-12)
SHIFT_TOLERANCE = 0.002
AMPLITUDE = (0.18, 0.22)

# stage-1 radius after two clocks of gd at vref on 2 pF, 0.26 V, and the cells' growth
KICK_MV = (240, 290)

# parameter file, gc scale and the outcome: the nearest code from the model's own sweep, or
# code 16 with cal_error
SEARCH_CASES = [
    ("logic_gc_100.params", 1.0, "gc at its value"),
    ("logic_gc_080.params", 0.8, "gc at 0.8"),
    ("logic_gc_120.params", 1.2, "gc at 1.2"),
    ("logic_beyond_code0.params", 0.65, "gc at 0.65, target above code 0"),
    ("logic_beyond_code31.params", 1.35, "gc at 1.35, target below code 31"),
]
ERROR_CASES = [
    ("logic_no_ring.params", "sustaining cells off"),
    ("logic_reverse.params", "gc reversed, clockwise rotation"),
]
RESTART_CASE = "logic_gc_080.params"
RESTART_AT = 5000
BYPASS_TRIM = (9, 23)

failures = 0


def check(name, passed, detail):
    global failures
    print(f"logic: {'pass' if passed else 'FAIL'} {name}: {detail}", flush=True)
    if not passed:
        failures += 1


def run(params, *plusargs):
    result = subprocess.run([str(BINARY), f"+params={params}", *plusargs],
                            capture_output=True, text=True, cwd=WORK)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"logic: the testbench failed on {params.name}")
    return result.stdout


def calibrate(params, *plusargs):
    log = run(params, "+mode=" + ("restart" if plusargs else "calibrate"), *plusargs)
    for line in log.splitlines():
        if line.startswith("tb_logic: window"):
            print("  " + line, flush=True)
    return read_figures(log, CALIBRATE_FIGURES)


def check_sequence(name, figures):
    check(f"{name} reset", figures["reset_outputs_ok"] == 1, "outputs at their reset values")
    check(f"{name} hold", figures["hold_release_clocks"] == HOLD_RELEASE_CLOCKS,
          f"hold released {figures['hold_release_clocks']} clocks after reset release")
    check(f"{name} time", 0 < figures["cal_clocks"] <= CAL_CLOCKS,
          f"cal_done {figures['cal_clocks']} clocks after hold release, limit {CAL_CLOCKS}")
    check(f"{name} kick", figures["kick_clocks"] == 2, f"kick for {figures['kick_clocks']} clocks")
    check(f"{name} mode", figures["cal_entries"] == 1 and figures["cal_after_done"] == 0,
          f"calibration entered {figures['cal_entries']} times, cal {figures['cal_after_done']} when done")


def sustained_amplitudes(sweep):
    table = read_columns(sweep, (4,))
    amplitudes = []
    for code in range(32):
        rows = table[table[:, 0] == code]
        amplitudes.append(rotation.amplitude(rows[:, 1] / FS, rows[:, 2], rows[:, 3]))
    return amplitudes


def search_case(file_name, scale, about):
    params = CASES / file_name
    sweep = WORK / (params.stem + ".sweep.txt")
    kick = read_figures(run(params, "+mode=sweep", f"+out={sweep}"), ("kick_mv",))["kick_mv"]
    frequencies = read_sweep(sweep, FS)
    expected, beyond = nearest_code(frequencies, TARGET)

    # the case must move the rotation by its gc scale, and the cells must hold the amplitude
    error = frequencies[16] / (scale * ROTATION_16) - 1
    check(f"{params.stem} rotation", abs(error) <= SHIFT_TOLERANCE,
          f"code 16 at {frequencies[16] / 1e6:.4f} MHz, {100 * error:+.3f}% from gc/C at {scale} gc")
    check(f"{params.stem} kick radius", KICK_MV[0] <= kick <= KICK_MV[1],
          f"stage-1 radius {kick} mV after the kick at code 16")
    amplitudes = sustained_amplitudes(sweep)
    check(f"{params.stem} amplitude", AMPLITUDE[0] <= min(amplitudes) and max(amplitudes) <= AMPLITUDE[1],
          f"sustained stage-1 amplitude {min(amplitudes):.4f} to {max(amplitudes):.4f} V over the codes")
    print(f"logic: {file_name} ({about}): code 0 at {frequencies[0] / 1e6:.4f} MHz, "
          f"code 31 at {frequencies[-1] / 1e6:.4f} MHz, nearest {TARGET / 1e6:.3f} MHz is code "
          f"{expected}{' (beyond the range)' if beyond else ''}", flush=True)

    figures = calibrate(params)
    check_sequence(params.stem, figures)
    code = figures["code"]
    if beyond:
        check(f"{params.stem} code", code == expected and figures["cal_error"] == 1,
              f"code {code}, cal_error {figures['cal_error']}, expected end code {expected} with cal_error")
    else:
        check(f"{params.stem} code", abs(code - expected) <= 1 and figures["cal_error"] == 0,
              f"code {code} ({frequencies[code] / 1e6:.4f} MHz), cal_error {figures['cal_error']}, "
              f"nearest code {expected} ({frequencies[expected] / 1e6:.4f} MHz)")
    return figures


def error_case(file_name, about):
    params = CASES / file_name
    print(f"logic: {file_name} ({about})", flush=True)
    figures = calibrate(params)
    check_sequence(params.stem, figures)
    check(f"{params.stem} code", figures["code"] == MIDDLE_CODE and figures["cal_error"] == 1,
          f"code {figures['code']}, cal_error {figures['cal_error']}, expected code 16 with cal_error")


def restart_case(clean):
    params = CASES / RESTART_CASE
    print(f"logic: {RESTART_CASE} with a reset {RESTART_AT} clocks after release", flush=True)
    figures = calibrate(params, f"+restart_at={RESTART_AT}")
    name = params.stem + " restart"
    check_sequence(name, figures)
    check(f"{name} code", figures["code"] == clean["code"] and figures["cal_error"] == clean["cal_error"],
          f"code {figures['code']}, cal_error {figures['cal_error']}, "
          f"against code {clean['code']}, cal_error {clean['cal_error']} without the reset")


def bypass_case():
    params = CASES / "logic_gc_100.params"
    trim, later = BYPASS_TRIM
    print(f"logic: cal_bypass with trim_in {trim}, then {later}", flush=True)
    figures = read_figures(run(params, "+mode=bypass", f"+trim={trim}", f"+trim_later={later}"),
                           BYPASS_FIGURES)
    check("bypass reset", figures["reset_outputs_ok"] == 1, "outputs at their reset values")
    check("bypass mode", figures["cal_clocks"] == 0 and figures["hold"] == 0,
          f"{figures['cal_clocks']} clocks in calibration, hold {figures['hold']}")
    check("bypass done", 0 < figures["done_clocks"] <= HOLD_RELEASE_CLOCKS and figures["cal_error"] == 0,
          f"cal_done after {figures['done_clocks']} clocks, cal_error {figures['cal_error']}")
    check("bypass code", figures["code"] == trim and figures["code_later"] == later,
          f"code {figures['code']}, then {figures['code_later']}")


def main():
    global WORK
    WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run"))
    WORK.mkdir(parents=True, exist_ok=True)
    start = time.process_time()

    # build the testbench
    print("logic: building the testbench", flush=True)
    build = subprocess.run(["make", "-s", "logic-bench"], cwd=ROOT)
    if build.returncode != 0:
        raise SystemExit("logic: make logic-bench failed")

    # calibration against the model's own rotation
    clean = {}
    for file_name, scale, about in SEARCH_CASES:
        clean[file_name] = search_case(file_name, scale, about)
    for file_name, about in ERROR_CASES:
        error_case(file_name, about)
    restart_case(clean[RESTART_CASE])
    bypass_case()

    children = os.times()
    print(f"logic: {time.process_time() - start + children.children_user:.1f} CPU-s", flush=True)
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        raise SystemExit(f"logic: {error}")
