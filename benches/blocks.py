"""Block decks behind the model bench: transconductors, trim law, node pairs and noise."""

import re

import spice
from circuit import VCM, header, operating_point_control

# transconductors of one path in the filter: model key and the filter's instance name
PATH_CELLS = [("g1", "Xg1{p}"), ("gd", "Xgd{p}"), ("g1b", "Xg1b{p}"), ("gb1", "Xgb{p}"),
              ("gm1", "Xf1{p}"), ("gm2", "Xf2{p}")]

# loss cells of each node: stage 1 takes g2a, stage 2 g2b
NODE_CELLS = [("g2_1{p}", "Xg2a{p}"), ("g2_2{p}", "Xg2b{p}")]

# gc_core instances: into the I node from Q (XGqi) and into the Q node from I (XGiq)
GC_CELLS = [("gc_{s}i", "XGqi"), ("gc_{s}q", "XGiq")]

# DAC-driven cells see the DAC's source impedance, the rest a 1 kohm source
SOURCE_OHMS = {"gd": 300}

# cells whose noise the model takes, and cells whose admittance is read at every code
NOISE_CELLS = ["g1_i", "gd_i", "g1_q", "gd_q"]
TRIM_CELLS = ["gc_1i", "g2_1i"]

CODE_BITS = 5
CODES = range(32)
RESET_CODE = 16
FREQ = 4.1e6
HALF_CLOCK = 62.5e6

# Nodes held only by leakage give pivots under the default pivtol at -40 C (node_cap bench).
PIVTOL = 1e-18


