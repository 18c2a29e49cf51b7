"""gm_drawn, the transconductor as drawn in gc_core, against gm."""

import math
import re
from pathlib import Path

import pytest

GM = Path(__file__).resolve().parent.parent / "analog" / "gm.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    """A SPICE number with its scale suffix as a Python literal."""
    return re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)([fpnumk])(?![a-z])",
                  lambda m: f"({m.group(1)}*{SCALE[m.group(2)]})", text)


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if not match:
        raise ValueError(f"no .subckt {name}")
    return match.group(0)


def widths(text, name):
    """Total MOS width of each (drain, gate, source, body, model, l), at the default parameters."""
    lines = subcircuit(text, name).replace("\n+", " ").splitlines()
    values = {"max": max, "min": min}
    for key, value in re.findall(r"(\w+)=(\S+)", lines[0]):
        values[key] = eval(number(value), {}, values)
    for line in lines:
        if line.startswith(".param"):
            for key, value in re.findall(r"(\w+)=\{(.*?)\}(?=\s|$)", line):
                values[key] = eval(number(value), {}, values)
    found = {}
    for line in lines:
        fields = line.split("$")[0].split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        d, g, s, b, model = fields[1:6]
        size = dict(re.findall(r"(\w+)=\{?([^\s}]+)\}?", " ".join(fields[6:])))
        l = round(eval(number(size["l"]), {}, values), 12)
        key = (d, g, s, b, model, l)
        found[key] = found.get(key, 0.0) + eval(number(size["w"]), {}, values)
    if not found:
        raise ValueError(f"{name} holds no MOS")
    return found


def differences(text):
    whole, drawn = widths(text, "gm"), widths(text, "gm_drawn")
    print(f"gm: {len(whole)} device groups, gm_drawn: {len(drawn)}")
    return sorted(str(key) for key in set(whole) | set(drawn)
                  if not math.isclose(whole.get(key, 0.0), drawn.get(key, 0.0), rel_tol=1e-9))


def test_drawn_transconductor_has_the_same_devices():
    assert differences(GM.read_text()) == []


def test_a_changed_half_is_found():
    text = GM.read_text()
    drawn = subcircuit(text, "gm_drawn")
    changed = drawn.replace("XM1pb yp inp rp vss sg13_hv_nmos w={w1/2}", "XM1pb yp inp rp vss sg13_hv_nmos w={w1/4}")
    assert changed != drawn
    found = differences(text.replace(drawn, changed))
    assert len(found) == 1 and "'yp', 'inp', 'rp'" in found[0]


def test_a_moved_terminal_is_found():
    text = GM.read_text()
    drawn = subcircuit(text, "gm_drawn")
    changed = drawn.replace("XMOnb cn yn vdd", "XMOnb cp yn vdd")
    assert changed != drawn
    assert len(differences(text.replace(drawn, changed))) == 2


def test_a_missing_subcircuit_fails():
    text = GM.read_text().replace(".subckt gm_drawn", ".subckt gm_other")
    with pytest.raises(ValueError, match="no .subckt gm_drawn"):
        differences(text)
