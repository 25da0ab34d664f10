"""Tune the chain's networks against the corner window on half-circuit two-ports from ngspice.

Each stage is simulated once a corner with the real bias block, its gm-boost inductors cut out and
the CB base brought to a port; the output stage carries the wiring that pa_core adds around it.
The balun, the lumped networks and the boost inductors are then cascaded in Python, and a
fixed-seed differential evolution sets the element values against the worst corner. Every run
writes a table under runs/tuning/.
"""
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner_header import header  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
FREQUENCY = np.linspace(1e9, 300e9, 300)
CENTRE = 140e9
W0 = 2 * np.pi * CENTRE
PORT = 50.0
DIFF = 100.0
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
RES_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}  # rppd sheet, 234 and 286 ohm at bcs and wcs
OMN_ENTRY = 3e-15   # wire load where the stage-3 wire meets the output network, added after attempt 6
STAGES = [("stage1", "pa_cascode4", "cells/pa_cascode.sp"),
          ("stage2", "pa_cascode7", "cells/pa_cascode.sp"),
          ("stage3", "pa_stage3", "cells/pa_stage3.sp")]
BOOST_LINE = re.compile(r"^xlb([pn]) cbb([pn]) cbd([pn]) ind_q10 .*$", re.M)
DAMP_LINE = re.compile(r"^xrb([pn]) cbb([pn]) cbd([pn]) .*\n", re.M)
CORE_BOOST_LINE = re.compile(r"^xlb3([pn]) (\S+) (\S+) ind_q10 ")
BLOCKS = {"balun_in", "pa_bias", "pa_cascode4", "pa_cascode7", "pa_stage3", "ismn1", "ismn2", "omn", "pa_core"}
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


# Two-port algebra. Arrays run over frequency first: (nf, 2, 2).

def series(z):
    z = np.asarray(z, dtype=complex)
    abcd = np.zeros(z.shape + (2, 2), dtype=complex)
    abcd[..., 0, 0] = 1
    abcd[..., 0, 1] = z
    abcd[..., 1, 1] = 1
    return abcd


def shunt(y):
    y = np.asarray(y, dtype=complex)
    abcd = np.zeros(y.shape + (2, 2), dtype=complex)
    abcd[..., 0, 0] = 1
    abcd[..., 1, 0] = y
    abcd[..., 1, 1] = 1
    return abcd


def cascade(*parts):
    result = parts[0]
    for part in parts[1:]:
        result = result @ part
    return result


def differential(abcd):
    """ABCD of a half circuit seen differentially (twice the voltage, the same current)."""
    out = abcd.copy()
    out[..., 0, 1] *= 2
    out[..., 1, 0] /= 2
    return out


def s_from_abcd(abcd, z1, z2):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    den = a * z2 + b + c * z1 * z2 + d * z1
    s = np.empty(abcd.shape, dtype=complex)
    s[..., 0, 0] = (a * z2 + b - c * z1 * z2 - d * z1) / den
    s[..., 0, 1] = 2 * (a * d - b * c) * np.sqrt(z1 * z2) / den
    s[..., 1, 0] = 2 * np.sqrt(z1 * z2) / den
    s[..., 1, 1] = (-a * z2 + b - c * z1 * z2 + d * z1) / den
    return s


def abcd_from_s(s, z1, z2):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    abcd = np.empty(s.shape, dtype=complex)
    abcd[..., 0, 0] = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21) * np.sqrt(z1 / z2)
    abcd[..., 0, 1] = ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21) * np.sqrt(z1 * z2)
    abcd[..., 1, 0] = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21) / np.sqrt(z1 * z2)
    abcd[..., 1, 1] = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21) * np.sqrt(z2 / z1)
    return abcd


def terminate(s3, gamma):
    """Two-port left of a three-port whose third port sees reflection gamma."""
    gamma = np.asarray(gamma, dtype=complex)[..., None, None]
    outer = s3[..., :2, :2]
    to_port = s3[..., :2, 2:3]
    from_port = s3[..., 2:3, :2]
    return outer + to_port @ from_port * gamma / (1 - s3[..., 2:3, 2:3] * gamma)


def rollett(s):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def band(frequency, gain_db, centre=CENTRE, drop=3.0):
    """3-dB band around the centre, against the peak over the whole sweep, as the sp bench reads it.

    Returns (low, high) in Hz; with the centre more than drop below the peak both are the centre.
    An edge that the sweep never reaches is the sweep's end.
    """
    threshold = gain_db.max() - drop
    centre_db = np.interp(centre, frequency, gain_db)
    if centre_db < threshold:
        return centre, centre
    below = np.nonzero((frequency < centre) & (gain_db < threshold))[0]
    above = np.nonzero((frequency > centre) & (gain_db < threshold))[0]
    low, high = frequency[0], frequency[-1]
    if below.size:
        i = below[-1]
        low = frequency[i] + (threshold - gain_db[i]) / (gain_db[i + 1] - gain_db[i]) * (frequency[i + 1] - frequency[i])
    if above.size:
        i = above[0]
        high = frequency[i - 1] + (threshold - gain_db[i - 1]) / (gain_db[i] - gain_db[i - 1]) * (frequency[i] - frequency[i - 1])
    return low, high


# Lumped elements, as the cells and the kit model them

def inductor(l, frequency, rdc_per_henry=8e9):
    """Impedance of passives/ind_q10.sp, which is a half of ind_ct_q10 without a partner."""
    return centre_tapped(l, 0.0, frequency, "differential", rdc_per_henry)


def centre_tapped(l, k, frequency, mode, rdc_per_henry=8e9):
    """Impedance of one half of passives/ind_ct_q10.sp, end to centre tap, with both halves driven.

    In differential drive the halves aid, so a half is ind_q10 of the same l. In common mode they
    oppose, and the coupled part keeps only 1 - k of its inductance.
    """
    if mode not in ("differential", "common"):
        raise ValueError(f"no drive mode {mode!r}")
    w = 2 * np.pi * frequency
    if l == 0:
        return np.zeros_like(w, dtype=complex)
    rdc = l * rdc_per_henry
    lshunt = l / 5 - 2 * rdc / W0
    rshunt = W0 * lshunt
    coupled = (l - lshunt / 2) / (1 + k) * (1 + k if mode == "differential" else 1 - k)
    return rdc + 1j * w * coupled + 1j * w * lshunt * rshunt / (rshunt + 1j * w * lshunt)


# rppd as resistors_mod.lib and cornerRES.lib have it: the sheet over a width 12 nm wider than
# drawn, and 35 ohm um / w at each end, whose own temperature coefficient is negative.
RPPD_SHEET = 260.0
RPPD_END = 35.0
RPPD_WIDEN = 0.012
RPPD_TC = (170e-6, 0.4e-6)
RPPD_END_TC = -9.5e-4
TNOM = 27.0


def rppd_ohm(width_um, length_um, sheet=RPPD_SHEET, temperature=TNOM):
    """Resistance of an rppd of the drawn w and l in um, both ends counted."""
    if width_um <= 0 or length_um <= 0:
        raise ValueError(f"rppd of w={width_um}u l={length_um}u")
    rise = temperature - TNOM
    body = sheet * length_um / (width_um + RPPD_WIDEN) * (1 + RPPD_TC[0] * rise + RPPD_TC[1] * rise ** 2)
    return body + 2 * RPPD_END / width_um * (1 + RPPD_END_TC * rise)


def rppd_size(ohm):
    """w and l in um of an rppd of this many ohms at typ and 27 C, unrounded.

    Below 200 ohm the length stays at 0.5 um and the width sets the value, above it the width
    stays at 1 um, which is how every rppd in the networks is drawn.
    """
    if ohm <= 0:
        raise ValueError(f"rppd of {ohm} ohm")
    if ohm > 200:
        return 1.0, (ohm - 2 * RPPD_END) * (1 + RPPD_WIDEN) / RPPD_SHEET
    body = RPPD_SHEET * 0.5
    # ohm w (w + widen) = body w + 2 end (w + widen)
    b = ohm * RPPD_WIDEN - body - 2 * RPPD_END
    width = (-b + np.sqrt(b * b + 4 * ohm * 2 * RPPD_END * RPPD_WIDEN)) / (2 * ohm)
    return float(width), 0.5


