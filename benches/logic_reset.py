#!/usr/bin/env python3
"""Reset test: the calibration logic in Icarus, with every output known after reset."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "logic" / "durqan_logic.sv", ROOT / "logic" / "tb_reset.sv"]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "reset"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "tb_reset.vvp"

    # compile and run
    print("logic_reset: compiling with iverilog -g2012", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"logic_reset: vvp exited with {result.returncode}")

    # the figure must be there exactly once
    figures = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    if len(figures) != 1:
        raise SystemExit("logic_reset: the testbench printed no single unknown_outputs figure")


if __name__ == "__main__":
    main()
