#!/usr/bin/env python3
"""Model bench: the real-number model run on parameters from block simulations."""

import fcntl
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import blocks  # noqa: E402

from meas import MeasError, loopfit, spectrum  # noqa: E402
from meas.record import model_record  # noqa: E402
from meas.calibration import read_figures, read_sweep  # noqa: E402

MODEL = spice.ROOT / "build" / "model" / "Vtb_model"
LOGIC = spice.ROOT / "build" / "logic" / "Vtb_logic"
TARGET_HZ = 4.092e6
FS = 125e6
RECORD = 32768
SETTLE = 1024
TONE_HZ = 1089 * FS / RECORD
LEVELS = [-40.0, -30.0, -20.0, -12.0, -6.0, -3.0, -2.0, -1.0]
IMAGE_LEVEL = -6.0
STEPS = 64

# Loop delay. The model samples Y at the clock edge, so the preamplifier's delay adds to the DAC's
# in both paths. The DAC-to-Y path sees the DAC after the quantizer's clock-to-DAC delay and the
# preamplifier's delay, both simulated here. gd sees it later by its own lag at 62.5 MHz, also
# simulated here, and by the rest of the delay from the DAC to the turn of the ramp at Y (gm1,
# the Y node and the turn of the stage). That rest is held at its tt value: 0.559 Ts at Y in the
# loop_delay bench (schematic, run before landing), less the quantizer bench's 1.18 ns
# clock-to-DAC delay and gd's 0.181 ns lag at tt.
Y_DELAY_TT = 0.559 / FS
CLOCK_TO_DAC_TT = 1.18e-9
GD_LAG_TT = 0.181e-9
REST_DELAY = Y_DELAY_TT - CLOCK_TO_DAC_TT - GD_LAG_TT

# The logic releases hold on the third clock after reset release (its reset synchroniser), and
# counts its sequence from there.
HOLD_RELEASE_CLOCKS = 3
CALIBRATE_FIGURES = ("hold_release_clocks", "cal_clocks", "code", "cal_error")

RPPD_CELLS = ["g1", "gd", "g1b", "gm1", "gm2"]
RHIGH_CELLS = ["gb1"]


def simulate(name, make, keys, folder):
    """Seed a deck's operating point, run it from there, and read its figures."""
    run = folder / name
    nodeset = spice.seed(make(operating_point=True), run)
    text = spice.run(make(nodeset=nodeset), run, name)
    return spice.values(text, keys)


def admittance(values, tag, suffix=""):
    """Transadmittance in S from a deck's real and imaginary figures in uS."""
    if suffix:
        return complex(values[f"{tag}_re_{suffix}"], values[f"{tag}_im_{suffix}"]) * 1e-6
    return complex(values[f"{tag}_re_us"], values[f"{tag}_im_us"]) * 1e-6


def trim_tables(trim):
    """Scale of the rppd and rhigh cells at every code against code 16, and gc's lead."""
    gc = {code: admittance(trim, "gc_1i", f"c{code:02d}") for code in blocks.CODES}
    g2 = {code: admittance(trim, "g2_1i", f"c{code:02d}") for code in blocks.CODES}
    rppd = loopfit.trim_scale({code: value.real for code, value in gc.items()})
    rhigh = loopfit.trim_scale({code: value.real for code, value in g2.items()})
    lead = {code: gc[code].imag - gc[blocks.RESET_CODE].imag for code in blocks.CODES}
    return rppd, rhigh, lead, g2


def parameters(cells, nodes, rppd, rhigh, lead, g2_law, code):
    """Model parameters at a trim code, by key.

    Each node's loss is its measured net conductance plus the quadrature part of its gc
    cell's transadmittance, because a lead of gc damps the stage. The g2 cell's change with
    code and the lead's change with code are those of the trim deck's cells.
    """
    g2_step = g2_law[code].real - g2_law[blocks.RESET_CODE].real
    params = {}
    for path in "iq":
        for cell in RPPD_CELLS:
            params[f"{cell}_{path}"] = abs(admittance(cells, f"{cell}_{path}")) * rppd[code]
        for cell in RHIGH_CELLS:
            params[f"{cell}_{path}"] = abs(admittance(cells, f"{cell}_{path}")) * rhigh[code]
        params[f"gdy_{path}"] = -admittance(cells, f"dy{path}").real * rppd[code]
        params[f"gd_delay_{path}"] = REST_DELAY + cells[f"gd_{path}_delay_62m_ns"] * 1e-9
        for stage in (1, 2):
            node = f"{stage}{path}"
            gc = admittance(cells, f"gc_{node}")
            params[f"gc_{node}"] = gc.real * rppd[code]
            params[f"g2_{node}"] = nodes[f"node_{node}_us"] * 1e-6 + g2_step + gc.imag + lead[code]
            params[f"c_{node}"] = nodes[f"node_{node}_ff"] * 1e-15
    return params