def resistor(ohm, corner):
    """A resistor of this many ohms at typ as the corner's sheet and temperature leave it."""
    if ohm == 0:
        return 0.0
    return rppd_ohm(*rppd_size(ohm), sheet=RPPD_SHEET * corner.res, temperature=corner.temperature)


def mim(side_um, frequency, scale):
    """Impedance of a square cap_cmim of the given side at the corner's cap section."""
    c = 1.5e-15 * scale * side_um ** 2 + 40e-18 * 4 * side_um
    return 0.055 + 1 / (1j * 2 * np.pi * frequency * c)


def mim_farad(side_um, scale=1.0):
    return 1.5e-15 * scale * side_um ** 2 + 40e-18 * 4 * side_um


def mim_side(farad):
    """Side in um of a square cap_cmim of the given typical value."""
    return (-160e-18 + np.sqrt(160e-18 ** 2 + 4 * 1.5e-15 * farad)) / (2 * 1.5e-15)


def line(z0, length, frequency):
    """ABCD of passives/line_q10.sp: two lossy T cells."""
    lt = z0 * length / 1.5e8
    ct = length / (z0 * 1.5e8)
    rt = W0 * lt / 10
    w = 2 * np.pi * frequency
    quarter = series(rt / 4 + 1j * w * lt / 4)
    half = series(rt / 2 + 1j * w * lt / 2)
    cap = shunt(1j * w * ct / 2)
    return cascade(quarter, cap, half, cap, quarter)


# Stage data from ngspice

def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    if not match:
        raise SystemExit(f"tune_chain: no subcircuit {cell}")
    return match.group(1).split("params:")[0].split()


def instance(name, cell, text, nodes, params=""):
    """Instance line of a cell with its ports connected by name, in the order of its .subckt line."""
    ports = [port.lower() for port in subckt_ports(text, cell)]
    nodes = {port.lower(): node for port, node in nodes.items()}
    missing = [port for port in ports if port not in nodes]
    extra = [port for port in nodes if port not in ports]
    if missing or extra:
        raise SystemExit(f"tune_chain: {cell} has the ports {' '.join(ports)}; the deck leaves "
                         f"{' '.join(missing) or 'none'} unconnected and connects {' '.join(extra) or 'none'} that it lacks")
    return " ".join([name] + [nodes[port] for port in ports] + [cell] + ([params] if params else []))


def body(text, cell):
    match = re.search(rf"^\.subckt {cell} .*?$(.*?)^\.ends {cell}", text, re.M | re.S)
    if not match:
        raise SystemExit(f"tune_chain: no subcircuit {cell}")
    return match.group(1)


def device(line):
    """Name, nodes and subcircuit of an instance line."""
    tokens = line.split("$")[0].split()
    cell = [index for index, token in enumerate(tokens) if "=" not in token][-1]
    return tokens[0], tokens[1:cell], tokens[cell]


