"""Loop-filter centre frequency against the trim code, from node admittances."""

import sys
from pathlib import Path

import spice
from circuit import VCM, header, supplies

sys.path.insert(0, str(spice.ROOT))
from meas import resonance, trim  # noqa: E402

SWEEP = "ac lin 33 2.5e6 6.5e6"


def deck(corner, codes, nodeset=None, operating_point=False, shunt=False):
    """Filter in conversion mode with every integrator pair held by a source.

    The holds give each node pair its differential operating point, and the CM loops hold the
    common mode. Driven as a forward rotation, a stage's hold currents give its rotation
    admittance with the other stage held, so no loop returns through it.

    nodeset names a file of .nodeset lines to start every operating point from. The deck
    writes its own operating point into op.raw; with operating_point it stops there. shunt puts
    1 pS from every node to ground, for a starting point only.
    """
    options = {"rshunt": 1e12} if shunt else None
    lines = [header(corner, "durqan loop-filter centre against code", options=options), supplies(corner)]
    if nodeset:
        lines.append(f".include {nodeset}")
    vdd = corner["vdd"]
    code_lines = "c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b"

    # bias, filter, inputs at rest through the source impedance, hold released
    lines += [
        f"Xbias ibias nbias pbias ncas pcas ntrk {code_lines} vdd 0 bias",
        f"Xfilt inip inin inqp inqn dip din dqp dqn yip yin yqp yqn vcm {code_lines}",
        "+ cal calb hold holdb nbias pbias ncas pcas ntrk vdd 0 filter",
        f"Vin ins 0 {VCM}",
        "Rip ins inip 1k", "Rin ins inin 1k", "Rqp ins inqp 1k", "Rqn ins inqn 1k",
        f"Vhi his 0 {vdd}", "Vlo los 0 0",
        "Rcal los cal 100", "Rcalb his calb 100", "Rhold los hold 100", "Rholdb his holdb 100",
        "Rkick los kick 100", "Rkickb his kickb 100", "Rclk los clk 100", "Rclkb his clkb 100",
    ]

    # dacs held at plus full scale, quantizers as loads with the clock stopped
    lines += [
        "Rq his q 100", "Rqb los qb 100",
        "Xdi q qb cal calb kick kickb vrefp vrefn vcm dip din vdd 0 dac",
        "Xdq q qb cal calb kick kickb vrefp vrefn vcm dqp dqn vdd 0 dac",
        "Xqi yip yin clk clkb hold holdb qi qib nbias pbias vdd 0 quantizer",
        "Xqq yqp yqn clk clkb hold holdb qq qqb nbias pbias vdd 0 quantizer",
    ]
    for bit in range(5):
        lines += [f"Vc{bit} c{bit}s 0 0", f"Rc{bit} c{bit}s c{bit} 100",
                  f"Vc{bit}b c{bit}bs 0 {vdd}", f"Rc{bit}b c{bit}bs c{bit}b 100"]

    # differential holds on every integrator pair
    for stage in (1, 2):
        for path in "iq":
            lines.append(f"Vh{stage}{path} xfilt.s{stage}{path}p xfilt.s{stage}{path}n dc 0 ac 0")

    control = [".control", "set num_threads=1", "set wr_singlescale"]
    for code in codes:
        for bit in range(5):
            high = (code >> bit) & 1
            control.append(f"alter vc{bit} dc = {vdd if high else 0}")
            control.append(f"alter vc{bit}b dc = {0 if high else vdd}")

        # operating point of this code, the start of the next code's
        control += ["op", "set filetype=ascii", "write op.raw", "destroy all"]
        if operating_point:
            continue

        # drive one stage as a forward rotation (Q lags I by 90 degrees), the other held
        for stage in (1, 2):
            control += [
                f"alter vh{stage}i acmag = 1",
                f"alter vh{stage}q acmag = 1",
                f"alter vh{stage}q acphase = -90",
                SWEEP,
                f"let yi = -i(vh{stage}i)",
                f"let yq = -j(i(vh{stage}q))",
                "let yir = real(yi)", "let yii = imag(yi)",
                "let yqr = real(yq)", "let yqi = imag(yq)",
                f"wrdata y_{code}_{stage}i.txt yir yii",
                f"wrdata y_{code}_{stage}q.txt yqr yqi",
                f"alter vh{stage}i acmag = 0",
                f"alter vh{stage}q acmag = 0",
                "destroy all",
            ]
    control += ["quit", ".endc", ".end", ""]
    return "\n".join(lines + control)


def stage_resonances(folder, code):
    """Resonance of each stage, the mean over its I and Q nodes, and its net conductance."""
    result = {}
    for stage in (1, 2):
        values = []
        for path in "iq":
            freq, y = resonance.read_table(folder / f"y_{code}_{stage}{path}.txt")
            values.append(resonance.resonance(freq, y))
        result[stage] = sum(values) / 2
        result[f"conductance{stage}"] = resonance.damping(freq, y, result[stage])
    return result


def centre(corner, folder, code):
    """Simulate one code and return the mean of the two stage resonances in Hz.

    Every AC analysis finds its operating point afresh. From zero that takes gmin stepping, about
    1150 Newton iterations at tt and over 20 CPU-minutes at ss_cold, where nodes held only by
    leakage (inside stacks whose devices are all off) leave Newton with a near-singular matrix.
    Each deck therefore starts from .nodeset lines of the last operating point found in this
    folder (12 iterations at tt, 36 at ss_cold). The first code's starting point comes from a
    deck with 1 pS on every node (25 CPU-s at ss_cold), and no shunt is left in any result.
    """
    nodeset = Path(folder) / "nodeset.inc"
    run = Path(folder) / f"code_{code}"
    if not nodeset.exists():
        spice.seed(deck(corner, [code], operating_point=True, shunt=True), run / "start", nodeset)
    spice.run(deck(corner, [code], nodeset), run, "centre")
    nodeset.write_text(spice.nodesets(spice.operating_point(run / "op.raw")))
    stages = stage_resonances(run, code)
    value = (stages[1] + stages[2]) / 2
    print(f"centre: code {code}: stage 1 {stages[1] / 1e6:.5f} MHz, stage 2 {stages[2] / 1e6:.5f} MHz",
          file=sys.stderr, flush=True)
    return value


def search(corner, folder, extra=()):
    """Bisect for the code nearest the target; return it and every code simulated."""
    best, law = trim.search(lambda code: centre(corner, folder, code))
    for code in extra:
        if code not in law:
            law[code] = centre(corner, folder, code)
    trim.check(law)
    with open(Path(folder) / "centre.txt", "w") as out:
        for code in sorted(law):
            out.write(f"{code} {law[code]:.6f}\n")
    return best, law


def steps_pct(law):
    """Average step between neighbouring simulated codes, in % a code."""
    codes = sorted(law)
    return [100 * ((law[a] / law[b]) ** (1 / (b - a)) - 1) for a, b in zip(codes, codes[1:])]

