"""Bench support: decks, ngspice runs and figures."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError  # noqa: E402

KIT = "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(RuntimeError):
    pass


class Timeout(BenchError):
    """ngspice was stopped at its deadline; progress holds the last reported time."""

    def __init__(self, message, progress, cpu):
        super().__init__(message)
        self.progress = progress
        self.cpu = cpu


def pdk_root():
    """The kit's root from PDK_ROOT, which must be set; no default path is assumed."""
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise BenchError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    kit = Path(value) / KIT
    if not kit.is_dir():
        raise BenchError(f"PDK_ROOT is {value}, but {kit} does not exist")
    return kit


def corner():
    """Return the corner settings that signoff passes to a command bench."""
    needed = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: missing " + ", ".join(missing))
    pdk_root()
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddd": float(os.environ.get("SIGNOFF_VDDD", "1.2")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
    }


def stdcells():
    path = pdk_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.exists():
        raise BenchError(f"missing standard-cell netlist {path}")
    return f".include {path}"


def spiceinit(folder, progress=False):
    """Write the run folder's .spiceinit: one thread and the kit's compiled device models."""
    osdi = pdk_root() / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    if not progress:
        lines.append("set norefvalue")
    for name in OSDI:
        path = osdi / name
        if not path.exists():
            raise BenchError(f"missing device model {path}")
        lines.append(f"osdi {path}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def progress_time(log_text):
    """Last simulated time that ngspice reported in batch mode, or 0."""
    found = re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)", log_text)
    return float(found[-1]) if found else 0.0


def run(deck_text, folder, name, timeout_s=3600, progress=False):
    """Write a deck into its own folder, run ngspice in batch mode and return the log.

    With progress, ngspice reports its simulated time, so that a run stopped at
    its deadline still tells how far it got (Timeout.progress).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, progress)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    print(f"bench: ngspice {deck}", file=sys.stderr, flush=True)
    before = _children_cpu()
    started = time.time()
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT)
        try:
            returncode = process.wait(timeout=max(timeout_s, 1))
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            cpu = _children_cpu() - before
            reached = progress_time(log.read_text(errors="replace"))
            raise Timeout(f"ngspice stopped after {time.time() - started:.0f} s at its deadline "
                          f"({deck}), simulated to {reached:g} s", reached, cpu) from None
    text = log.read_text(errors="replace")
    fatal = [line.strip() for line in text.replace("\r", "\n").splitlines()
             if line.lower().startswith(("error", "fatal")) or "timestep too small" in line
             or "simulation(s) aborted" in line or "no such vector" in line
             or "measurement failed" in line.lower()]
    if returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {deck} (exit {returncode}): " + "; ".join(fatal[:3]))
    print(f"bench: {name} took {_children_cpu() - before:.1f} CPU-s", file=sys.stderr, flush=True)
    return text


def operating_point(path):
    """Node voltages of an operating point that ngspice wrote as an ASCII raw file.

    Device-internal nodes (named with '#') and branch currents are left out.
    """
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + k].split()[1] for k in range(count)]
        values = [float(word) for word in " ".join(lines[lines.index("Values:") + 1:]).split()]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ASCII raw file") from None
    if points != 1 or len(values) != count + 1:
        raise BenchError(f"{path}: expected one point of {count} values, found {len(values) - 1} values")
    voltages = {}
    for name, value in zip(names, values[1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in name:
            voltages[match.group(1)] = value
    if not voltages:
        raise BenchError(f"{path}: no node voltages")
    return voltages


def nodesets(voltages):
    return "\n".join(f".nodeset v({node})={value:.6g}" for node, value in voltages.items()) + "\n"


def seed(deck_text, folder, nodeset=None):
    """Run a deck that stops at its operating point (op.raw) and write it as .nodeset lines.

    With hold asserted the whole circuit has nodes held only by leakage, and its operating point
    from zero can fail every stepping method. The seeding deck therefore carries rshunt, and the
    measured decks start from its lines without it. Returns the path of the lines, nodeset.inc in
    folder unless nodeset names another file.
    """
    folder = Path(folder)
    run(deck_text, folder, "seed")
    path = Path(nodeset) if nodeset else folder / "nodeset.inc"
    path.write_text(nodesets(operating_point(folder / "op.raw")))
    return path


def cpu_seconds():
    return _children_cpu()


def values(text, keys):
    """Read `key = number` lines that a deck echoed; every key must be there once at least."""
    found = {}
    for line in text.replace("\r", "\n").splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in keys:
            try:
                found[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise BenchError(f"unreadable value: {line}") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise BenchError("missing values: " + ", ".join(missing))
    return found


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def bench_main(main, name):
    """Run a bench's main; a failed simulation or measurement exits 1 with its reason."""
    try:
        sys.exit(main())
    except (BenchError, MeasError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