def logical_lines(path):
    """A netlist's lines with continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split("$")[0].strip() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def find_instance(lines, name):
    for line in lines:
        words = line.split()
        if words[0].lower() == name.lower():
            return words
    raise spice.BenchError(f"no instance {name} in the netlist")


def transconductor(lines, name):
    """A gm instance with its degeneration array and any capacitor across the array.

    Returns (nsrc, gm parameters, array cell, array parameters, capacitor parameters or None,
    gm cell), all as the filter or gc_core writes them. gc_core's cells are gm_drawn, gm with its
    matched pairs in halves as the layout draws them.
    """
    words = find_instance(lines, name)
    if len(words) < 16 or words[15] not in ("gm", "gm_drawn"):
        raise spice.BenchError(f"{name} is not a gm instance with 14 nodes")
    rp, rn, nsrc = words[5], words[6], words[9]
    split = [line.split() for line in lines]
    array = next((other for other in split
                  if len(other) > 11 and other[1:3] == [rp, rn] and other[11] in ("rdeg", "rdeg_hi")), None)
    if array is None:
        raise spice.BenchError(f"no degeneration array on {rp} {rn} of {name}")
    ma, mb = array[3], array[4]
    cap = next((other for other in split
                if len(other) > 3 and other[1:3] == [ma, mb] and other[3] == "cap_cmim"), None)
    return (nsrc, " ".join(words[16:]), array[11], " ".join(array[12:]),
            " ".join(cap[4:]) if cap else None, words[15])


def cell_lines(tag, cell, drive_ohms, source="vid"):
    """One transconductor driven differentially from a source, its outputs held on vcm by ammeters."""
    nsrc, params, array, array_params, cap, kind = cell
    bias = "nt" if nsrc == "ntrk" else "nb"
    lines = [
        f"* {tag}",
        f"E{tag}p x{tag}p vcm {source} 0 0.5",
        f"E{tag}n x{tag}n vcm {source} 0 -0.5",
        f"R{tag}p x{tag}p {tag}_ip {drive_ohms} noisy=0",
        f"R{tag}n x{tag}n {tag}_in {drive_ohms} noisy=0",
        f"Vo{tag}p {tag}_op vcm dc 0 ac 0",
        f"Vo{tag}n {tag}_on vcm dc 0 ac 0 180",
        f"X{tag} {tag}_ip {tag}_in {tag}_op {tag}_on {tag}_rp {tag}_rn {tag}_rp {tag}_rn "
        f"{bias} pb nc pc vdd 0 {kind} {params}",
        f"XR{tag} {tag}_rp {tag}_rn {tag}_ma {tag}_mb c4b c3b c2b c1b c0b 0 {array} {array_params}",
    ]
    if cap:
        lines.append(f"XC{tag} {tag}_ma {tag}_mb cap_cmim {cap}")
    return lines


def filter_cells():
    """Every transconductor instance of both paths and both stages, by model key."""
    filt = logical_lines(spice.ROOT / "analog" / "filter.spice")
    core = logical_lines(spice.ROOT / "analog" / "gc_core.spice")
    cells = {}
    for path in "iq":
        for key, name in PATH_CELLS:
            cells[f"{key}_{path}"] = transconductor(filt, name.format(p=path))
        for key, name in NODE_CELLS:
            cells[key.format(p=path)] = transconductor(filt, name.format(p=path))
    for stage in (1, 2):
        for key, name in GC_CELLS:
            cells[key.format(s=stage)] = transconductor(core, name)
    return cells


def check_dac_to_y():
    words = find_instance(logical_lines(spice.ROOT / "analog" / "durqan_analog.spice"), "Xdyi")
    if words[-1] != "dac_to_y" or len(words) != 12:
        raise spice.BenchError("Xdyi in durqan_analog is not a dac_to_y instance with 10 nodes")
    return words


def bias_lines(corner):
    vdd = corner["vdd"]
    lines = ["* supplies, bias block and trim code",
             f"Vdd vdd 0 {vdd}", "Ib vdd ib 10u", f"Vcm vcm 0 {VCM}",
             "Xb ib nb pb nc pc nt c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias",
             "Vid vid 0 dc 0 ac 1"]
    for bit in range(CODE_BITS):
        high = (RESET_CODE >> bit) & 1
        lines += [f"Vc{bit} c{bit} 0 {vdd if high else 0}", f"Vc{bit}b c{bit}b 0 {0 if high else vdd}"]
    return lines


def code_control(code, vdd):
    lines = []
    for bit in range(CODE_BITS):
        high = (code >> bit) & 1
        lines += [f"alter vc{bit} dc = {vdd if high else 0}", f"alter vc{bit}b dc = {0 if high else vdd}"]
    return lines


def echo(name, vector):
    return [f"let out = {vector}", f'echo "{name} = $&out"']


def cells_circuit(corner):
    """Bias block, every transconductor apart and both DAC-to-Y paths.

    The output currents of g1 and gd of both paths are summed into one noiseless voltage
    (out_noise, 1 V per A), so that one .noise analysis gives their total output noise.
    """
    cells = filter_cells()
    check_dac_to_y()
    lines = [*bias_lines(corner)]
    for tag, cell in cells.items():
        lines += cell_lines(tag, cell, SOURCE_OHMS.get(tag.split("_")[0], 1000))
    senses = " ".join(f"vo{tag}{side}" for tag in NOISE_CELLS for side in "pn")
    gains = " ".join("0.5 -0.5" for _ in NOISE_CELLS)
    lines.append(f"Hnoise out_noise 0 poly({2 * len(NOISE_CELLS)}) {senses} 0 {gains}")
    for path in "iq":
        lines += [f"* DAC-to-Y path {path}",
                  f"Edy{path}p xdy{path}p vcm vid 0 0.5", f"Edy{path}n xdy{path}n vcm vid 0 -0.5",
                  f"Vody{path}p dy{path}_op vcm dc 0 ac 0", f"Vody{path}n dy{path}_on vcm dc 0 ac 0 180",
                  f"Xdy{path} xdy{path}p xdy{path}n dy{path}_op dy{path}_on c4b c3b c2b c1b c0b 0 dac_to_y"]
    return lines


def cells_deck(corner, nodeset=None, operating_point=False):
    """Transconductors and DAC-to-Y paths at 4.1 MHz and code 16, gd at 62.5 MHz, and noise.

    Prints each cell's real and imaginary transadmittance in uS, each DAC-to-Y conductance
    in uS, gd's lag at 62.5 MHz beyond its 4.1 MHz lag in ns, and the summed output noise
    of g1 and gd of both paths in pA/rtHz.
    """
    lines = [header(corner, "durqan model: transconductors", levels=())]
    if nodeset:
        lines.append(f".include {nodeset}")
    lines += cells_circuit(corner)
    if operating_point:
        return "\n".join(lines + operating_point_control())
    tags = list(filter_cells())
    paths = [f"dy{p}" for p in "iq"]

    # Each analysis costs about a second of set-up in this deck, so one sweep serves 4.1 MHz
    # and 62.5 MHz. Two linear points give one row, so it takes a third past 62.5 MHz.
    control = [".control", "set num_threads=1", f"ac lin 3 {FREQ:g} {2 * HALF_CLOCK - FREQ:g}"]
    for tag in tags + paths:
        control.append(f"let y = (i(vo{tag}p)-i(vo{tag}n))/2")
        control += echo(f"{tag}_re_us", "real(y[0])*1e6") + echo(f"{tag}_im_us", "imag(y[0])*1e6")
    for path in "iq":
        control.append(f"let lag = -ph((i(vogd_{path}p)-i(vogd_{path}n))/2)")
        control += echo(f"gd_{path}_delay_62m_ns", f"(lag[1]-lag[0])/(2*pi*{HALF_CLOCK:g})*1e9")

    # output noise of g1 and gd together
    control += [f"noise v(out_noise) vid lin 1 {FREQ:g} {FREQ:g}"]
    control += echo("noise_pa", "onoise_spectrum*1e12")
    control += ["quit", ".endc", ".end", ""]
    return "\n".join(lines + control)


def cells_keys():
    tags = list(filter_cells()) + [f"dy{p}" for p in "iq"]
    keys = [f"{tag}_{part}" for tag in tags for part in ("re_us", "im_us")]
    return keys + [f"gd_{p}_delay_62m_ns" for p in "iq"] + ["noise_pa"]


def trim_deck(corner, nodeset=None, operating_point=False):
    """One gc cell (rppd, with its lead capacitor) and one g2 cell (rhigh) at every code."""
    cells = filter_cells()
    lines = [header(corner, "durqan model: trim law", levels=())]
    if nodeset:
        lines.append(f".include {nodeset}")
    lines += bias_lines(corner)
    for tag in TRIM_CELLS:
        lines += cell_lines(tag, cells[tag], 1000)
    if operating_point:
        return "\n".join(lines + operating_point_control())
    control = [".control", "set num_threads=1"]
    for code in CODES:
        control += code_control(code, corner["vdd"])
        control += [f"ac lin 1 {FREQ:g} {FREQ:g}"]
        for tag in TRIM_CELLS:
            control.append(f"let y = (i(vo{tag}p)-i(vo{tag}n))/2")
            control += echo(f"{tag}_re_c{code:02d}", "real(y)*1e6") + echo(f"{tag}_im_c{code:02d}", "imag(y)*1e6")
        control.append("destroy all")
    control += ["quit", ".endc", ".end", ""]
    return "\n".join(lines + control)


def trim_keys():
    return [f"{tag}_{part}_c{code:02d}" for tag in TRIM_CELLS for part in ("re", "im") for code in CODES]


def node_deck(corner, nodeset=None, operating_point=False):
    """Each integrator node pair of the filter driven alone in conversion mode at code 16.

    The other three pairs are held, so no gc loop returns. Loads as in the node_cap bench.
    """
    vdd = corner["vdd"]
    lines = [header(corner, "durqan model: integrator node pairs at 4.1 MHz", levels=("filter",),
                    options={"pivtol": PIVTOL})]
    if nodeset:
        lines.append(f".include {nodeset}")
    lines += [f"Vdd vdd 0 {vdd}", "Ib vdd ib 10u",
             "Xb ib nb pb nc pc nt c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b vdd 0 bias",
             f"Vcm vcm0 0 {VCM}", "Rcm vcm0 vcm 50",
             "Rcal cal 0 1k", "Rcalb vdd calb 1k", "Rhold hold 0 1k", "Rholdb vdd holdb 1k"]
    for bit in range(CODE_BITS):
        high = (RESET_CODE >> bit) & 1
        lines += [f"Rc{bit} {'vdd' if high else '0'} c{bit} 1k",
                  f"Rc{bit}b {'0' if high else 'vdd'} c{bit}b 1k"]
    lines += ["* inputs and DAC outputs at rest on vcm, quantizer input load"]
    for k, node in enumerate(["inip", "inin", "inqp", "inqn", "dip", "din", "dqp", "dqn"]):
        lines.append(f"Rr{k} {node} vcm 1k")
    for node in ("yip", "yin", "yqp", "yqn"):
        lines.append(f"Cy{node} {node} 0 50f")
    lines += ["Xfilt inip inin inqp inqn dip din dqp dqn yip yin yqp yqn vcm c4 c3 c2 c1 c0 c4b c3b c2b "
              "c1b c0b cal calb hold holdb nb pb nc pc nt vdd 0 filter"]
    nodes = [f"{s}{p}" for s in (1, 2) for p in "iq"]
    for node in nodes:
        lines.append(f"Vh{node} xfilt.s{node}p xfilt.s{node}n dc 0 ac 0")
    if operating_point:
        return "\n".join(lines + operating_point_control())

    # KLU orders the matrix in half of SPARSE's time; the seed stays on SPARSE (see circuit.py)
    lines.append(".option klu pivrel=0.1")

    control = [".control", "set num_threads=1"]
    for node in nodes:
        control += [f"alter vh{n} acmag={1 if n == node else 0}" for n in nodes]
        control += [f"ac lin 1 {FREQ:g} {FREQ:g}"]
        control += echo(f"node_{node}_ff", f"-imag(i(vh{node}))/(2*pi*{FREQ:g})*1e15")
        control += echo(f"node_{node}_us", f"-real(i(vh{node}))*1e6")
    control += ["quit", ".endc", ".end", ""]
    return "\n".join(lines + control)


def node_keys():
    return [f"node_{s}{p}_{unit}" for s in (1, 2) for p in "iq" for unit in ("ff", "us")]


# Decisions of the quantizer deck: differential Y of the first and second path at each clock
# edge k x 8 ns + 2 ns (edge 0 falls in hold). Edges 1 to 3 of the first path on +-100 mV set the
# loop delay. Both paths stay on +-100 mV up to edge 4, because a small |Y| on the second path at
# edge 3 moved the first path's edge by 0.1 ps. A path's offset in a mismatch sample can decide a
# small |Y| the other way, so a small |Y| edge is read only where the DAC moved, in the direction
# it moved, and reads 0 where it did not.
Y_STEP = 0.05
QUANTIZER_Y = [(2 * Y_STEP, -2 * Y_STEP), (-2 * Y_STEP, 2 * Y_STEP), (2 * Y_STEP, -2 * Y_STEP),
               (-2 * Y_STEP, 2 * Y_STEP), (2e-3, -2e-3), (-0.5e-3, 0.5e-3)]
QUANTIZER_EDGES = {1: "fall", 2: "rise", 3: "fall"}
QUANTIZER_PATHS = ("dac", "dac2")
PREAMP_FREQ = 10e6


def quantizer_decisions():
    """Every decision of the quantizer deck: (figure, path, direction, |Y|), edges 1 on.

    The direction is the one that Y asks for, which a small |Y| may not get.
    """
    decisions = []
    for path, name in enumerate(QUANTIZER_PATHS):
        for k in range(1, len(QUANTIZER_Y)):
            y, before = QUANTIZER_Y[k][path], QUANTIZER_Y[k - 1][path]
            if (y > 0) == (before > 0):
                raise spice.BenchError(f"quantizer deck: path {path + 1} keeps its sign at edge {k}")
            decisions.append((f"{name}_delay_{k}_ns", path, "rise" if y > 0 else "fall", abs(y)))
    return decisions


def y_source(name, node, values, side, ac):
    """One side of a path's Y: vcm +- Y/2, new 1.05 ns after each edge and held to 0.95 ns after the next."""
    corners = []
    for k, y in enumerate(values):
        level = VCM + side * y / 2
        corners += [(0 if k == 0 else k * 8 - 4.95, level), (k * 8 + 2.95, level)]
    points = " ".join(f"{t:g}n {level:g}" for t, level in corners)
    return f"{name} {node} 0 dc {VCM} {ac} pwl({points})"