def connections(line, text, cell):
    """Port-to-node map of an instance line, which must give every port of the cell's .subckt line."""
    name, nodes, _ = device(line)
    ports = [port.lower() for port in subckt_ports(text, cell)]
    if len(nodes) != len(ports):
        raise SystemExit(f"tune_chain: {name} connects {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
    return dict(zip(ports, nodes))


def open_stage(text, cell):
    """The cell's subcircuit with its boost inductors replaced by chokes and the CB bases as ports.

    The damping resistors across the boost inductors go too, because the cascade puts them back
    with the boost.
    """
    inner, count = BOOST_LINE.subn(r"lchoke\1 cbb\2 cbd\3 1u", body(text, cell))
    if count != 2:
        raise SystemExit(f"tune_chain: {cell} has {count} boost inductor lines, expected 2")
    inner, count = DAMP_LINE.subn("", inner)
    if count not in (0, 2):
        raise SystemExit(f"tune_chain: {cell} has {count} boost damping lines, expected 0 or 2")
    ports = " ".join([port for port in subckt_ports(text, cell) if port.lower() not in ("cbbp", "cbbn")])
    return f".subckt {cell}_open {ports} cbbp cbbn{inner}.ends {cell}_open\n"


def wired_stage(core, cells):
    """The output stage with the wiring that pa_core adds around it, its boost inductors cut.

    Every line of pa_core that instantiates no block is wiring of the output stage. Each boost
    inductor becomes a choke with a port across it, whose far end is the stage's decoupling node.
    """
    lines = [line for line in body(core, "pa_core").splitlines() if line.strip() and not line.startswith("*")]
    stage = [line for line in lines if device(line)[2] == "pa_stage3"]
    if len(stage) != 1:
        raise SystemExit(f"tune_chain: pa_core holds {len(stage)} pa_stage3 instances, expected 1")
    roles = connections(stage[0], cells, "pa_stage3")
    blocks = [line for line in lines if device(line)[2] in BLOCKS and line is not stage[0]]
    wiring = [line for line in lines if device(line)[2] not in BLOCKS]
    outside = {node for line in blocks for node in device(line)[1]} | set(subckt_ports(core, "pa_core"))

    boosts = {}
    for line in wiring:
        match = CORE_BOOST_LINE.match(line)
        if match:
            side, first, second = match.groups()
            if roles[f"cbd{side}"] not in (first, second):
                raise SystemExit(f"tune_chain: {device(line)[0]} does not end on the stage's cbd{side}")
            boosts[side] = (second if first == roles[f"cbd{side}"] else first, roles[f"cbd{side}"], device(line)[0])
    if sorted(boosts) != ["n", "p"]:
        raise SystemExit(f"tune_chain: pa_core has {len(boosts)} stage-3 boost inductor lines, expected 2")
    ends = {node for base, decoupling, _ in boosts.values() for node in (base, decoupling)}

    def reach(node):
        """The outside node or boost end that wiring leads to from a stage node."""
        seen, todo, found = {node}, [node], set()
        while todo:
            here = todo.pop()
            if here in outside or here in ends:
                found.add(here)
                continue
            for line in wiring:
                nodes = device(line)[1]
                if here in nodes and not CORE_BOOST_LINE.match(line):
                    for other in nodes:
                        if other not in seen and other != "vss":
                            seen.add(other)
                            todo.append(other)
        if len(found) != 1:
            raise SystemExit(f"tune_chain: pa_core's wiring leads from {node} to {sorted(found) or 'nothing'}")
        return found.pop()

    ports = {role: reach(roles[role]) for role in ("inp", "inn", "outp", "outn")}
    for role in ("vcc", "vcb", "ib", "bias", "irep", "vss"):
        if roles[role] not in outside:
            raise SystemExit(f"tune_chain: pa_core's {roles[role]} at pa_stage3's {role} reaches no other block")
        ports[role] = roles[role]
    for side in "pn":
        if reach(roles[f"cbb{side}"]) != boosts[side][0]:
            raise SystemExit(f"tune_chain: pa_stage3's cbb{side} does not reach {boosts[side][2]}")
        ports[f"cbb{side}"], ports[f"cbd{side}"] = boosts[side][:2]

    for line in wiring:
        strays = [node for node in device(line)[1] if node in outside and node not in ports.values()]
        if strays:
            raise SystemExit(f"tune_chain: pa_core's {device(line)[0]} reaches {' '.join(strays)}, outside the output stage")

    # pa_core's nodes at the ports take the port names
    names = {node: role for role, node in ports.items()}
    inner = {node for line in [stage[0]] + wiring for node in device(line)[1]} - set(names)
    if inner & set(ports):
        raise SystemExit(f"tune_chain: pa_core's {' '.join(sorted(inner & set(ports)))} would clash with a port name")
    lines = []
    for line in [stage[0]] + wiring:
        name, nodes, _ = device(line)
        nodes = [names.get(node, node) for node in nodes]
        match = CORE_BOOST_LINE.match(line)
        if match:
            lines.append(f"lchoke3{match.group(1)} {' '.join(nodes)} 1u")
        else:
            lines.append(" ".join([name] + nodes + line.split("$")[0].split()[len(nodes) + 1:]))
    order = ["inp", "inn", "outp", "outn", "vcc", "vcb", "ib", "bias", "irep", "vss", "cbbp", "cbbn", "cbdp", "cbdn"]
    return "\n".join([f".subckt pa_stage3_wired {' '.join(order)}"] + lines + [".ends pa_stage3_wired"]) + "\n"


PAIRS = ["in", "out", "cbb"]
ROOT2 = np.sqrt(2)


def ports():
    """Port nodes of the deck, with the excitation (1 to 3) and sign that drives each."""
    table = [("balun_in", 1, 2.0), ("balun_outp", 2, ROOT2), ("balun_outn", 2, -ROOT2)]
    for name, _, _ in STAGES:
        for run, pair in enumerate(PAIRS, start=1):
            table.append((f"{name}_{pair}p", run, ROOT2))
            table.append((f"{name}_{pair}n", run, -ROOT2))
    return table


def reference(node):
    """Node that a port's source returns to: ground, or the far end of a cut output-stage boost."""
    if node.startswith("stage3_cbb"):
        return f"stage3_dut_cbd{node[-1]}"
    return "0"


RUNS = 6


def drive(run):
    """Source amplitude of every port in a run: 1 to 3 differential, 4 to 6 common mode."""
    amplitudes = []
    for node, driven, amplitude in ports():
        if run <= 3:
            amplitudes.append(amplitude if driven == run else 0.0)
        else:
            amplitudes.append(ROOT2 if driven == run - 3 and not node.startswith("balun") else 0.0)
    return np.array(amplitudes)


def extracted_stage(path, cell_text):
    """The pa_stage3 subcircuit of an extracted netlist, which must have the cell's own ports."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"tune_chain: no extracted netlist {path}")
    text = path.read_text()
    count = len(re.findall(r"^\.subckt pa_stage3\s", text, re.M | re.I))
    if count != 1:
        raise SystemExit(f"tune_chain: {path} holds {count} pa_stage3 subcircuits, expected 1")
    match = re.search(r"^\.subckt pa_stage3\s.*?^\.ends pa_stage3\s*$", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"tune_chain: {path} has no .ends pa_stage3")
    ports = [port.lower() for port in subckt_ports(match.group(0), "pa_stage3")]
    expected = [port.lower() for port in subckt_ports(cell_text, "pa_stage3")]
    if ports != expected:
        raise SystemExit(f"tune_chain: {path} has the ports {' '.join(ports)}, "
                         f"cells/pa_stage3.sp has {' '.join(expected)}")
    return match.group(0) + "\n"


def characterisation_deck(code, corner, stage3=None):
    """Deck that drives the balun and each stage's port pairs differentially, one pair type a run.

    Each port is a 50 ohm Thevenin source, so a source of 2 V sends a unit incident wave. The
    stages don't load each other, so one run drives the same pair of every stage at once.
    With stage3, an extracted netlist, the output stage is the drawn one.
    """
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    process = corner_process(corner)["process"]
    drawn = f", output stage from {stage3}" if stage3 else ""
    lines = [f"* chain stages at {corner}, code {code}{drawn}, written by scripts/tune_chain.py",
             header(corner, str(models)),
             f".lib {models}/cornerDIO.lib dio_{process}",
             f".param code={code}"]
    texts = {path: (ROOT / path).read_text() for path in
             ["passives/ind_q10.sp", "passives/ind_ct_q10.sp", "passives/line_q10.sp", "cells/balun_in.sp",
              "cells/pa_bias.sp", "cells/pa_core.sp", "cells/pa_top.sp"] + [path for _, _, path in STAGES]}
    for path in ["passives/ind_q10.sp", "passives/ind_ct_q10.sp", "passives/line_q10.sp", "cells/balun_in.sp",
                 "cells/pa_bias.sp"]:
        lines.append(texts[path])
    if stage3:
        texts["cells/pa_stage3.sp"] = extracted_stage(stage3, texts["cells/pa_stage3.sp"])

    # stages, the output stage with pa_core's wiring
    core = texts["cells/pa_core.sp"]
    stage_nodes = {}
    for index, (name, cell, path) in enumerate(STAGES, start=1):
        nodes = {"inp": f"{name}_dut_inp", "inn": f"{name}_dut_inn", "outp": f"{name}_dut_outp",
                 "outn": f"{name}_dut_outn", "vcc": "vcc", "vcb": "vcb", "ib": f"ib{index}", "vss": "0",
                 "cbbp": f"{name}_dut_cbbp", "cbbn": f"{name}_dut_cbbn"}
        if cell == "pa_stage3":
            lines.append(texts[path])
            wired = wired_stage(core, texts[path])
            lines.append(wired)
            nodes.update(bias="bias3", irep="vcc", cbdp=f"{name}_dut_cbdp", cbdn=f"{name}_dut_cbdn")
            stage_nodes[name] = instance(f"x{name}", "pa_stage3_wired", wired, nodes)
        else:
            opened = open_stage(texts[path], cell)
            lines.append(opened)
            stage_nodes[name] = instance(f"x{name}", f"{cell}_open", opened, nodes)

    # bias and balun as the levels above connect them
    bias = [line for line in body(core, "pa_core").splitlines() if line.strip() and device(line)[2] == "pa_bias"]
    if len(bias) != 1:
        raise SystemExit(f"tune_chain: pa_core holds {len(bias)} pa_bias instances, expected 1")
    bias_nodes = {port: "0" if node == "vss" else node
                  for port, node in connections(bias[0], texts["cells/pa_bias.sp"], "pa_bias").items()}
    balun = re.search(r"^xbalun rfin inp inn vss balun_in (.*?)(\$.*)?$", texts["cells/pa_top.sp"], re.M)
    if not balun:
        raise SystemExit("tune_chain: no balun instance in cells/pa_top.sp")
    lines += [
        "vsup vcc 0 {vdd}",
        "iref vcc iref 100u",
        "rref vcc iref 1meg",
        "vt3 t3 0 {vdd*floor(code/8)}",
        "vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}",
        "vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}",
        "vt0 t0 0 {vdd*(code-2*floor(code/2))}",
        instance("xbias", "pa_bias", texts["cells/pa_bias.sp"], bias_nodes),
        instance("xbalun", "balun_in", texts["cells/balun_in.sp"],
                 {"rfin": "balun_in", "outp": "balun_outp", "outn": "balun_outn", "vss": "0"},
                 balun.group(1).strip()),
    ]

    # ports
    for node, run, amplitude in ports():
        phase = 0 if amplitude > 0 else 180
        lines.append(f"vs_{node} s_{node} {reference(node)} dc 0 ac 0 {phase}")
        lines.append(f"rs_{node} s_{node} {node} 50")
    for name, _, _ in STAGES:
        for side in "pn":
            lines.append(f"cb_{name}_in{side} {name}_in{side} {name}_dut_in{side} 1m")
            lines.append(f"cb_{name}_out{side} {name}_out{side} {name}_dut_out{side} 1m")
            lines.append(f"cb_{name}_cbb{side} {name}_cbb{side} {name}_dut_cbb{side} 1m")
            lines.append(f"l_{name}_feed{side} vcc {name}_dut_out{side} 1m")
        lines.append(stage_nodes[name])
    vectors = " ".join(f"v({node})" if reference(node) == "0" else f"v({node},{reference(node)})"
                       for node, _, _ in ports())
    lines += [".control", "set num_threads=1"]
    lines.append("op")
    for run in range(1, RUNS + 1):
        for (node, _, _), amplitude in zip(ports(), drive(run)):
            lines.append(f"alter @vs_{node}[acmag] = {abs(amplitude):.8f}")
            lines.append(f"alter @vs_{node}[acphase] = {0 if amplitude >= 0 else 180}")
        lines += ["ac lin 300 1G 300G", f"wrdata run{run}.dat {vectors}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner_process(corner):
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "mudflat_pa.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return entry
    raise SystemExit(f"tune_chain: no corner {corner!r}")


def store_name(corner, code, stage3=None):
    """Name of a corner's deck folder and cache, apart for the extracted output stage."""
    return f"{corner}_code{code}" + ("_extracted" if stage3 else "")


def run_corner(corner, code=8, stage3=None):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    work = ROOT / "build" / "tuning" / store_name(corner, code, stage3)
    work.mkdir(parents=True, exist_ok=True)
    (work / "deck.sp").write_text(characterisation_deck(code, corner, stage3))
    (work / ".spiceinit").write_text(SPICEINIT.format(kit=kit))
    for run in range(1, RUNS + 1):
        (work / f"run{run}.dat").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "could not be simulated" in result.stdout + result.stderr:
        raise SystemExit(f"tune_chain: ngspice failed at {corner}, see {work}/deck.log")
    return [read_voltages(work / f"run{run}.dat") for run in range(1, RUNS + 1)]


def read_voltages(path):
    count = len(ports())
    if not path.exists():
        raise SystemExit(f"tune_chain: {path} was not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3 * count or data.shape[0] != len(FREQUENCY):
        raise SystemExit(f"tune_chain: {path} holds {data.shape} values, not {count} complex vectors")
    if not np.allclose(data[:, 0], FREQUENCY, rtol=1e-9):
        raise SystemExit(f"tune_chain: {path} is not on the 1 to 300 GHz grid")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"tune_chain: {path} holds NaN")
    return data[:, 1::3] + 1j * data[:, 2::3]


@dataclass
class CornerData:
    name: str
    cap: float
    res: float
    balun: np.ndarray
    stages: list = field(default_factory=list)
    commons: list = field(default_factory=list)
    temperature: float = TNOM


def split(voltages, corner):
    """Balun two-port (50 ohm in, 100 ohm differential out) and differential stage three-ports.

    A port's outgoing wave is its voltage less the incident one (half the source), and a pair's
    differential wave is the difference of its two over root 2.
    """
    table = ports()
    index = {node: i for i, (node, _, _) in enumerate(table)}
    if len(voltages) != RUNS:
        raise SystemExit(f"tune_chain: {len(voltages)} runs at {corner}, expected {RUNS}")
    waves = [volts - drive(run) / 2 for run, volts in enumerate(voltages, start=1)]

    def diff(run, prefix):
        b = waves[run - 1]
        return (b[:, index[prefix + "p"]] - b[:, index[prefix + "n"]]) / ROOT2

    def common(run, prefix):
        b = waves[run - 1]
        return (b[:, index[prefix + "p"]] + b[:, index[prefix + "n"]]) / ROOT2

    balun = np.empty((len(FREQUENCY), 2, 2), dtype=complex)
    balun[:, 0, 0] = waves[0][:, index["balun_in"]]
    balun[:, 1, 0] = diff(1, "balun_out")
    balun[:, 0, 1] = waves[1][:, index["balun_in"]]
    balun[:, 1, 1] = diff(2, "balun_out")
    stages = []
    for name, _, _ in STAGES:
        s = np.empty((len(FREQUENCY), 3, 3), dtype=complex)
        for column, _ in enumerate(PAIRS):
            for row, pair in enumerate(PAIRS):
                s[:, row, column] = diff(column + 1, f"{name}_{pair}")
        stages.append(s)
    commons = []
    for name, _, _ in STAGES:
        s = np.empty((len(FREQUENCY), 3, 3), dtype=complex)
        for column, _ in enumerate(PAIRS):
            for row, pair in enumerate(PAIRS):
                s[:, row, column] = common(column + 4, f"{name}_{pair}")
        commons.append(s)
    entry = corner_process(corner)
    return CornerData(corner, CAP_SCALE[entry["cap"]], RES_SCALE[entry["res"]], balun, stages, commons,
                      float(entry["temp"]))


# The chain

@dataclass
class Chain:
    """Element values of one half circuit. Inductances in H, capacitor sides in um."""
    feed1: float = 370e-12
    series1: float = 69e-12
    block1: float = 23.7
    feed2: float = 338e-12
    series2: float = 29e-12
    block2: float = 25.4
    feed3: float = 36e-12
    series3: float = 57e-12
    block3: float = 21.8
    boost1: float = 6e-12
    boost2: float = 3.4e-12
    boost3: float = 2e-12     # lumped part in pa_core, in series with the drawn CB-base bus
    tank1: float = 0.0        # MIM side across the stage 1 collectors to the feed node, 0 for none
    tank2: float = 0.0
    tank3: float = 0.0
    damp1: float = 0.0        # resistor across the boost inductor, 0 for none
    damp2: float = 0.0
    damp3: float = 0.0
    load1: float = 0.0        # resistor across the feed, 0 for none
    load2: float = 0.0
    load3: float = 0.0
    pad_line: float = 20e-6
    supply1: tuple = (50.0, 20.0, 75.0, 10.3)  # feed node: MIM side, damping ohm and MIM side, ohm to VCC
    supply2: tuple = (50.0, 20.0, 75.0, 5.0)
    supply3: tuple = (150.0, 4.1, 75.0, 3.0)  # four 75 um squares
    coupling: tuple = (0.6, 0.6, 0.6)  # k of each network's centre-tapped feed
    decoupling1: tuple = (21.2, 50.0)  # CB base of stage 1: MIM side across the halves, ohm a half to VCB
    decoupling2: tuple = (21.2, 50.0)
    termination: tuple = (600e-12, 0.6, 25.0)  # output common mode: centre-tapped l and k, ohm to ground


# Read from the cells and never searched, so the attempt tables leave them out.
CELL_ONLY = ("supply1", "supply2", "supply3", "coupling", "decoupling1", "decoupling2", "termination")


def cb_decoupling(decoupling, corner, frequency, mode):
    """Impedance from a half's CB decoupling node to ground, VCB taken as AC ground.

    The capacitor lies across the halves, so differential drive sees twice it to the virtual
    ground and common mode sees only the resistor to VCB.
    """
    side, ohm = decoupling
    if mode == "differential":
        return 1 / (2 / mim(side, frequency, corner.cap) + 1 / resistor(ohm, corner))
    if mode == "common":
        return resistor(ohm, corner) + 0j * frequency
    raise ValueError(f"no drive mode {mode!r}")


def boost_gamma(chain_value, damp, corner, frequency, decoupled=False, decoupling=(21.2, 50.0),
                mode="differential"):
    """Reflection at a stage's boost port pair. The output stage's deck keeps its own decoupling."""
    behind = 0 if decoupled else cb_decoupling(decoupling, corner, frequency, mode)
    coil = inductor(chain_value, frequency) if chain_value > 0 else 1e-6 + 0j * frequency
    if damp > 0:
        coil = 1 / (1 / coil + 1 / resistor(damp, corner))
    z = coil + behind
    return (2 * z - DIFF) / (2 * z + DIFF)


def stage_gamma(chain, index, corner, frequency, mode="differential"):
    decoupling = getattr(chain, f"decoupling{index}") if index < 3 else None
    return boost_gamma(getattr(chain, f"boost{index}"), getattr(chain, f"damp{index}"), corner, frequency,
                       decoupled=decoupling is None, decoupling=decoupling, mode=mode)


def output_termination(chain, corner, frequency, mode):
    """Impedance from each output to ground through the output's common-mode termination.

    In common mode both halves' currents meet in the resistor, so a half sees it twice.
    """
    l, k, ohm = chain.termination
    z = centre_tapped(l, k, frequency, mode)
    return z + 2 * resistor(ohm, corner) if mode == "common" else z


def interstage(feed, series_l, block, tank, load, corner, frequency, entry=0.0):
    """Half of a network in differential drive, where a centre-tapped feed's half is ind_q10 of the same l."""
    w = 2 * np.pi * frequency
    feed_y = 1 / inductor(feed, frequency) + 1j * w * entry * corner.cap
    if load > 0:
        feed_y = feed_y + 1 / resistor(load, corner)
    if tank > 0:
        feed_y = feed_y + 1 / mim(tank, frequency, corner.cap)
    return cascade(shunt(feed_y), series(inductor(series_l, frequency)),
                   shunt(1j * w * 3e-15 * corner.cap), series(mim(block, frequency, corner.cap)))


def chain_s(chain, corner, frequency=FREQUENCY):
    """Two-port from the 50 ohm single-ended input to the 100 ohm differential load."""
    stages = []
    for index, stage in enumerate(corner.stages, start=1):
        gamma = stage_gamma(chain, index, corner, frequency)
        stages.append(abcd_from_s(terminate(stage, gamma), DIFF, DIFF))
    networks = [differential(interstage(chain.feed1, chain.series1, chain.block1, chain.tank1, chain.load1,
                                        corner, frequency)),
                differential(interstage(chain.feed2, chain.series2, chain.block2, chain.tank2, chain.load2,
                                        corner, frequency)),
                differential(cascade(interstage(chain.feed3, chain.series3, chain.block3, chain.tank3, chain.load3,
                                                corner, frequency, OMN_ENTRY),
                                     line(50, chain.pad_line, frequency),
                                     shunt(1 / output_termination(chain, corner, frequency, "differential"))))]
    total = cascade(abcd_from_s(corner.balun, PORT, DIFF), stages[0], networks[0], stages[1], networks[1],
                    stages[2], networks[2])
    return s_from_abcd(total, PORT, DIFF)


def feed_node(supply, corner, frequency, wiring=0.0):
    """Impedance from a network's feed node to ground, with the supply wiring behind its resistor."""
    side, damping, damping_side, to_supply = supply
    w = 2 * np.pi * frequency
    y = 1 / mim(side, frequency, corner.cap)
    y = y + 1 / (resistor(damping, corner) + mim(damping_side, frequency, corner.cap))
    y = y + 1 / (resistor(to_supply, corner) + 1j * w * wiring)
    return 1 / y


def core_s(chain, corner, mode, frequency=FREQUENCY, wiring=0.0):
    """Two-port of the core between 50 ohm port pairs, differential (100 ohm) or common mode (25 ohm).

    Both are worked as half circuits at 50 ohm. In common mode a node that both halves share
    carries twice the current, so the feed nodes count double.
    """
    w = 2 * np.pi * frequency
    measured = corner.stages if mode == "differential" else corner.commons
    parts = [series(mim(19, frequency, corner.cap))]
    for index, stage in enumerate(measured, start=1):
        gamma = stage_gamma(chain, index, corner, frequency, mode)
        parts.append(abcd_from_s(terminate(stage, gamma), PORT, PORT))
        supply = getattr(chain, f"supply{index}")
        shared = 0 if mode == "differential" else 2 * feed_node(supply, corner, frequency, wiring)
        feed = centre_tapped(getattr(chain, f"feed{index}"), chain.coupling[index - 1], frequency, mode) + shared
        feed_y = 1 / feed + (1j * w * OMN_ENTRY * corner.cap if index == 3 else 0)
        load = getattr(chain, f"load{index}")
        if load > 0:
            feed_y = feed_y + 1 / (resistor(load, corner) + shared)
        tank = getattr(chain, f"tank{index}")
        if tank > 0:
            feed_y = feed_y + 1 / (mim(tank, frequency, corner.cap) + shared)
        parts += [shunt(feed_y), series(inductor(getattr(chain, f"series{index}"), frequency)),
                  shunt(1j * w * 3e-15 * corner.cap), series(mim(getattr(chain, f"block{index}"), frequency, corner.cap))]
    parts += [line(50, chain.pad_line, frequency), shunt(1 / output_termination(chain, corner, frequency, mode))]
    return s_from_abcd(cascade(*parts), PORT, PORT)


def figures(chain, corner, common=True):
    s = chain_s(chain, corner)
    gain = 20 * np.log10(np.abs(s[:, 1, 0]))
    low, high = band(FREQUENCY, gain)
    k, delta = rollett(s)
    kdd = kcm = deltacm = np.array([np.nan])
    if common:
        kdd, _ = rollett(core_s(chain, corner, "differential"))
        kcm, deltacm = rollett(core_s(chain, corner, "common"))
    low_band = FREQUENCY < LOW_BAND
    lf = gain[low_band].max()
    if common:
        lf = max(lf, 20 * np.log10(np.abs(core_s(chain, corner, "common")[low_band, 1, 0])).max())
    return {"s21": float(np.interp(CENTRE, FREQUENCY, gain)), "low": low / 1e9, "high": high / 1e9,
            "lf": float(lf),
            "peak": float(gain.max()), "peak_f": float(FREQUENCY[gain.argmax()] / 1e9),
            "k": float(np.nanmin(k)), "delta": float(delta.max()), "kdd": float(np.nanmin(kdd)),
            "kcm": float(np.nanmin(kcm)), "deltacm": float(deltacm.max())}


# The wiring rows add ground wiring too, which the tuner does not model.
SUPPLY_WIRING = 500e-12
CM_GAIN_AT = (30e9, 60e9, 140e9)


def common_figures(chain, corner):
    """The core's common-mode K with the wiring rows' supply wiring, and its common-mode gain in dB."""
    kcm, _ = rollett(core_s(chain, corner, "common", wiring=SUPPLY_WIRING))
    gain = 20 * np.log10(np.abs(core_s(chain, corner, "common")[:, 1, 0]))
    return {"kcm_wired": float(np.nanmin(kcm)),
            **{f"cm{at / 1e9:.0f}": float(np.interp(at, FREQUENCY, gain)) for at in CM_GAIN_AT}}


# Search

GOAL_S21 = 17.5
LOW_BAND = 80e9
LOW_BAND_MARGIN = 3.0
GOAL_LOW = 123.0
GOAL_HIGH = 157.0


def shortfall(values):
    """Zero when a corner meets every row with the margins above; grows with the worst miss, in dB or GHz/5."""
    miss = [max(0.0, GOAL_S21 - values["s21"]),
            max(0.0, values["low"] - GOAL_LOW) / 5,
            max(0.0, GOAL_HIGH - values["high"]) / 5,
            max(0.0, values["peak"] - 3 - values["s21"]) * 2,
            max(0.0, 1.5 - values["k"]) * 4,
            max(0.0, values.get("lf", -99.0) - values["s21"] + LOW_BAND_MARGIN) / 2]
    return sum(miss)


def stability_shortfall(values):
    """As shortfall, for the stability rows alone (the corners run at code 15)."""
    return (max(0.0, 1.5 - values["k"]) * 4 + max(0.0, 1.5 - values["kcm"]) * 4
            + max(0.0, 1.5 - values.get("kdd", 99.0)) * 4
            + max(0.0, values["deltacm"] - 0.95) * 20
            + max(0.0, values["lf"] - values["s21"] + LOW_BAND_MARGIN) / 2)


# Band edges that the cells of commit 9864bda meet, at code 8 and the trim ends (CI rehearsal of
# that commit, extracted stage 3). S21 and the band's width are met at every corner but ss_hot.
MET_EDGES = {"tt": ("low",), "ss_cold": ("low",), "ff_cold": ("high",), "ff_hot": ("low", "high")}
KEEP_WIDTH = 32.0


def kept_shortfall(values, name):
    """Miss of the rows that the committed cells meet at this corner, in dB or GHz/5.

    It counts once for every dB or 5 GHz that a met row would be missed by, plus a little of a
    margin, and it is zero at ss_hot, where the committed cells meet none of them.
    """
    base = name.split("/")[0]
    if base not in MET_EDGES:
        return 0.0
    miss = [max(0.0, GOAL_S21 - values["s21"]),
            max(0.0, KEEP_WIDTH - (values["high"] - values["low"])) / 5,
            max(0.0, 1.5 - values["k"]) * 4]
    if "low" in MET_EDGES[base]:
        miss.append(max(0.0, values["low"] - GOAL_LOW) / 5)
    if "high" in MET_EDGES[base]:
        miss.append(max(0.0, GOAL_HIGH - values["high"]) / 5)
    return sum(miss)


KEEP_WEIGHT = 10.0


def worst(shortfalls):
    """Cost of a set of corners: the worst corner, with a little of the rest to break ties."""
    if not shortfalls:
        raise ValueError("no corners to judge")
    return max(shortfalls) + 0.05 * sum(shortfalls)


SEARCH = {
    "feed1": (80e-12, 600e-12), "series1": (5e-12, 150e-12), "block1": (8.0, 40.0),
    "feed2": (80e-12, 600e-12), "series2": (5e-12, 150e-12), "block2": (8.0, 40.0),
    "feed3": (20e-12, 200e-12), "series3": (5e-12, 150e-12), "block3": (8.0, 40.0),
    "boost1": (1e-12, 10e-12), "boost2": (1e-12, 8e-12),
}
# Optional elements search from zero, and a value below the threshold stands for no element.
# The smallest cap_cmim is a 1.145 um square (about 2 fF), the kit's DRC floor of 1.14 um sides
# and 1.3 um2.
MIM_SMALLEST = 1.145
OPTIONAL = {"damp1": 5.0, "damp2": 5.0, "load1": 20.0, "load2": 20.0, "load3": 20.0,
            "tank1": MIM_SMALLEST, "tank2": MIM_SMALLEST, "tank3": MIM_SMALLEST}
DAMPING = {"damp1": (0.0, 400.0), "damp2": (0.0, 400.0),
           "load1": (0.0, 1000.0), "load2": (0.0, 1000.0), "load3": (0.0, 1000.0)}
ATTEMPT_SEARCH = {
    "4": ({}, None),
    "5": (DAMPING, "4"),
    "6": (dict(DAMPING, tank1=(0.0, 25.0), tank2=(0.0, 25.0), tank3=(0.0, 25.0)), "5"),
    "7": ({"load1": (0.0, 1000.0), "load2": (0.0, 1000.0), "load3": (0.0, 1000.0),
           "boost3": (0.1e-12, 0.8e-12)}, "cells"),
}
# Attempts 8 to 10 were made on cells whose stage 2 had 10 units a half, which the committed
# cells do not hold, so their tables stand as recorded and a rerun needs that driver back in
# pa_cascode7. Each search starts from the cells. Stage 2's boost stays at 26 pH x unit or
# less, because attempt 7 took it to 42 pH x unit and stage 2's CB peak VCE past the stress
# row's 3.5 V at ff_cold. Attempt 9 adds fixed cap_cmim across the feeds of stages 1 and 2 from
# the smallest square up, and attempt 10 lets stage 1 carry up to twice its boost while stage
# 2's stays bounded, starting from attempt 9.
RETUNE = {"load1": (0.0, 1000.0), "load2": (0.0, 1000.0),
          "damp1": (0.0, 400.0), "damp2": (0.0, 400.0), "boost2": (1e-12, 2.6e-12), "boost3": (0.1e-12, 0.8e-12)}
# The cells' supply, coupling, decoupling and termination stand beside the values that these
# attempts record.
FROM_CELLS = {"8", "9", "10"}
TANKS = {"tank1": (0.0, 25.0), "tank2": (0.0, 25.0)}
# These attempts also keep every row that the committed cells meet, as a cost ten times the
# worst corner's.
KEEP_MET = {"8", "9", "10"}
# The output stage's collector feed is sized with the output stage, so these attempts keep the
# cells' feed3 and load3 and put no tank there.
HELD = {"8": ("feed3", "load3", "tank3"), "9": ("feed3", "load3", "tank3"), "10": ("feed3", "load3", "tank3")}
# The bounds search attempt 10's space from its values, one for S21 at ss_hot with the other
# corners' S21 and band held, the other for the band with S21 at ss_hot held at 17 dB.
BOUNDS = {"bound_s21": "s21", "bound_band": "band"}
HELD.update({name: HELD["10"] for name in BOUNDS})
FROM_CELLS |= set(BOUNDS)
ATTEMPT_SEARCH.update({
    "bound_s21": (dict(RETUNE, **TANKS, boost1=(1e-12, 16e-12)), "10"),
    "bound_band": (dict(RETUNE, **TANKS, boost1=(1e-12, 16e-12)), "10"),
    "8": (RETUNE, "cells"),
    "9": (dict(RETUNE, **TANKS), "cells"),
    "10": (dict(RETUNE, **TANKS, boost1=(1e-12, 16e-12)), "9"),
})
# Stage 3's CB-base bus alone will add about 3 pH once the stage is drawn, and the sp and cm
# benches at ff_cold, code 15 showed stage 3 potentially unstable near 170 to 190 GHz from
# 3.75 pH up, so from attempt 6 on its boost stays at 3 pH.
FIXED = {"6": {"boost3": 3e-12}}
# Attempt 7 starts from the cells and keeps their circuit: the boost damping of stages 1 and 2
# stays as drawn and no tank is added. Its lumped stage-3 boost stays under 0.8 pH, because
# with the 1.77 pH CB-base bus 3 pH in all is unstable at ff_cold.


def search_space(attempt):
    """Bounds of every element that an attempt searches."""
    if attempt not in ATTEMPT_SEARCH:
        raise SystemExit(f"tune_chain: no attempt {attempt!r}")
    return {name: bounds for name, bounds in dict(SEARCH, **ATTEMPT_SEARCH[attempt][0]).items()
            if name not in HELD.get(attempt, ())}


def read_chain(path):
    """Element values from a table that this script wrote."""
    chain = Chain()
    found = 0
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^  (\w+) = (\S+) (pH|um|ohm)$", line)
        if match and hasattr(chain, match.group(1)):
            name, value, unit = match.groups()
            value = float(value)
            if unit == "pH":
                value *= 1e-12
            elif name == "pad_line":
                value *= 1e-6
            setattr(chain, name, value)
            found += 1
    expected = len([name for name in vars(chain) if name not in CELL_ONLY])
    if found != expected:
        raise SystemExit(f"tune_chain: {path} holds {found} of {expected} element values")
    return chain


def edge_miss(values):
    """GHz by which the band misses 125 to 155 GHz, the rows' own edges."""
    return max(0.0, values["low"] - 125.0) + max(0.0, 155.0 - values["high"])


def bound_cost(kind, values, names, stable):
    """Cost of the two bounds: the best S21 at ss_hot with every other corner's rows met, or the
    least band miss over the corners with S21 at ss_hot held at 17 dB. A miss of a held row costs
    ten times a dB or 5 GHz of the figure sought."""
    held, sought = 10.0 * sum(stable), []
    for value, name in zip(values, names):
        hot = name.split("/")[0] == "ss_hot"
        if kind == "s21":
            if hot:
                sought.append(30.0 - value["s21"])
            else:
                held += 10.0 * (max(0.0, 17.0 - value["s21"]) + edge_miss(value) / 5 + max(0.0, 1.5 - value["k"]) * 4)
        elif kind == "band":
            sought.append(edge_miss(value) / 5)
            held += 10.0 * (max(0.0, 17.0 - value["s21"]) + max(0.0, 1.5 - value["k"]) * 4)
        else:
            raise ValueError(f"no bound {kind!r}")
    return held + max(sought) + 0.05 * sum(sought)


def search(corners, names_bounds, start, seed=1, maxiter=60, popsize=12, stability_corners=(), keep=False,
           bound=None):
    names = list(names_bounds)
    bounds = [names_bounds[name] for name in names]
    scale = np.array([high - low for low, high in bounds])
    lows = np.array([low for low, _ in bounds])

    def build(x):
        chain = Chain(**vars(start))
        for name, value in zip(names, lows + x * scale):
            if name in OPTIONAL and value < OPTIONAL[name]:
                value = 0.0
            setattr(chain, name, float(value))
        return chain

    def cost(x):
        chain = build(x)
        values = [figures(chain, corner, common=False) for corner in corners]
        stable = [stability_shortfall(figures(chain, corner)) for corner in stability_corners]
        if bound:
            return bound_cost(bound, values, [corner.name for corner in corners], stable)
        total = worst([shortfall(value) for value in values] + stable)
        if keep:
            total += KEEP_WEIGHT * (sum(kept_shortfall(value, corner.name) for value, corner in zip(values, corners))
                                    + sum(stable))
        return total

    x0 = np.clip([(getattr(start, name) - low) / width for name, low, width in zip(names, lows, scale)], 0, 1)
    result = differential_evolution(cost, [(0.0, 1.0)] * len(names), seed=seed, maxiter=maxiter,
                                    popsize=popsize, polish=False, tol=0, workers=1, x0=x0)
    return build(result.x), float(result.fun), result.nfev


def table(chain, corners, title):
    rows = [f"# {title}; written by scripts/tune_chain.py",
            "corner   s21_140_db  f3db_low_ghz  f3db_high_ghz  peak_db  peak_ghz  k_min  delta_max  kdd_min  kcm_min  "
            "deltacm_max  below_80ghz_db  kcm_min_500p_supply  cm_30ghz_db  cm_60ghz_db  cm_140ghz_db"]
    for corner in corners:
        v = dict(figures(chain, corner), **common_figures(chain, corner))
        rows.append(f"{corner.name:8s} {v['s21']:10.2f} {v['low']:13.1f} {v['high']:14.1f} "
                    f"{v['peak']:8.2f} {v['peak_f']:9.0f} {v['k']:6.2f} {v['delta']:10.3f} {v['kdd']:8.2f} "
                    f"{v['kcm']:8.2f} {v['deltacm']:12.3f} {v['lf']:15.1f} {v['kcm_wired']:20.2f} "
                    f"{v['cm30']:12.2f} {v['cm60']:12.2f} {v['cm140']:13.2f}")
    rows.append("element values, half circuit:")
    for name, value in vars(chain).items():
        if name in CELL_ONLY:
            continue
        unit = " um" if name.startswith(("block", "tank")) else " ohm" if name.startswith(("damp", "load")) else ""
        if name == "pad_line":
            rows.append(f"  {name} = {value * 1e6:.1f} um")
        else:
            rows.append(f"  {name} = {value * 1e12 if unit == '' else value:.2f}{unit or ' pH'}")
    return "\n".join(rows) + "\n"


def rppd(ohm):
    """w and l in um of an rppd of about this many ohms at typ, on the kit's 5 nm grid."""
    width, length = rppd_size(ohm)
    return round(width * 200) / 200, round(length * 200) / 200


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_value(token, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", token)
    if not match:
        raise SystemExit(f"tune_chain: {token!r} in {where} is not a number")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def centre_tapped_line(text, name, where):
    """Nodes, l and k of the one ind_ct_q10 line of this name."""
    lines = re.findall(rf"^{name} .*$", text, re.M)
    if not lines:
        raise SystemExit(f"tune_chain: no {name} line in {where}")
    if len(lines) > 1:
        raise SystemExit(f"tune_chain: {len(lines)} {name} lines in {where}, expected 1")
    _, nodes, model = device(lines[0])
    if model != "ind_ct_q10":
        raise SystemExit(f"tune_chain: {name} in {where} is {model}, not ind_ct_q10")
    if len(nodes) != 3:
        raise SystemExit(f"tune_chain: {name} in {where} connects {len(nodes)} nodes, ind_ct_q10 has 3")
    parameters = dict(token.split("=", 1) for token in lines[0].split("$")[0].split() if "=" in token)
    missing = [key for key in ("l", "k") if key not in parameters]
    if missing:
        raise SystemExit(f"tune_chain: {name} in {where} gives no {' or '.join(missing)}")
    l, k = spice_value(parameters["l"], where), spice_value(parameters["k"], where)
    if l <= 0 or not 0 <= k < 1:
        raise SystemExit(f"tune_chain: {name} in {where} has l={l:g} and k={k:g}")
    return nodes, l, k


def apply(chain):
    """Write the element values into the cells, device line by device line."""
    def inductor_line(text, device, value):
        pattern = rf"^({device} \S+ \S+ ind_q10 l=)\S+"
        text, count = re.subn(pattern, rf"\g<1>{value * 1e12:.3g}p", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"tune_chain: {count} lines of {device}")
        return text

    def cap_line(text, device, side):
        pattern = rf"^({device} \S+ \S+ cap_cmim )w=\S+ l=\S+"
        text, count = re.subn(pattern, rf"\g<1>w={side:.3g}u l={side:.3g}u", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"tune_chain: {count} lines of {device}")
        return text

    def optional_line(text, device, after, line):
        """Drop the device's line, then put it back after the anchor device when there is one."""
        text = re.sub(rf"^{device} .*\n", "", text, flags=re.M)
        if not line:
            return text
        anchor = re.search(rf"^{after} .*\n", text, re.M)
        if not anchor:
            raise SystemExit(f"tune_chain: no {after} line")
        return text[:anchor.end()] + line + "\n" + text[anchor.end():]

    def feed_line(text, value, where):
        """The centre-tapped feed's l, its k as the cell has it."""
        centre_tapped_line(text, "xlc", where)
        return re.sub(r"^(xlc \S+ \S+ \S+ ind_ct_q10 l=)\S+", rf"\g<1>{value * 1e12:.3g}p", text, flags=re.M)

    # The output stage's collector feed is drawn with the output stage, so only its match is written.
    cells = read_cells()
    for name in ("feed3", "load3", "tank3"):
        if not np.isclose(getattr(chain, name), getattr(cells, name), rtol=2e-3, atol=1e-15):
            raise SystemExit(f"tune_chain: {name} of {getattr(chain, name):g} differs from the cells' "
                             f"{getattr(cells, name):g}, and the output stage's collector feed is not written here")
    for number, cell in ((1, "ismn1"), (2, "ismn2"), (3, "omn")):
        path = ROOT / "cells" / f"{cell}.sp"
        text = path.read_text()
        for side in "pn":
            text = inductor_line(text, f"xls{side}", getattr(chain, f"series{number}"))
            text = cap_line(text, f"xcs{side}", getattr(chain, f"block{number}"))
        if number == 3:
            path.write_text(text)
            continue
        text = feed_line(text, getattr(chain, f"feed{number}"), f"cells/{cell}.sp")

        # optional elements, each line put in right under the feed, so n goes in first
        for side in "np":
            node = "inp" if side == "p" else "inn"
            load = getattr(chain, f"load{number}")
            width, length = rppd(load) if load else (0, 0)
            line = f"xrl{side} {node} vccf vss rppd w={width:g}u l={length:g}u" if load else ""
            if load and side == "p":
                line += f"  $ about {load:.0f} ohm across the feed, lowers the tank's Q"
            text = optional_line(text, f"xrl{side}", "xlc", line)
        for side in "np":
            node = "inp" if side == "p" else "inn"
            tank = getattr(chain, f"tank{number}")
            line = f"xct{side} {node} vccf cap_cmim w={tank:.3g}u l={tank:.3g}u" if tank else ""
            if tank and side == "p":
                line += "  $ fixed tank capacitance, so the device's share of the tuning is smaller"
            text = optional_line(text, f"xct{side}", "xlc", line)
        path.write_text(text)
    for index, (_, cell, path) in enumerate(STAGES[:2], start=1):
        text = (ROOT / path).read_text()
        match = re.search(rf"^\.subckt {cell} .*?^\.ends {cell}", text, re.M | re.S)
        body = match.group(0)
        damp = getattr(chain, f"damp{index}")
        for side in "pn":
            body = inductor_line(body, f"xlb{side}", getattr(chain, f"boost{index}"))
            width, length = rppd(damp) if damp else (0, 0)
            line = f"xrb{side} cbb{side} cbd{side} vss rppd w={width:g}u l={length:g}u" if damp else ""
            if damp and side == "p":
                line += f"  $ about {damp:.0f} ohm, damps the boost's peaking at the fast corners"
            body = optional_line(body, f"xrb{side}", f"xlb{side}", line)
        (ROOT / path).write_text(text.replace(match.group(0), body))

    # The output stage's wires, buses and lumped boost are drawn with the output stage, so
    # pa_core is left as it is and a different boost is only reported.
    if chain.damp3:
        raise SystemExit("tune_chain: the output stage's boost inductors take no damping resistor")
    if not np.isclose(chain.boost3, cells.boost3, rtol=2e-3):
        print(f"tune_chain: the attempt's stage 3 boost of {chain.boost3 * 1e12:.2f} pH is not written; "
              f"pa_core keeps {cells.boost3 * 1e12:.2f} pH")


def read_cells():
    """Element values as the cells hold them, read from the device lines that apply() writes."""
    def values(text, names, key, where):
        found = []
        for name in names:
            match = re.search(rf"^{name} [^$\n]*?\b{key}=([-+.\deE]+)([pu]?)\s", text, re.M)
            if match:
                found.append(float(match.group(1)) * {"p": 1e-12, "u": 1e-6, "": 1.0}[match.group(2)])
        if not found:
            return None
        if len(found) != len(names) or len(set(found)) != 1:
            raise SystemExit(f"tune_chain: {' and '.join(names)} differ in {where}")
        return found[0]

    def required(text, names, key, where):
        value = values(text, names, key, where)
        if value is None:
            raise SystemExit(f"tune_chain: no {names[0]} line with {key}= in {where}")
        return value

    def ohm(text, names, where, needed=False):
        """An rppd line's resistance at typ, both ends counted, 0 where there is none."""
        width = (required if needed else values)(text, names, "w", where)
        return 0.0 if width is None else rppd_ohm(width * 1e6, required(text, names, "l", where) * 1e6)

    def halves(name):
        return [name + "p", name + "n"]

    def nodes_of(text, name, where):
        match = re.search(rf"^{name} .*$", text, re.M)
        if not match:
            raise SystemExit(f"tune_chain: no {name} line in {where}")
        return device(match.group(0))[1]

    chain = Chain()
    coupling = []
    for index, cell in ((1, "ismn1"), (2, "ismn2"), (3, "omn")):
        where = f"cells/{cell}.sp"
        text = (ROOT / where).read_text()
        nodes, feed, k = centre_tapped_line(text, "xlc", where)
        if nodes != ["inp", "inn", "vccf"]:
            raise SystemExit(f"tune_chain: xlc in {where} connects {' '.join(nodes)}, expected inp inn vccf")
        setattr(chain, f"feed{index}", feed)
        coupling.append(k)
        setattr(chain, f"series{index}", required(text, halves("xls"), "l", where))
        setattr(chain, f"block{index}", required(text, halves("xcs"), "w", where) * 1e6)
        setattr(chain, f"load{index}", ohm(text, halves("xrl"), where))
        tank = values(text, halves("xct"), "w", where)
        setattr(chain, f"tank{index}", 0.0 if tank is None else tank * 1e6)
        feed_caps = re.findall(r"^xcf\d* vccf vss cap_cmim w=(\S+)u l=(\S+)u", text, re.M)
        if not feed_caps:
            raise SystemExit(f"tune_chain: no feed capacitor in {where}")
        # one square of the same area stands for several feed capacitors
        side = float(np.sqrt(sum(float(w) * float(l) for w, l in feed_caps)))
        damping = ohm(text, ["xrdamp"], where)
        supply = ohm(text, ["xrsup"], where)
        if not damping or not supply:
            raise SystemExit(f"tune_chain: no xrdamp or xrsup line in {where}")
        setattr(chain, f"supply{index}", (side, damping, required(text, ["xcdamp"], "w", where) * 1e6, supply))
    chain.coupling = tuple(coupling)
    omn = (ROOT / "cells" / "omn.sp").read_text()
    chain.pad_line = required(omn, halves("xtl"), "len", "cells/omn.sp")

    # output common-mode termination
    nodes, l, k = centre_tapped_line(omn, "xlcm", "cells/omn.sp")
    if nodes[:2] != ["outp", "outn"] or sorted(nodes_of(omn, "xrcm", "cells/omn.sp")[:2]) != sorted([nodes[2], "vss"]):
        raise SystemExit("tune_chain: xlcm and xrcm in cells/omn.sp do not run from the outputs through one resistor to vss")
    chain.termination = (l, k, ohm(omn, ["xrcm"], "cells/omn.sp", needed=True))

    for index, (_, cell, path) in enumerate(STAGES[:2], start=1):
        text = body((ROOT / path).read_text(), cell)
        setattr(chain, f"boost{index}", required(text, halves("xlb"), "l", cell))
        setattr(chain, f"damp{index}", ohm(text, halves("xrb"), cell))

        # CB decoupling across the halves
        if nodes_of(text, "xcd", cell) != ["cbdp", "cbdn"]:
            raise SystemExit(f"tune_chain: xcd in {cell} does not lie across cbdp and cbdn")
        side = float(np.sqrt(required(text, ["xcd"], "w", cell) * required(text, ["xcd"], "l", cell))) * 1e6
        setattr(chain, f"decoupling{index}", (side, ohm(text, halves("xrd"), cell, needed=True)))
    core = body((ROOT / "cells" / "pa_core.sp").read_text(), "pa_core")
    chain.boost3 = required(core, halves("xlb3"), "l", "pa_core")
    chain.damp3 = ohm(core, halves("xrb3"), "pa_core")
    return chain


STABILITY_CORNERS = ["ff_cold", "ff_hot"]
# Code 0 lowers the gain, which binds at the slow corners, and code 15 raises the fast corners'
# peaking, so each trim end is judged where it can bind.
TRIM_END_CORNERS = {code: ("tt", "ss_hot", "ss_cold") if code < 8 else ("ff_cold", "ff_hot") for code in range(16)}


def load_corners(code=8, cache=True, names=CORNERS, stage3=None):
    corners = []
    for name in names:
        store = ROOT / "build" / "tuning" / f"{store_name(name, code, stage3)}.npz"
        if cache and store.exists():
            voltages = list(np.load(store)["voltages"])
        else:
            voltages = run_corner(name, code, stage3)
            store.parent.mkdir(parents=True, exist_ok=True)
            np.savez(store, voltages=np.array(voltages))
        corner = split(voltages, name)
        corner.name = f"{name}" if code == 8 else f"{name}/{code}"
        corners.append(corner)
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/tune_chain.py")
    parser.add_argument("attempt", nargs="?",
                        help="attempt number (ATTEMPT_SEARCH), or now for the first circuit's values")
    parser.add_argument("--cells", action="store_true", help="tabulate the values in the cells, without a search")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners, all by default")
    parser.add_argument("--maxiter", type=int, default=60)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--popsize", type=int, default=12)
    parser.add_argument("--rerun", action="store_true", help="simulate the stages again")
    parser.add_argument("--apply", action="store_true", help="write the attempt's values into the cells")
    parser.add_argument("--evaluate", action="store_true", help="tabulate the attempt's recorded values again")
    parser.add_argument("--stage3", type=Path,
                        help="extracted netlist of the output stage, in place of cells/pa_stage3.sp")
    parser.add_argument("--codes", default="8",
                        help="comma-separated trim codes whose S21 and band the search judges at every corner")
    args = parser.parse_args(argv)
    if (args.attempt is None) == (not args.cells) or (args.cells and args.apply):
        parser.error("give an attempt or --cells, and --apply only with an attempt")
    names = args.corners.split(",")
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        parser.error(f"no corner {' '.join(unknown)}")

    if args.apply:
        apply(read_chain(ROOT / "runs" / "tuning" / f"attempt_{args.attempt}.txt"))
        return
    codes = [int(code) for code in args.codes.split(",")]
    if 8 not in codes or any(not 0 <= code <= 15 for code in codes):
        parser.error("the codes must include 8 and lie in 0 to 15")
    corners = [corner for code in sorted(codes, key=lambda code: code != 8)
               for corner in load_corners(code, cache=not args.rerun, stage3=args.stage3,
                                          names=[name for name in names if code == 8 or name in TRIM_END_CORNERS[code]])]
    stability_corners = load_corners(15, cache=not args.rerun, stage3=args.stage3,
                                     names=[name for name in STABILITY_CORNERS if name in names])
    drawn = ", extracted stage 3" if args.stage3 else ""
    out = ROOT / "runs" / "tuning"
    out.mkdir(parents=True, exist_ok=True)
    if args.cells:
        text = table(read_cells(), corners + stability_corners, f"the values in the cells, cascaded{drawn}")
        (out / ("cells_extracted.txt" if args.stage3 else "cells.txt")).write_text(text)
        print(text)
        return
    start = Chain()
    if args.attempt not in ("now", "4") and ATTEMPT_SEARCH[args.attempt][1] == "cells":
        start = read_cells()
    elif args.attempt not in ("now", "4") and ATTEMPT_SEARCH[args.attempt][1]:
        start = read_chain(ROOT / "runs" / "tuning" / f"attempt_{ATTEMPT_SEARCH[args.attempt][1]}.txt")
        if args.attempt in FROM_CELLS:
            cells = read_cells()
            for name in CELL_ONLY:
                setattr(start, name, getattr(cells, name))
        for name, value in FIXED.get(args.attempt, {}).items():
            setattr(start, name, value)
    if args.attempt == "now":
        text = table(start, corners + stability_corners, "the first circuit's values, cascaded")
    elif args.evaluate:
        recorded = out / f"attempt_{args.attempt}.txt"
        title = recorded.read_text().splitlines()[0].lstrip("# ").split("; written by")[0]
        chain = read_chain(recorded)
        if args.attempt in FROM_CELLS:
            cells = read_cells()
            for name in CELL_ONLY:
                setattr(chain, name, getattr(cells, name))
        text = table(chain, corners + stability_corners, title)
    else:
        space = search_space(args.attempt)
        chain, cost, evaluations = search(corners, space, start, seed=args.seed, maxiter=args.maxiter,
                                          popsize=args.popsize, stability_corners=stability_corners,
                                          keep=args.attempt in KEEP_MET, bound=BOUNDS.get(args.attempt))
        text = table(chain, corners + stability_corners,
                     f"attempt {args.attempt}: seed {args.seed}, maxiter {args.maxiter}, popsize {args.popsize}, "
                     f"codes {args.codes}, {evaluations} evaluations, cost {cost:.3f}{drawn}")
    (out / f"attempt_{args.attempt}.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
