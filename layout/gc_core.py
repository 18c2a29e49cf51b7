# gc_core layout
import os
import pya

OUT = globals().get("out", "build/gds/gc_core.gds")

NM = 1000
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("gc_core")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * NM))


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(pya.Text(text, nm(x), nm(y)))
    top.shapes(layout.layer(number, 2)).insert(pya.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"gc_core layout: PCell {name} not found in SG13_dev")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))
    return cell


def shapes_of(cell, name):
    return sorted((shape.bbox() for shape in cell.shapes(layer[name]).each()), key=lambda b: (b.left, b.bottom))


def on_grid(value, step=0.01):
    return round(value / step) * step


# sizes of one transconductor (gm_drawn in analog/gm.spice with the parameters of analog/gc_core.spice)
I1, ISRC, IF0, NQ, FSINK = 1.5, 15.8, 20.0, 4, 0.95
WI1 = max(0.5, I1 / 1.25)
WIS = max(0.5, ISRC / 2.5)
WC = max(0.5, IF0 * 0.5)
WQ = max(0.3, IF0 * 0.5 / NQ)
WF = NQ * WQ
WU = max(0.3, IF0 / (2.5 * NQ))
WSN = NQ * WU
WDQ = WU / FSINK
WDC = max(0.3, WC / (NQ * FSINK))

# sizes of one trim array (analog/rdeg.spice, rn0 = 30 kohm)
RN0 = 30.0e3
RLSB = 0.0194 * RN0
WSW = max(4.0, 1810 / (0.018 * RLSB))
NF = max(1, int(WSW / 10))
RON = 1810 / WSW
RHALF = 0.35 * RN0 - 2.5 * RON


def rppd_length(ohms):
    return on_grid((ohms - 70) / 256.9, 0.005)


# unit capacitor: four 0.5 pF units make each 2 pF node pair
UNIT = 18.2
SMALL = 7.0


def transconductor(name, inp, inn, outp, outn, rp, rn, fp, fn):
    """Devices of one gm cell as (name, kind, w, l, ng, d, g, s); pairs split into halves for the centroid."""
    def local(net):
        return f"{name}.{net}"
    yp, yn, gp, gn, cp, cn = map(local, ("yp", "yn", "gp", "gn", "cp", "cn"))
    sp, sn, cq, dq, xq = map(local, ("sp", "sn", "cq", "dq", "xq"))
    n = [
        ("M1p", 10, 0.5, 1, yp, inp, rp), ("M1n", 10, 0.5, 1, yn, inn, rn),
        ("MXp", 0.3, 0.5, 1, yp, inn, yp), ("MXn", 0.3, 0.5, 1, yn, inp, yn),
        ("MSp", WIS, 2, 1, rp, "ntrk", "vss"), ("MSn", WIS, 2, 1, rn, "ntrk", "vss"),
        ("MNCp", WC, 0.5, 1, outp, "ncas", sp), ("MNCn", WC, 0.5, 1, outn, "ncas", sn),
        ("MDC", WDC, 0.5, 1, dq, "ncas", xq), ("MDQ", WDQ, 1, 1, xq, dq, "vss"),
        ("MSNp", WSN, 1, NQ, sp, dq, "vss"), ("MSNn", WSN, 1, NQ, sn, dq, "vss"),
    ]
    p = [
        ("MI1p", WI1, 2, 1, yp, "pbias", "vdd"), ("MI1n", WI1, 2, 1, yn, "pbias", "vdd"),
        ("MFp", WF, 0.6, NQ, gp, yp, "vdd"), ("MFn", WF, 0.6, NQ, gn, yn, "vdd"),
        ("MFCp", WC, 0.5, 1, fp, "pcas", gp), ("MFCn", WC, 0.5, 1, fn, "pcas", gn),
        ("MOp", 2 * WF, 0.6, 2 * NQ, cp, yp, "vdd"), ("MOn", 2 * WF, 0.6, 2 * NQ, cn, yn, "vdd"),
        ("MPCp", 2 * WC, 0.5, 2, outp, "pcas", cp), ("MPCn", 2 * WC, 0.5, 2, outn, "pcas", cn),
        ("MQp", WQ, 0.6, 1, cq, yp, "vdd"), ("MQn", WQ, 0.6, 1, cq, yn, "vdd"),
        ("MQC", 2 * WC / NQ, 0.5, 1, dq, "pcas", cq),
    ]
    return ({f"{name}.{d[0]}": ("n",) + d[1:] for d in n}, {f"{name}.{d[0]}": ("p",) + d[1:] for d in p})


