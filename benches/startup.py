#!/usr/bin/env python3
"""Start-up bench: filter and bias from a supply ramp, judged against absolute targets."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from circuit import BIAS_PORTS, FILTER_PORTS, STATES, VCM, check_ports, header  # noqa: E402

from meas import startup  # noqa: E402

CODE = 16
RAMP = 1e-6
STOP = 12e-6

# With a 20 ns step limit the ramp stopped near 1.9 V at ss_hot with "timestep too small" at
# ibias, as the tracking line switched on; a 2 ns limit follows it and adds few points.
MAX_STEP = 2e-9
BIAS = ["nbias", "pbias", "ncas", "pcas", "ntrk"]
PAIRS = STATES + ["yi", "yq"]

# stop ngspice a minute before signoff's limit (minutes = 30 in signoff/durqan.toml)
BUDGET_S = 29 * 60


def circuit(supply, bias_current):
    """Filter and bias at code 16 in conversion mode with hold released; no clock, no quantizer."""
    check_ports("bias", BIAS_PORTS)
    check_ports("filter", FILTER_PORTS)
    lines = [
        "* supply, bias current and vcm reference",
        f"Vdd vdd 0 {supply}",
        f"Iib vdd ibias {bias_current}",
        f"Vcm vcms 0 {VCM}", "Rcm vcms vcm 10",

        "* code 16, conversion mode, hold released: the level shifters' 3.3 V pairs through 1 kohm",
    ]
    for bit in range(5):
        high = (CODE >> bit) & 1
        lines += [f"Rc{bit} c{bit} {'vdd' if high else 0} 1k", f"Rc{bit}b c{bit}b {0 if high else 'vdd'} 1k"]
    lines += ["Rcal cal 0 1k", "Rcalb calb vdd 1k", "Rhold hold 0 1k", "Rholdb holdb vdd 1k"]
    lines += [
        "* inputs and DAC outputs at rest on vcm",
        "Ri1 inip vcm 1k", "Ri2 inin vcm 1k", "Ri3 inqp vcm 1k", "Ri4 inqn vcm 1k",
        "Rd1 dip vcm 1k", "Rd2 din vcm 1k", "Rd3 dqp vcm 1k", "Rd4 dqn vcm 1k",

        "* quantizer input and bias wire loads",
        "Xwy1 yip 0 cparasitic C=50f", "Xwy2 yin 0 cparasitic C=50f",
        "Xwy3 yqp 0 cparasitic C=50f", "Xwy4 yqn 0 cparasitic C=50f",
        "Xwnb nbias 0 cparasitic C=50f", "Xwpb pbias 0 cparasitic C=50f", "Xwtrk ntrk 0 cparasitic C=50f",

        "Xbias " + " ".join(BIAS_PORTS[:-1]) + " 0 bias",
        "Xfilt " + " ".join(FILTER_PORTS[:-1]) + " 0 filter",
        "",
    ]
    return "\n".join(lines)


def operating_deck(corner):
    lines = [header(corner, "durqan filter and bias operating point", levels=("filter",)),
             circuit(corner["vdd"], "10u"), ".control", "set num_threads=1", "op"]
    lines += [f"echo \"op_{line} = $&v({line})\"" for line in BIAS]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def ramp_deck(corner):
    nodes = {f"{state}{side}": f"xfilt.{state}{side}" for state in STATES for side in "pn"}
    nodes.update({f"y{path}{side}": f"y{path}{side}" for path in "iq" for side in "pn"})
    nodes.update({line: line for line in BIAS})
    lines = [header(corner, "durqan filter start-up from a supply ramp", levels=("filter",), klu=True),
             circuit(f"pwl(0 0 {RAMP} {corner['vdd']})", f"pwl(0 0 {RAMP} 10u)"),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(f"v({node})" for node in nodes.values()),
             f"tran 10n {STOP} 0 {MAX_STEP:g}"]
    lines += [f"let {name} = v({node})" for name, node in nodes.items()]
    lines += ["wrdata startup.txt " + " ".join(nodes), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    corner = spice.corner()
    folder = corner["dir"]
    start = time.time()

    # bias lines at full supply
    log = spice.run(operating_deck(corner), folder / "op", "op", timeout_s=BUDGET_S / 2)
    found = spice.values(log, [f"op_{line}" for line in BIAS])
    operating = {line: found[f"op_{line}"] for line in BIAS}
    for line, value in operating.items():
        print(f"startup: {line} operates at {value:.4f} V", file=sys.stderr, flush=True)

    # ramp the supply and judge every node against its target
    spice.run(ramp_deck(corner), folder / "ramp", "ramp", timeout_s=BUDGET_S - (time.time() - start),
              progress=True)
    t, pairs, bias = startup.read_run(folder / "ramp" / "startup.txt", PAIRS, BIAS)
    settle, slowest = startup.judge(t, pairs, bias, VCM, operating)
    print(f"startup: {slowest} settles last", file=sys.stderr, flush=True)
    spice.figure("settle_us", settle * 1e6)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "startup")