def centre(params):
    """Mean of the two stages' resonances in the model."""
    stages = [loopfit.stage_resonance(params[f"gc_{s}i"], params[f"gc_{s}q"], params[f"g2_{s}i"],
                                      params[f"g2_{s}q"], params[f"c_{s}i"], params[f"c_{s}q"])
              for s in (1, 2)]
    return sum(stages) / 2


def write_params(path, params, noise, loop_delay, law):
    lines = ["# Durqan model parameters from block simulations", "fs = 125e6", f"steps = {STEPS}",
             "vref = 0.9", "rsum = 10e3", f"noise = {noise:.6g}", "cb1 = 0",
             f"loop_delay = {loop_delay:.6g}", "y_pole = 0", "offset = 0"]
    lines += [f"{key} = {value:.8g}" for key, value in sorted(params.items())]
    lines.append("# extra DAC delay against |Y| at the sampling edge (V, s)")
    for point, (level, delay) in enumerate(law):
        lines += [f"decision_y_{point:02d} = {level:.6g}", f"decision_delay_{point:02d} = {delay:.6g}"]
    path.write_text("\n".join(lines) + "\n")


def write_calibration(path, params, noise, loop_delay, law, rppd, rhigh):
    """Values at code 16 with the trim tables, for the model driven by the calibration logic.

    The model scales every cell from code 16 by the tables. A node's loss keeps its code-16
    value, because the change of gc's lead with code is not a table of the model.
    """
    write_params(path, params, noise, loop_delay, law)
    lines = ["# gm scale against code 16, rppd and rhigh cells"]
    lines += [f"trim_rppd_c{code:02d} = {rppd[code]:.8g}" for code in blocks.CODES]
    lines += [f"trim_rhigh_c{code:02d} = {rhigh[code]:.8g}" for code in blocks.CODES]
    with path.open("a") as out:
        out.write("\n".join(lines) + "\n")


def build(target, binary):
    """Build a Verilator binary once; concurrent samples wait on the lock."""
    with open(spice.ROOT / "build" / ".model.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-s", target], cwd=spice.ROOT, capture_output=True, text=True)
        if result.returncode != 0 or not binary.exists():
            raise spice.BenchError(f"make {target} failed: {result.stdout}{result.stderr}")


def run_logic(params_path, folder, *plusargs):
    """The calibration logic around the model, as the logic bench runs it."""
    command = [str(LOGIC), f"+params={params_path}", *plusargs]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise spice.BenchError(f"logic run failed: {' '.join(command)}\n{result.stdout}{result.stderr}")
    return result.stdout


def calibrate(params_path, folder):
    """Code, cal_error and the time from reset release to cal_done, in clocks."""
    figures = read_figures(run_logic(params_path, folder, "+mode=calibrate"), CALIBRATE_FIGURES)
    return figures["code"], figures["cal_error"], figures["hold_release_clocks"] + figures["cal_clocks"]


def kicked_rotation(params_path, folder):
    """The model's kicked stage-1 rotation at every code, in Hz."""
    sweep = folder / "kick_sweep.txt"
    run_logic(params_path, folder, "+mode=sweep", f"+out={sweep}")
    frequencies = read_sweep(sweep, FS)
    sweep.unlink()
    return frequencies


def block_figures(corner, folder):
    """Block simulations at a corner and sample, reduced to what the model takes."""
    cells = simulate("cells", lambda **kw: blocks.cells_deck(corner, **kw), blocks.cells_keys(), folder)
    trim = simulate("trim", lambda **kw: blocks.trim_deck(corner, **kw), blocks.trim_keys(), folder)
    nodes = simulate("nodes", lambda **kw: blocks.node_deck(corner, **kw), blocks.node_keys(), folder)
    edges = simulate("quantizer", lambda **kw: blocks.quantizer_deck(corner, **kw), blocks.quantizer_keys(),
                     folder)
    rppd, rhigh, lead, g2_law = trim_tables(trim)
    gains = [abs(admittance(cells, f"g1_{path}")) for path in "iq"]
    clock_to_dac = loopfit.mean_delay([edges[f"dac_delay_{k}_ns"] * 1e-9 for k in blocks.QUANTIZER_EDGES])
    preamp = loopfit.mean_delay([edges["preamp_delay_ns"] * 1e-9])
    law = loopfit.decision_law(blocks.quantizer_edges(edges))
    return {"cells": cells, "nodes": nodes, "rppd": rppd, "rhigh": rhigh, "lead": lead, "g2_law": g2_law,
            "noise": loopfit.input_noise(cells["noise_pa"] * 1e-12, gains),
            "clock_to_dac": clock_to_dac, "preamp": preamp, "decision_law": law}


