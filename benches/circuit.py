"""Deck pieces shared by the whole-circuit benches."""

import re

from spice import ROOT, BenchError

CLOCK_HZ = 125e6
PERIOD = 1 / CLOCK_HZ
VCM = 1.65
VREFP = 2.1
VREFN = 1.2
EDGE = 100e-12
CLOCK_TO_OUTPUT = 300e-12  # a logic register's delay, for pins that change on a clock edge

# frozen port lists
TOP_PORTS = ("vdd vddd vss inip inin inqp inqn vcm vrefp vrefn ibias clk hold cal kick "
             "code4 code3 code2 code1 code0 qi qq").split()
BIAS_PORTS = "ibias nbias pbias ncas pcas ntrk c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd vss".split()
FILTER_PORTS = ("inip inin inqp inqn dip din dqp dqn yip yin yqp yqn vcm c4 c3 c2 c1 c0 "
                "c4b c3b c2b c1b c0b cal calb hold holdb nbias pbias ncas pcas ntrk vdd vss").split()

# integrator nodes inside the filter, as (stage, path) pairs of p and n nodes
STATES = [f"s{stage}{path}" for stage in (1, 2) for path in "iq"]


def ports(cell):
    """Port list of a subcircuit in analog/."""
    text = (ROOT / "analog" / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no .subckt {cell} in analog/{cell}.spice")
    body = re.sub(r"\n\+", " ", match.group(1))
    return [word for word in body.split() if "=" not in word]


def uses_port(cell, port):
    """Whether any device line of a subcircuit in analog/ names the port."""
    text = re.sub(r"\n\+", " ", (ROOT / "analog" / f"{cell}.spice").read_text())
    body = [line.split("$")[0].split() for line in text.splitlines()
            if line.strip() and line.lstrip()[0] not in "*." ]
    return any(port in words[1:] for words in body)


def check_ports(cell, expected):
    """Fail unless analog/CELL.spice has the frozen port list."""
    found = ports(cell)
    if found != list(expected):
        raise BenchError(f"{cell} ports are '{' '.join(found)}', expected '{' '.join(expected)}'")


def bias_lines():
    """The bias block's lines after nbias and pbias: ncas pcas ntrk, the code bits and their complements."""
    check_ports("bias", BIAS_PORTS)
    return BIAS_PORTS[3:-2]


def header(corner, title, levels=("filter", "quantizer", "durqan_analog"), reltol=1e-4, klu=False, options=None):
    """Title, corner models, cells, the levels above the leaf cells and the solver options.

    options adds or overrides .option settings by name (method, chgtol, abstol).
    KLU is for transient decks only, because it breaks .noise.
    """
    lines = [title, f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {ROOT / 'analog' / (level + '.spice')}" for level in levels]
    settings = {"method": "gear", "reltol": reltol, **(options or {})}
    lines.append(".option " + " ".join(f"{name}={option_text(value)}" for name, value in settings.items()))
    if klu:
        lines.append(".option klu")
    return "\n".join(lines + [""])


def operating_point_control():
    """Control lines that stop a deck after its operating point, written into op.raw."""
    return [".control", "set num_threads=1", "op", "set filetype=ascii", "write op.raw", "rusage all",
            "quit", ".endc", ".end", ""]


def option_text(value):
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def supplies(corner):
    """Supplies, references and the bias current, each through a source impedance."""
    return "\n".join([
        "* supplies and references",
        f"Vdd vdd 0 {corner['vdd']}",
        f"Vddd vddd 0 {corner['vddd']}",
        f"Vcm vcms 0 {VCM}",
        "Rcm vcms vcm 10",
        f"Vrefp vrefps 0 {VREFP}",
        "Rrefp vrefps vrefp 10",
        f"Vrefn vrefns 0 {VREFN}",
        "Rrefn vrefns vrefn 10",
        "Iib vdd ibias 10u",
        "",
    ])


def pin(name, source, impedance=100):
    """A logic pin driven by a source through its impedance."""
    return f"V{name} {name}s 0 {source}\nR{name} {name}s {name} {impedance}"


def code_sources(code, vlogic, prefix="code"):
    """Static code bits through a source impedance, at the level given."""
    lines = ["* trim code"]
    for bit in range(5):
        lines.append(pin(f"{prefix}{bit}", vlogic if (code >> bit) & 1 else 0))
    return "\n".join(lines) + "\n"


def hold_source(vlogic, release):
    """Hold asserted from time zero and released at `release` with a real edge."""
    return pin("hold", f"pwl(0 {vlogic} {release} {vlogic} {release + EDGE} 0)")


def state_nodes(prefix="xdut.xfilt."):
    """The eight integrator nodes, with the instance path given."""
    return [f"{prefix}{state}{side}" for state in STATES for side in "pn"]


def ammeter_top(folder):
    """Write a copy of the top with each instance's vdd through its own 0 V ammeter.

    Returns the copy's path and the ammeters' current vectors by instance.
    A cell whose devices never touch vdd (lsdn) gets no ammeter, because KLU
    refuses a .nodeset line on a node that holds no device. The product
    netlist is left as it is; only this copy in the run folder is simulated.
    """
    source = (ROOT / "analog" / "durqan_analog.spice").read_text()
    lines = re.sub(r"\n\+", " ", source).splitlines()
    out = ["* durqan analog top, run copy with an ammeter in each instance's vdd"]
    ammeters = {}
    for line in lines[1:]:
        words = line.split()
        if words and words[0][0] in "xX" and (ROOT / "analog" / f"{words[-1]}.spice").exists():
            cell = words[-1]
            names = ports(cell)
            if len(names) != len(words) - 2:
                raise BenchError(f"instance {words[0]} does not match the ports of {cell}")
            if "vdd" in names and uses_port(cell, "vdd"):
                name = words[0].lower()
                words[1 + names.index("vdd")] = f"vdd_{name}"
                out.append(" ".join(words))
                out.append(f"Vam_{name} vdd vdd_{name} 0")
                ammeters[name] = f"i(v.xdut.vam_{name})"
            else:
                out.append(line)
        else:
            out.append(line)
    if not ammeters:
        raise BenchError("no instance in durqan_analog takes vdd")
    path = folder / "durqan_analog_ammeters.spice"
    path.write_text("\n".join(out) + "\n")
    return path, ammeters