def halves(devices, first, second):
    """Split two matched devices into halves placed A B B A."""
    a, b = devices.pop(first), devices.pop(second)
    def half(d):
        kind, w, l, ng, *nets = d
        return (kind, w / 2, l, max(1, ng // 2), *nets)
    return {first + "a": half(a), second + "a": half(b), second + "b": half(b), first + "b": half(a)}


def trim_array(name, rp, rn, ma, mb):
    t1, t2, t3, t4 = (f"{name}.t{k}" for k in range(1, 5))
    segments = {"Ra": (RHALF, rp, ma), "R3": (8 * RLSB + RON, ma, t1), "R1": (2 * RLSB + RON, t1, t2),
                "R4": (16 * RLSB + RON, t2, t3), "R0": (RLSB + RON, t3, t4), "R2": (4 * RLSB + RON, t4, mb),
                "Rb": (RHALF, mb, rn)}
    switches = {"S3": (ma, "c3b", t1), "S1": (t1, "c1b", t2), "S4": (t2, "c4b", t3),
                "S0": (t3, "c0b", t4), "S2": (t4, "c2b", mb)}
    resistors = {f"{name}.{key}": (rppd_length(ohms), a, b) for key, (ohms, a, b) in segments.items()}
    mos = {f"{name}.{key}": ("n", on_grid(WSW / NF) * NF, 0.45, NF, d, g, s) for key, (d, g, s) in switches.items()}
    return resistors, mos


# netlist of the core, flattened
nq_n, nq_p = transconductor("XGqi", "qn", "qp", "ip", "in", "sp", "sn", "fp", "fn")
iq_n, iq_p = transconductor("XGiq", "ip", "in", "qp", "qn", "bip", "bin", "bip", "bin")
res_qi, sw_qi = trim_array("XRqi", "sp", "sn", "amp", "amn")
res_iq, sw_iq = trim_array("XRiq", "bip", "bin", "bmp", "bmn")

# N row: switches, the interleaved resistor arrays, then each transconductor's NMOS
n_row = []
for group in (sw_qi, sw_iq):
    n_row += list(group.items())
ORDER = ["Ra", "R3", "R1", "R4", "R0", "R2", "Rb"]
resistor_row = [("dummy_left", None)]
for k in range(7):
    resistor_row.append((f"XRqi.{ORDER[k]}", res_qi[f"XRqi.{ORDER[k]}"]))
    resistor_row.append((f"XRiq.{ORDER[6 - k]}", res_iq[f"XRiq.{ORDER[6 - k]}"]))
resistor_row.append(("dummy_right", None))
for devices in (nq_n, iq_n):
    cell = devices.copy()
    prefix = next(iter(cell)).split(".")[0]
    pair = halves(cell, f"{prefix}.M1p", f"{prefix}.M1n")
    n_row += list(pair.items()) + list(cell.items())
p_row = []
for devices in (nq_p, iq_p):
    cell = devices.copy()
    prefix = next(iter(cell)).split(".")[0]
    feedback = halves(cell, f"{prefix}.MFp", f"{prefix}.MFn")
    output = halves(cell, f"{prefix}.MOp", f"{prefix}.MOn")
    p_row += list(feedback.items()) + list(output.items()) + list(cell.items())


# Routing: every terminal gets a vertical stub (Metal4 from the N row, Metal2 from the P row) that
# ends on its net's Metal3 track in the channel between the rows, or a Metal2 stub to its rail.
class Routes:
    def __init__(self):
        self.stubs = []

    def add(self, net, x, y, metal):
        self.stubs.append((net, x, y, metal))


routes = Routes()
STUB = 0.3
PAD = 0.3


def via_stack(x, y, upper):
    """Via1 from Metal1 up to the named metal at (x, y), with pads on each metal between."""
    square("Metal1", x, y, PAD)
    order = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
    for index in range(1, order.index(upper) + 1):
        name = order[index]
        if name.startswith("Via"):
            square(name, x, y, 0.19)
        elif name != upper:
            box(name, x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)


def mos(name, device, x, y, row):
    """Place a MOS PCell with its gate bar and terminal stubs; return the x after it."""
    kind, w, l, ng, d, g, s = device
    model = "nmosHV" if kind == "n" else "pmosHV"
    w = on_grid(w / ng) * ng
    cell = pcell(model, {"w": f"{w:.3f}u", "l": f"{l}u", "ng": ng}, x, y)
    finger = w / ng
    strips = [b for b in shapes_of(cell, "Metal1")]
    gates = [b for b in shapes_of(cell, "GatPoly")]
    left = min(b.left for b in strips) / NM + x
    right = max(b.right for b in strips) / NM + x

    # join the gate fingers on the channel side and contact them left of the device
    if row == "n":
        y0, y1 = y + finger + 0.10, y + finger + 0.46
    else:
        y0, y1 = y - 0.46, y - 0.10
    box("GatPoly", left - 0.75, y0, max(poly.right for poly in gates) / NM + x, y1)
    for poly in gates:
        box("GatPoly", poly.left / NM + x, min(y0, poly.bottom / NM + y), poly.right / NM + x, max(y1, poly.top / NM + y))
    gx, gy = left - 0.55, (y0 + y1) / 2
    square("Cont", gx, gy, 0.16)
    metal = "Metal4" if row == "n" else "Metal2"
    via_stack(gx, gy, metal)
    routes.add(g, gx, gy, metal)

    # source and drain strips: even strips are the source
    rail = "vss" if row == "n" else "vdd"
    by_net = {}
    for index, strip in enumerate(strips):
        by_net.setdefault(s if index % 2 == 0 else d, []).append((strip.left + strip.right) / 2 / NM + x)
    sy = y + finger - 0.15 if row == "n" else y + 0.15
    if finger < 0.3:
        sy = y + finger / 2
    bars = iter([("Metal2", y + finger + 0.9), ("Metal3", y + finger + 1.7)])
    for net, xs in by_net.items():
        if net == rail:
            for sx in xs:
                via_stack(sx, y + finger / 2, "Metal2")
                routes.add(net, sx, y + finger / 2, "rail")
        elif row == "n" and len(xs) > 1:
            # Strap the strips of a multi-finger net above the gate bar, so one stub leaves the device.
            # The long stubs of the trim switches otherwise couple their segment nodes.
            bar, by = next(bars)
            for sx in xs:
                via_stack(sx, sy, bar)
                box(bar, sx - STUB / 2, sy - 0.25, sx + STUB / 2, by + 0.15)
            box(bar, xs[0] - STUB / 2, by - 0.15, xs[-1] + STUB / 2, by + 0.15)
            mx = xs[len(xs) // 2]
            if bar == "Metal2":
                square("Via2", mx, by, 0.19)
                box("Metal3", mx - PAD / 2, by - 0.25, mx + PAD / 2, by + 0.25)
            square("Via3", mx, by, 0.19)
            routes.add(net, mx, by, metal)
        else:
            for sx in xs:
                via_stack(sx, sy, metal)
                routes.add(net, sx, sy, metal)
    return right + 1.6


def resistor(name, device, x, y):
    length, a, b = device if device else (6.0, "vss", "vss")
    cell = pcell("rppd", {"w": "1u", "l": f"{length:.3f}u", "b": "0"}, x, y)
    pads = shapes_of(cell, "Metal1")
    low, high = sorted(pads, key=lambda p: p.bottom)
    ly = (low.bottom + low.top) / 2 / NM + y
    hy = (high.bottom + high.top) / 2 / NM + y
    if device is None:
        for py in (ly, hy):
            via_stack(x + 0.5, py, "Metal2")
            routes.add("vss", x + 0.5, py, "rail")
        return x + 2.2
    via_stack(x + 0.8, ly, "Metal4")
    routes.add(a, x + 0.8, ly, "Metal4")
    via_stack(x + 0.2, hy, "Metal4")
    routes.add(b, x + 0.2, hy, "Metal4")
    return x + 2.2


# Channel nets, the capacitor nodes on the top tracks. Each node pair lies between two quiet tracks
# (bias lines, or a code line), so that no I node runs beside a Q node and the I and Q pairs see
# alike neighbours; with one shield between pairs the Q pair carried 6.7 fF more than the I pair.
CAP_NETS = ["pcas", "ip", "in", "ncas", "qp", "qn", "pbias", "amp", "amn", "ntrk", "bmp", "bmn", "c4b"]
others = set()
for kind, *rest in [d for _, d in n_row] + [d for _, d in p_row]:
    others |= {net for net in rest[3:] if net not in ("vdd", "vss")}
for _, device in resistor_row:
    if device:
        others |= {device[1], device[2]}
TRACKS = CAP_NETS + sorted(others - set(CAP_NETS))
PITCH = 0.7

# place the N row: switches, resistors, transconductor NMOS
x = 2.0
n_groups = []
switches = len(sw_qi) + len(sw_iq)
start = x
for name, device in n_row[:switches]:
    x = mos(name, device, x, 0.0, "n")
n_groups.append((start, x - 1.6))
x += 1.0
for name, device in resistor_row:
    x = resistor(name, device, x, 0.0)
x += 1.0
start = x
for name, device in n_row[switches:]:
    x = mos(name, device, x, 0.0, "n")
n_groups.append((start, x - 1.6))
n_right = x
n_top = max(y for _, _, y, _ in routes.stubs) + 1.0
n_stubs = len(routes.stubs)

# channel
channel_bottom = n_top
track_y = {net: channel_bottom + 0.8 + PITCH * (len(TRACKS) - 1 - k) for k, net in enumerate(TRACKS)}
channel_top = channel_bottom + 0.8 + PITCH * len(TRACKS) + 0.5

# place the P row, active bottoms facing the channel
p_base = channel_top + 1.2
x = 2.0
for name, device in p_row:
    x = mos(name, device, x, p_base, "p")
p_right = x
p_finger = max(d[1] / d[3] for _, d in p_row)
p_top = p_base + p_finger

# wells, thick oxide and the P implant over whole groups
for left, right in n_groups:
    box("ThickGateOx", left - 1.2, -0.7, right + 0.8, 10.8 + 0.8)
box("ThickGateOx", 0.6, p_base - 1.0, p_right - 0.8, p_top + 0.8)
box("pSD", 1.0, p_base - 0.7, p_right - 1.0, p_top + 0.4)
box("NWell", 0.4, p_base - 1.3, p_right - 0.6, p_top + 4.2)

# rails with their taps
rail_left, rail_right = 0.0, max(n_right, p_right)
vss_rail = (-3.2, -2.2)
vdd_rail = (p_top + 2.2, p_top + 3.2)


def tap_strip(x0, x1, y0, y1, p_type):
    box("Activ", x0, y0, x1, y1)
    if p_type:
        box("pSD", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    box("Metal1", x0, y0, x1, y1)
    for k in range(int((x1 - x0 - 0.3) / 0.5)):
        square("Cont", x0 + 0.3 + 0.5 * k, (y0 + y1) / 2, 0.16)


tap_strip(rail_left + 1.0, rail_right - 1.0, -3.05, -2.35, True)
tap_strip(1.0, p_right - 1.2, vdd_rail[0] + 0.15, vdd_rail[1] - 0.15, False)
box("Metal2", rail_left, vss_rail[0], rail_right, vss_rail[1])
box("Metal2", rail_left, vdd_rail[0], rail_right, vdd_rail[1])
for k in range(int((rail_right - rail_left - 3) / 1.0)):
    square("Via1", rail_left + 1.5 + k, sum(vss_rail) / 2, 0.19)
for k in range(int((p_right - 3.5) / 1.0)):
    square("Via1", 1.5 + k, sum(vdd_rail) / 2, 0.19)

# stubs to the rails and to the channel
for index, (net, sx, sy, metal) in enumerate(routes.stubs):
    if metal == "rail":
        if index < n_stubs:
            box("Metal2", sx - STUB / 2, vss_rail[1] - 0.1, sx + STUB / 2, sy + 0.25)
        else:
            box("Metal2", sx - STUB / 2, sy - 0.25, sx + STUB / 2, vdd_rail[0] + 0.1)
        continue
    ty = track_y[net]
    box(metal, sx - STUB / 2, min(sy, ty) - 0.15, sx + STUB / 2, max(sy, ty) + 0.15)
    square("Via2" if metal == "Metal2" else "Via3", sx, ty, 0.19)

# capacitor array over the P row: dummies at both ends, I and Q units in A B B A A B B A order
UNITS = [None, ("ip", "in"), ("qp", "qn"), ("qn", "qp"), ("in", "ip"),
         ("in", "ip"), ("qn", "qp"), ("qp", "qn"), ("ip", "in"), None]
SMALLS = [("amp", "amn"), ("bmp", "bmn")]
n_wires = [(sx, min(sy, track_y[net]), max(sy, track_y[net]))
           for net, sx, sy, metal in routes.stubs if metal == "Metal4"]


def landing_free(lx, ty):
    """Whether a Metal4 landing pad at (lx, ty) clears every N-row stub."""
    return not any(abs(lx - sx) < 0.65 and low - 0.45 < ty < high + 0.45 for sx, low, high in n_wires)


def line_x(net, low, high, away=None):
    """The first x in [low, high], at least 2.6 um from away, where a line can land on its track."""
    for step in range(int((high - low) / 0.1) + 1):
        lx = low + 0.1 * step
        if away is not None and abs(lx - away) < 2.6:
            continue
        if net == "vdd" or landing_free(lx, track_y[net]):
            return lx
    raise RuntimeError(f"gc_core layout: no landing for a line of {net}")


cap_x, cap_y = 2.0, vdd_rail[1] + 5.5
lines = []
for size, nets in [(UNIT, n) for n in UNITS] + [(SMALL, n) for n in SMALLS]:
    pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, cap_x, cap_y)
    top_net, bottom_net = nets if nets else ("vdd", "vdd")

    # bottom plate: a Metal5 line straight down from the plate
    bx = line_x(bottom_net, cap_x, cap_x + size)
    lines.append((bottom_net, bx, cap_y - 0.6))

    # top plate: a TopMetal1 tab down onto its own Metal5 pad
    tx = line_x(top_net, cap_x + 1.0, cap_x + size + 1.2, bx)
    if tx <= cap_x + size - 1.0:
        box("TopMetal1", tx - 1.0, cap_y - 4.6, tx + 1.0, cap_y + 0.5)
    else:
        box("TopMetal1", cap_x + size - 2.0, cap_y - 4.6, tx + 1.0, cap_y - 2.6)
        box("TopMetal1", cap_x + size - 2.0, cap_y - 4.6, cap_x + size, cap_y + 0.5)
    box("Metal5", tx - 1.0, cap_y - 4.6, tx + 1.0, cap_y - 2.6)
    square("TopVia1", tx, cap_y - 3.6, 0.42)
    lines.append((top_net, tx, cap_y - 2.6))
    cap_x += size + 4.0

# capacitor lines down to their tracks, or to the vdd rail for the dummies
for net, lx, ly in lines:
    if net == "vdd":
        ty = sum(vdd_rail) / 2
        box("Metal5", lx - 0.3, ty - 0.3, lx + 0.3, ly)
        for name in ("Via4", "Via3", "Via2"):
            square(name, lx, ty, 0.19)
        square("Metal4", lx, ty, 0.5)
        square("Metal3", lx, ty, 0.5)
        continue
    ty = track_y[net]
    box("Metal5", lx - 0.3, ty - 0.3, lx + 0.3, ly)
    square("Via4", lx, ty, 0.19)
    square("Via3", lx, ty, 0.19)
    box("Metal4", lx - 0.15, ty - 0.25, lx + 0.15, ty + 0.25)
    routes.add(net, lx, ty, "cap")

# tracks, each from its first to its last stub, and the port labels at the left end
PORTS = ["ip", "in", "qp", "qn", "c4b", "c3b", "c2b", "c1b", "c0b", "ntrk", "pbias", "ncas", "pcas",
         "sp", "sn", "fp", "fn"]
for net in TRACKS:
    xs = [sx for name, sx, _, metal in routes.stubs if name == net and metal != "rail"]
    if not xs:
        raise RuntimeError(f"gc_core layout: net {net} has no terminal")
    ty = track_y[net]
    left = min(xs) - 0.15 if net not in PORTS else 0.0
    box("Metal3", left, ty - 0.15, max(xs) + 0.15, ty + 0.15)
    if net in PORTS:
        label("Metal3", net, 0.15, ty)
label("Metal2", "vdd", 0.5, sum(vdd_rail) / 2)
label("Metal2", "vss", 0.5, sum(vss_rail) / 2)

# write the GDS whole or not at all, so a failed run leaves no file for make to trust
options = pya.SaveLayoutOptions()
options.format = "GDS2"
layout.write(OUT + ".part", options)
os.replace(OUT + ".part", OUT)
bbox = top.bbox()
print(f"gc_core layout: {bbox.width() / NM:.1f} x {bbox.height() / NM:.1f} um, {len(routes.stubs)} stubs, "
      f"{len(TRACKS)} tracks, written to {OUT}")