def at_code(figures, code):
    return parameters(figures["cells"], figures["nodes"], figures["rppd"], figures["rhigh"], figures["lead"],
                      figures["g2_law"], code)


def calibration_file(figures, path):
    """Parameter file for the model in calibration: code-16 values and the trim tables."""
    write_calibration(path, at_code(figures, blocks.RESET_CODE), figures["noise"],
                      figures["clock_to_dac"] + figures["preamp"], figures["decision_law"], figures["rppd"],
                      figures["rhigh"])
    return path


def run_model(params_path, seed, level, folder):
    out = folder / f"bits_{level:+.0f}.txt"
    try:
        data = model_record(MODEL, params_path, seed, SETTLE + RECORD, TONE_HZ, level, out)
    except MeasError as error:
        raise spice.BenchError(str(error)) from None
    out.unlink()
    return spectrum.measure_bits(data[:, 0], data[:, 1], clocks=SETTLE + RECORD, record=RECORD,
                                 tone=TONE_HZ)


def process_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = spice.corner()
    folder = corner["dir"]
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    start = time.time()
    (spice.ROOT / "build").mkdir(exist_ok=True)

    # block simulations at this corner and sample
    print(f"model: block simulations at {corner['name']}, seed {seed}", file=sys.stderr, flush=True)
    cpu_before = spice.cpu_seconds()
    figures = block_figures(corner, folder)
    spice.figure("blocks_cpu_s", spice.cpu_seconds() - cpu_before)
    spice.figure("input_noise_nv_rthz", figures["noise"] * 1e9)
    spice.figure("clock_to_dac_ns", figures["clock_to_dac"] * 1e9)
    spice.figure("preamp_delay_ns", figures["preamp"] * 1e9)
    for level, delay in figures["decision_law"][:-1]:
        spice.figure(f"decision_delay_{level * 1e3:g}mv_ps".replace(".", "p"), delay * 1e12)

    # centre at every code from the block-simulated stage resonances
    law = {code: centre(at_code(figures, code)) for code in blocks.CODES}
    spice.figure("nearest_code", loopfit.nearest_code(law, TARGET_HZ))
    spice.figure("fc_untrimmed_mhz", law[blocks.RESET_CODE] / 1e6, 6)
    spice.figure("fc_untrimmed_error_pct", 100 * (law[blocks.RESET_CODE] / TARGET_HZ - 1))

    # calibration by the logic around the model
    build("model", MODEL)
    build("logic-bench", LOGIC)
    print("model: calibration by the logic", file=sys.stderr, flush=True)
    code, error, clocks = calibrate(calibration_file(figures, folder / "calibration.params"), folder)
    spice.figure("code", code)
    spice.figure("cal_error", error)
    spice.figure("cal_time_us", 1e6 * clocks / FS)
    spice.figure("fc_trim_mhz", law[code] / 1e6, 6)
    spice.figure("fc_error_pct", 100 * abs(law[code] / TARGET_HZ - 1))

    # conversion parameters at the calibrated code
    params_path = folder / "model.params"
    write_params(params_path, at_code(figures, code), figures["noise"], figures["clock_to_dac"] + figures["preamp"],
                 figures["decision_law"])

    # level sweep of the model at the calibrated code
    cpu_before = spice.cpu_seconds()
    sndr = []
    image = None
    for level in LEVELS:
        result = run_model(params_path, seed, level, folder)
        sndr.append(result["sndr_db"])
        print(f"model: {level:+.0f} dBFS: SNDR {result['sndr_db']:.2f} dB, "
              f"image {result['image_db']:.2f} dB", file=sys.stderr, flush=True)
        if level == IMAGE_LEVEL:
            image = result["image_db"]
    peak, peak_level = loopfit.peak_sndr(LEVELS, sndr)
    spice.figure("sndr_db", peak)
    spice.figure("sndr_peak_dbfs", peak_level)
    spice.figure("dr_db", loopfit.dynamic_range(LEVELS, sndr))
    spice.figure("image_rejection_db", image)
    spice.figure("model_cpu_s", spice.cpu_seconds() - cpu_before)
    spice.figure("bench_cpu_s", spice.cpu_seconds() + process_cpu())
    spice.figure("bench_wall_s", time.time() - start)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "model")