def quantizer_deck(corner, nodeset=None, operating_point=False):
    """Both quantizer paths and their DACs, wired as in the quantizer bench, deciding QUANTIZER_Y.

    Prints the time from each rising clock at the 1.2 V pin to each DAC's differential zero
    crossing, in ns, for every edge of quantizer_decisions(), and the preamplifier's delay and gain.
    """
    vdd, vddd = corner["vdd"], corner["vddd"]
    lines = [header(corner, "durqan model: quantizer clock to DAC", levels=("quantizer",))]
    if nodeset:
        lines.append(f".include {nodeset}")
    first = [y for y, _ in QUANTIZER_Y]
    second = [y for _, y in QUANTIZER_Y]
    lines += [
        f"Vdd vdd 0 {vdd}", f"Vddd vddd 0 {vddd}", "Iib vdd ibias 10u",
        "Xbias ibias nbias pbias ncas pcas ntrk vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 bias",
        "Vrp vrp 0 2.1", "Rrp vrp vrefp 100", "Vrn vrn 0 1.2", "Rrn vrn vrefn 100",
        f"Vcm vcms 0 {VCM}", "Rcm vcms vcm 100",
        "* clock, 1.2 V with 100 ps edges, first rising edge at 2 ns",
        f"Vck cks 0 pulse(0 {vddd} 2n 100p 100p 3.9n 8n)", "Rck cks ck 100",
        "Xlsck ck clk clkb vddd vdd 0 lsup", "Xwck clk 0 cparasitic C=40f", "Xwckb clkb 0 cparasitic C=20f",
        "* hold released just after the first edge, loop mode",
        f"Vhold holds 0 pwl(0 {vddd} 2.3n {vddd} 2.4n 0)", "Rhold holds hold 1k",
        "Xlshold hold holdh holdhb vddd vdd 0 lsup",
        "Vcalh calh 0 0", f"Vcalhb calhb 0 {vdd}", "Vkickh kickh 0 0", f"Vkickhb kickhb 0 {vdd}",
        "* Y through Rsum",
        y_source("Vyp", "ypx", first, 1, "ac 0.5"), y_source("Vyn", "ynx", first, -1, "ac 0.5 180"),
        "Ryp ypx yp 5k", "Ryn ynx yn 5k", "Xwyp yp 0 cparasitic C=100f", "Xwyn yn 0 cparasitic C=100f",
        "Xq yp yn clk clkb holdh holdhb q qb nbias pbias vdd 0 quantizer",
        "Xdac q qb calh calhb kickh kickhb vrefp vrefn vcm outp outn vdd 0 dac",
        "Xwop outp 0 cparasitic C=70f", "Xwon outn 0 cparasitic C=70f",
        "* second path on the same clock, on its own Y",
        y_source("Vy2p", "y2px", second, 1, "ac 0.5 180"), y_source("Vy2n", "y2nx", second, -1, "ac 0.5"),
        "Ry2p y2px y2p 5k", "Ry2n y2nx y2n 5k", "Xwy2p y2p 0 cparasitic C=100f", "Xwy2n y2n 0 cparasitic C=100f",
        "Xq2 y2p y2n clk clkb holdh holdhb q2 qb2 nbias pbias vdd 0 quantizer",
        "Xdac2 q2 qb2 calh calhb 0 vdd vrefp vrefn vcm outp2 outn2 vdd 0 dac",
        "Xwop2 outp2 0 cparasitic C=70f", "Xwon2 outn2 0 cparasitic C=70f",
    ]
    if operating_point:
        return "\n".join(lines + operating_point_control())
    last = len(QUANTIZER_Y) - 1
    control = [".control", "set num_threads=1",

               # preamplifier delay: its phase at a frequency far below its bandwidth, as a time
               f"ac lin 1 {PREAMP_FREQ:g} {PREAMP_FREQ:g}",
               "let apre = (v(xq.ap)-v(xq.an))/(v(yp)-v(yn))"]
    control += echo("preamp_delay_ns", f"-ph(apre)/(2*pi*{PREAMP_FREQ:g})*1e9")
    control += echo("preamp_gain", "mag(apre)")

    # The run stops 3 ns after the last edge, which leaves room for ss_hot's 1.8 ns.
    control += ["save v(ck) v(outp) v(outn) v(outp2) v(outn2)", f"tran 10p {last * 8 + 5:g}n",
                "let dac = v(outp)-v(outn)", "let dac2 = v(outp2)-v(outn2)"]
    for k in range(1, last + 1):
        control.append(f"meas tran tc{k} when v(ck)=0.6 rise=1 from={k * 8 + 1}n")
    measured = set()
    for figure, path, direction, level in quantizer_decisions():
        k = int(figure.split("_")[-2])
        name = QUANTIZER_PATHS[path]
        if level >= 2 * Y_STEP:
            control += [f"meas tran t{name}_{k} when {name}=0 {direction}=1 from={k * 8 + 1.5}n"]
            control += echo(figure, f"(t{name}_{k}-tc{k})*1e9")
            continue

        # small |Y|: the DAC level 2.9 ns after this edge and the one before, and a crossing if it moved
        for edge in (k - 1, k):
            if f"l{name}_{edge}" not in measured:
                control.append(f"meas tran l{name}_{edge} find {name} at={edge * 8 + 4.9:g}n")
                measured.add(f"l{name}_{edge}")
        control += [f"if l{name}_{k - 1}*l{name}_{k} < 0",
                    f"  meas tran t{name}_{k} when {name}=0 cross=1 from={k * 8 + 1.5}n",
                    f"  let out = (t{name}_{k}-tc{k})*1e9", "else", "  let out = 0", "end",
                    f'echo "{figure} = $&out"']
        control += echo(level_figure(figure), f"l{name}_{k}")
    control += ["quit", ".endc", ".end", ""]
    return "\n".join(lines + control)


def level_figure(figure):
    return figure.replace("_delay_", "_level_").replace("_ns", "_v")


def quantizer_keys():
    keys = [figure for figure, *_ in quantizer_decisions()]
    keys += [level_figure(figure) for figure, _, _, level in quantizer_decisions() if level < 2 * Y_STEP]
    return keys + ["preamp_delay_ns", "preamp_gain"]


def quantizer_edges(values):
    """The DAC edges that the quantizer deck read: (|Y|, (path, direction), delay in s).

    A small |Y| edge takes the direction in which its DAC moved, and is left out where it did not move.
    """
    edges = []
    for figure, path, direction, level in quantizer_decisions():
        delay = values[figure] * 1e-9
        if level < 2 * Y_STEP:
            if delay == 0:
                continue
            direction = "rise" if values[level_figure(figure)] > 0 else "fall"
        edges.append((level, (path, direction), delay))
    return edges
