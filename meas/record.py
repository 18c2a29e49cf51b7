"""Behavioural model records"""

import subprocess
from pathlib import Path

import numpy as np

from meas import MeasError

COLUMNS = 6  # I and Q bits, then the stage-1 and stage-2 states of each path


def model_record(model, params, seed, clocks, tone, level, out, cwd=None):
    """Run the model binary for one record and return its clocks x 6 array."""
    out = Path(out)
    command = [str(model), f"+params={params}", f"+seed={seed}", f"+clocks={clocks}", f"+tone={tone!r}",
               f"+level={level}", f"+out={out}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    except OSError as error:
        raise MeasError(f"model run failed: {' '.join(command)}: {error}") from None
    if result.returncode != 0:
        raise MeasError(f"model run failed: {' '.join(command)}\n{result.stdout}{result.stderr}")

    # read and check the record
    path = out if cwd is None or out.is_absolute() else Path(cwd) / out
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasError(f"{path}: {error}") from None
    if data.shape != (clocks, COLUMNS) or not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: expected {clocks} finite lines of {COLUMNS} columns, read {data.shape}")
    return data
