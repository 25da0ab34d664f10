"""Model bench: block simulations, the behavioural model's fit, and the whole amplifier for comparison."""
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mudflat_pa.decks import SUPPLY  # noqa: E402
from mudflat_pa.readers import MeasurementError, read_raw  # noqa: E402
from mudflat_pa.sparams import balun_two_port, mixed_mode_two_ports, read_network  # noqa: E402

CENTRE_HZ = 140e9
SWEEP = (100e9, 180e9, 17)  # 5 GHz steps, 140 GHz among them
CODES = (0, 8, 15)
CODE0 = 8
TEMP_STEP = 20
KIT_TEMPS = (-40, 125)
BOLTZMANN = 1.380649e-23
T0_K = 290.0
SOURCE_OHM = 50.0
DC_TOLERANCE = 0.01
PARALLEL = 2

# drive of the AM-AM and AM-PM runs: a turn-on, then an envelope rising steadily in dB
PERIOD_S = 1 / CENTRE_HZ
TURN_ON_S = 14 * PERIOD_S
RAMP_S = 44 * PERIOD_S
SETTLE_S = 5 * PERIOD_S
WINDOW_PERIODS = 2
STEP_S = 0.7e-12
MIN_SAMPLES_PER_PERIOD = 10
RESAMPLE_PER_PERIOD = 64
LINEAR_WINDOWS = 4
MAX_RAMP_ERROR_DB = 3.0
DRIVE_DBM = {"stage1": (-25.0, 5.0), "stage2": (-18.0, 18.0), "stage3": (-20.0, 10.0)}
MAX_DELAY_S = 20 * PERIOD_S

BLOCKS = ("balun", "stage1", "stage2", "stage3")
STAGES = ("stage1", "stage2", "stage3")
NETWORK_CELLS = {"stage1": "ismn1", "stage2": "ismn2", "stage3": "omn"}
FEEDS = {"ismn1": "xismn1", "ismn2": "xismn2", "omn": "xomn"}


class BenchError(Exception):
    pass


# Netlist helpers

def subckt_ports(text, cell):
    match = re.search(rf"(?im)^\.subckt {re.escape(cell)} (.*)$", text)
    if not match:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return [token.lower() for token in match.group(1).split("params:")[0].split() if "=" not in token]


def instance(name, cell, text, nodes, params=""):
    """Instance line with the cell's ports connected by name, in the order of its .subckt line."""
    ports = subckt_ports(text, cell)
    missing = [port for port in ports if port not in nodes]
    extra = [port for port in nodes if port not in ports]
    if missing or extra:
        raise BenchError(f"{cell} has the ports {' '.join(ports)}; {name} leaves "
                         f"{' '.join(missing) or 'none'} open and names {' '.join(extra) or 'none'} that it lacks")
    return " ".join([name] + [nodes[port] for port in ports] + [cell] + ([params] if params else []))


def body_lines(text, cell):
    match = re.search(rf"(?ims)^\.subckt {cell} .*?$(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"no subcircuit {cell}")
    return [line.split("$")[0].strip() for line in match.group(1).splitlines()
            if line.strip() and not line.startswith("*")]


def stage3_wiring(core):
    """pa_core's lines around stage 3 that instantiate no block: its printed wires, buses and boost inductors."""
    blocks = {"pa_bias", "pa_cascode4", "pa_cascode7", "pa_stage3", "ismn1", "ismn2", "omn"}
    wiring = []
    for line in body_lines(core, "pa_core"):
        tokens = [token for token in line.split() if "=" not in token]
        if tokens[-1].lower() not in blocks:
            wiring.append(line)
    if not wiring:
        raise BenchError("pa_core holds no stage 3 wiring")
    return wiring


def balun_params(top):
    match = re.search(r"(?m)^xbalun rfin inp inn vss balun_in (.*?)\s*(\$.*)?$", top)
    if not match:
        raise BenchError("no balun instance in cells/pa_top.sp")
    return match.group(1).strip()


def block_subckts(netlist, core, top):
    """Wrapper subcircuits of the four blocks, written by this bench, not taken from pa_core."""
    def stage(cell, index, extra=None):
        nodes = {"inp": "inp", "inn": "inn", "outp": "cp", "outn": "cn", "vcc": "vcc", "vcb": "vcb",
                 "ib": "ib", "vss": "vss"}
        nodes.update(extra or {})
        return instance(f"xstage{index}", cell, netlist, nodes)

    def network(cell, inputs, outputs):
        return instance(f"x{cell}", cell, netlist, {"inp": inputs[0], "inn": inputs[1], "outp": outputs[0],
                                                    "outn": outputs[1], "vcc": "vcc", "vss": "vss"})

    # stage 2's CB bases, when the cell has them as ports, go to nets of their own
    cascode7 = {port: f"s2{port[-2:]}" for port in subckt_ports(netlist, "pa_cascode7") if port in ("cbbp", "cbbn")}
    texts = [
        ".subckt mb_balun rfin outp outn vss",
        instance("xbalun", "balun_in", netlist, {"rfin": "rfin", "outp": "outp", "outn": "outn", "vss": "vss"},
                 balun_params(top)),
        ".ends mb_balun",
        ".subckt mb_stage1 inp inn outp outn vcc vcb ib vss",
        stage("pa_cascode4", 1),
        network("ismn1", ("cp", "cn"), ("outp", "outn")),
        ".ends mb_stage1",
        ".subckt mb_stage2 inp inn outp outn vcc vcb ib vss",
        stage("pa_cascode7", 2, cascode7),
        network("ismn2", ("cp", "cn"), ("outp", "outn")),
        ".ends mb_stage2",
    ]

    stage3 = {"inp": "s3ip", "inn": "s3in", "outp": "s3op", "outn": "s3on", "vcc": "vcc", "vcb": "vcb",
              "ib": "ib", "bias": "bias", "irep": "irep", "vss": "vss", "cbbp": "s3bp", "cbbn": "s3bn",
              "cbdp": "s3dp", "cbdn": "s3dn", "ep": "s3ep", "en": "s3en"}
    wiring = stage3_wiring(core)
    lines = [instance("xstage3", "pa_stage3", netlist, stage3),
             network("omn", ("c3p", "c3n"), ("outp", "outn"))] + wiring
    # every net inside the block must reach two devices, so a renamed net in pa_core fails here
    counts = {}
    for line in lines:
        for node in [token for token in line.split() if "=" not in token][1:-1]:
            counts[node] = counts.get(node, 0) + 1
    ports = {"b3p", "b3n", "outp", "outn", "vcc", "vcb", "ib", "bias", "irep", "vss"}
    single = sorted(node for node, count in counts.items() if count < 2 and node not in ports)
    if single or not {"b3p", "b3n"} <= set(counts):
        raise BenchError(f"stage 3 wiring from pa_core leaves {' '.join(single) or 'b3p or b3n'} unconnected")
    texts += [".subckt mb_stage3 b3p b3n outp outn vcc vcb ib bias irep vss"] + lines + [".ends mb_stage3"]
    return "\n".join(texts) + "\n"


# Decks

PREAMBLE = """\
{header}
.include {netlist}
{blocks}
.param code={code}
xbias vcc 0 iref t3 t2 t1 t0 ib1 ib2 ib3 bias3 vcb pa_bias
""" + SUPPLY

WHOLE = """\
* whole amplifier at 140 GHz, code 8: operating point, S21 and noise
{header}
.include {netlist}
.include {root}/cells/pa_core.sp
.include {root}/cells/pa_top.sp
.param code={code}
xdut rfin rfoutp rfoutn vcc 0 iref t3 t2 t1 t0 vcc pa_top
""" + SUPPLY + """
* The source and the loads are noiseless, so the output noise is the amplifier's own.
vac src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rlp rfoutp 0 50 noisy=0
rln rfoutn 0 50 noisy=0
.control
set num_threads=1
op
{dc}
ac lin 1 140G 140G
let s21 = (v(rfoutp)-v(rfoutn))*sqrt(2)
let s21_re = real(s21)
let s21_im = imag(s21)
echo "s21 $&s21_re $&s21_im"
noise v(rfoutp,rfoutn) vac lin 1 140G 140G 1
setplot noise1
echo "noise begin"
print all
echo "noise end"
.endc
.end
"""

BLOCK = """\
* {name} block at the corner: two-port at code 8, then codes 0 and 15, then {temp2} C
{preamble}
{holds}
{dut}
.control
set num_threads=1
op
{dc}
{runs}
.endc
.end
"""

TRAN = """\
* {name} driven through its source network and loaded by the next stage, 140 GHz
{preamble}
{holds}
{circuit}
.param alow={alow} ahigh={ahigh}
benv env 0 v={{time < {ton} ? alow*time/{ton} : (time < {ton}+{ramp} ? alow*pow(ahigh/alow, (time-{ton})/{ramp}) : ahigh)}}
.options method=trap reltol=1e-4 trtol=20
.control
set num_threads=1
set filetype=binary
op
{dc}
ac lin 3 139G 141G
let vin = {vin}
let vout = {vout}
let ratio = vout/vin
let r0 = real(ratio[0])
let j0 = imag(ratio[0])
let r1 = real(ratio[1])
let j1 = imag(ratio[1])
let r2 = real(ratio[2])
let j2 = imag(ratio[2])
echo "ratio $&r0 $&j0 $&r1 $&j1 $&r2 $&j2"
save {saves}
tran {step} {stop} 0 {step}
let vin = {vin}
let vout = {vout}
write {raw} env vin vout
.endc
.end
"""

# the testbench's own DC blocks at ports on biased nodes
DC_BLOCK = "1n"


def dc_lines(current_nodes, voltages):
    """Echo lines that print feed currents (mA, both halves) and node voltages of the operating point."""
    lines = []
    for label, branches in current_nodes.items():
        lines.append(f"let {label} = -({' + '.join(f'i({b})' for b in branches)})*1000")
        lines.append(f'echo "dc {label} $&{label}"')
    for label, node in voltages.items():
        lines.append(f"let {label} = v({node})")
        lines.append(f'echo "dc {label} $&{label}"')
    return "\n".join(lines)


def feed_branches(path, cell):
    return [f"l.{path}.{FEEDS[cell]}.xlc.l1{half}" for half in "ab"]


def whole_dc():
    currents = {f"i_{stage}": feed_branches("xdut.xcore", NETWORK_CELLS[stage]) for stage in STAGES}
    voltages = {"vcb": "xdut.xcore.vcb", "ib1": "xdut.xcore.ib1", "ib2": "xdut.xcore.ib2",
                "ib3": "xdut.xcore.ib3", "bias3": "xdut.xcore.bias3"}
    return dc_lines(currents, voltages)


def holds(used, dc):
    """Voltage sources that hold the bias outputs no block uses at the whole amplifier's voltages."""
    lines = []
    for node in ("ib1", "ib2", "ib3", "bias3"):
        if node not in used:
            lines.append(f"vhold_{node} {node} 0 {dc[node]:.6g}")
    return "\n".join(lines)


BIAS_USE = {"balun": (), "stage1": ("ib1",), "stage2": ("ib2",), "stage3": ("ib3", "bias3")}


def stage_instance(stage, inputs, outputs, prefix):
    index = stage[-1]
    if stage == "stage3":
        return (f"x{prefix} {inputs[0]} {inputs[1]} {outputs[0]} {outputs[1]} vcc vcb ib3 bias3 vcc 0 mb_stage3")
    return f"x{prefix} {inputs[0]} {inputs[1]} {outputs[0]} {outputs[1]} vcc vcb ib{index} 0 mb_{stage}"


def block_deck(name, preamble, dc, temp2):
    runs = []
    sp = f"sp lin {SWEEP[2]} {SWEEP[0]:.6g} {SWEEP[1]:.6g}"
    if name == "balun":
        dut = ("xdut rfin outp outn 0 mb_balun\n"
               "v1 rfin 0 dc 0 ac 1 portnum 1 z0 50\n"
               "v2 outp 0 dc 0 ac 0 portnum 2 z0 50\n"
               "v3 outn 0 dc 0 ac 0 portnum 3 z0 50")
        vectors = " ".join(f"S_{row}_{column}" for column in range(1, 4) for row in range(1, 4))
        runs = [sp, f"wrdata balun_sp.dat {vectors}"]
        return BLOCK.format(name=name, preamble=preamble, holds=holds((), dc), dut=dut, dc="",
                            runs="\n".join(runs), temp2=temp2)
    dut = "\n".join([
        stage_instance(name, ("inp", "inn"), ("outp", "outn"), "dut"),
        f"cblkp pp inp {DC_BLOCK}",
        f"cblkn pn inn {DC_BLOCK}",
        "v1 pp 0 dc 0 ac 1 portnum 1 z0 50",
        "v2 pn 0 dc 0 ac 0 portnum 2 z0 50",
        "v3 outp 0 dc 0 ac 0 portnum 3 z0 50",
        "v4 outn 0 dc 0 ac 0 portnum 4 z0 50",
    ])
    vectors = " ".join(f"S_{row}_{column}" for column in range(1, 5) for row in range(1, 5))
    runs.append(sp)
    runs.append(f"wrdata {name}_sp_code8.dat {vectors}")
    for code in CODES:
        if code == CODE0:
            continue
        runs += [f"alterparam code={code}", "reset", sp, f"wrdata {name}_sp_code{code}.dat {vectors}"]
    runs += [f"alterparam code={CODE0}", "reset", f"option temp={temp2}", sp,
             f"wrdata {name}_sp_temp.dat {vectors}"]
    network = NETWORK_CELLS[name]
    currents = {f"i_{name}": feed_branches("xdut", network)}
    dc_text = dc_lines(currents, {"vcb": "vcb"})
    return BLOCK.format(name=name, preamble=preamble, holds=holds(BIAS_USE[name], dc), dut=dut, dc=dc_text,
                        runs="\n".join(runs), temp2=temp2)


SINE = "sin(2*3.14159265358979*{frequency:.6g}*time)".format(frequency=CENTRE_HZ)

# The differential sources drive the two halves in antiphase. A source on one half only would
# put half its swing in common mode, and the driven half would compress at about half the
# differential input.
SINGLE_SOURCE = f"""bsrc srcb 0 v=v(env)*{SINE}
vac src srcb dc 0 ac 1
rsrc src rfin 50"""
DIFFERENTIAL_SOURCE = f"""bsrcp srcpb 0 v=0.5*v(env)*{SINE}
bsrcn srcnb 0 v=-0.5*v(env)*{SINE}
vacp srcp srcpb dc 0 ac 0.5
vacn srcn srcnb dc 0 ac 0.5 180
rsrcp srcp sp 50
rsrcn srcn sn 50
cblkp sp cp {DC_BLOCK}
cblkn sn cn {DC_BLOCK}"""


def tran_circuit(name):
    """Sources, the driven stage between its source network and its load, and the bias it uses."""
    if name == "stage1":
        circuit = "\n".join([SINGLE_SOURCE,
                             "xbal rfin ip in 0 mb_balun",
                             "xdut ip in op on vcc vcb ib1 0 mb_stage1",
                             "xload op on lp ln vcc vcb ib2 0 mb_stage2",
                             "rlp lp 0 50", "rln ln 0 50"])
        used = ("ib1", "ib2")
    elif name == "stage2":
        circuit = "\n".join([DIFFERENTIAL_SOURCE,
                             "xnet cp cn ip in vcc 0 ismn1",
                             "xdut ip in op on vcc vcb ib2 0 mb_stage2",
                             "xload op on lp ln vcc vcb ib3 bias3 vcc 0 mb_stage3",
                             "rlp lp 0 50", "rln ln 0 50"])
        used = ("ib2", "ib3", "bias3")
    else:
        circuit = "\n".join([DIFFERENTIAL_SOURCE,
                             "xnet cp cn ip in vcc 0 ismn2",
                             "xdut ip in op on vcc vcb ib3 bias3 vcc 0 mb_stage3",
                             "rlp op 0 50", "rln on 0 50"])
        used = ("ib3", "bias3")
    return circuit, used


def tran_deck(name, preamble, dc):
    circuit, used = tran_circuit(name)
    low, high = DRIVE_DBM[name]
    # EMF of the available power, behind 50 ohm or 100 ohm differential
    source_ohm = SOURCE_OHM if name == "stage1" else 2 * SOURCE_OHM
    amplitude = lambda dbm: math.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10))  # noqa: E731
    stop = TURN_ON_S + RAMP_S
    return TRAN.format(name=name, preamble=preamble, holds=holds(used, dc), circuit=circuit,
                       alow=f"{amplitude(low):.6g}", ahigh=f"{amplitude(high):.6g}", ton=f"{TURN_ON_S:.6g}",
                       ramp=f"{RAMP_S:.6g}", frequency=CENTRE_HZ, dc="", vin="v(ip)-v(in)", vout="v(op)-v(on)",
                       saves="env ip in op on", step=f"{STEP_S:.3g}", stop=f"{stop:.6g}", raw=f"{name}_tran.raw")


# Running ngspice

def run(deck_text, name, workdir):
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    print(f"{name}: {time.monotonic() - started:.1f} s", file=sys.stderr)
    check_log(log, name)
    return log


def check_log(log, name):
    # a singular matrix during gmin stepping is a warning that the operating point recovers from
    if re.search(r"(?i)error|aborted|timestep too small|transient op failed", log):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")


# Readers

def echoed(log, key, count):
    """The numbers of the one line that starts with key, count of them."""
    lines = [line.split()[1:] for line in log.splitlines() if line.split()[:1] == [key]]
    if len(lines) != 1 or len(lines[0]) != count:
        raise BenchError(f"'{key}': expected one line of {count} numbers, found {len(lines)} lines")
    try:
        values = [float(field) for field in lines[0]]
    except ValueError:
        raise BenchError(f"'{key}': unparsed line: {key} {' '.join(lines[0])}") from None
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"'{key}': not a finite number")
    return values


def dc_values(log):
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["dc"]:
            continue
        if len(fields) != 3 or fields[1] in values:
            raise BenchError(f"unparsed or repeated operating point line: {line}")
        try:
            values[fields[1]] = float(fields[2])
        except ValueError:
            raise BenchError(f"unparsed operating point line: {line}") from None
        if not math.isfinite(values[fields[1]]):
            raise BenchError(f"operating point line is not finite: {line}")
    return values


def noise_table(log):
    """{vector: value} of the noise1 plot that the whole amplifier's deck prints between its markers."""
    match = re.search(r"(?ms)^noise begin$(.*?)^noise end$", log)
    if not match:
        raise BenchError("noise: no printed noise plot")
    table = {}
    for line in match.group(1).splitlines():
        fields = line.split("=")
        if len(fields) != 2:
            continue
        name = fields[0].strip().lower()
        try:
            table[name] = float(fields[1].split()[0].rstrip(","))
        except (ValueError, IndexError):
            raise BenchError(f"noise: unparsed line: {line.strip()}") from None
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in table:
            raise BenchError(f"noise: {needed} is missing")
    if abs(table["frequency"] - CENTRE_HZ) > 1:
        raise BenchError(f"noise: frequency {table['frequency']:g} Hz, expected {CENTRE_HZ:g}")
    return table


def noise_figure_db(inoise_v, source_ohm=SOURCE_OHM):
    """NF from the input-referred noise of a circuit whose source resistor is noiseless."""
    if not inoise_v > 0:
        raise BenchError(f"noise: input-referred noise of {inoise_v:g} V/sqrt(Hz)")
    return 10 * math.log10(1 + inoise_v ** 2 / (4 * BOLTZMANN * T0_K * source_ohm))


def instance_cells(texts):
    """{cell: {instance: cell}} of every x line inside every subcircuit of the texts."""
    cells = {}
    for text in texts:
        for match in re.finditer(r"(?ims)^\.subckt (\S+)[^\n]*$(.*?)^\.ends", text):
            inside = cells.setdefault(match.group(1).lower(), {})
            for line in match.group(2).splitlines():
                tokens = [token for token in line.split("$")[0].split() if "=" not in token]
                if tokens and tokens[0][:1].lower() == "x":
                    inside[tokens[0].lower()] = tokens[-1].lower()
    return cells


NOISE_GROUPS = {"npn13g2": "hbt", "rppd": "rppd", "ind_q10": "network_loss", "line_q10": "network_loss",
                "balun_in": "network_loss", "cap_cmim": "cap_series", "sg13_hv_nmos": "mos",
                "sg13_hv_pmos": "mos"}


def noise_group(device, cells, top="pa_top"):
    """Group of a noise row's device, from the cell that holds it: xdut is the top level."""
    parts = device.split(".")
    if len(parts) < 3 or parts[1] != "xdut":
        return "testbench"
    cell = top
    for name in parts[2:-1]:
        cell = cells.get(cell, {}).get(name)
        if cell is None:
            raise BenchError(f"noise: {device} names an instance that the netlists lack")
        if cell in NOISE_GROUPS:
            return NOISE_GROUPS[cell]
    return NOISE_GROUPS.get(cell, "other")


def contributions(table, cells):
    """Share of the output noise power of each group of devices; the device rows must sum to the total."""
    total = table["onoise_spectrum"] ** 2
    if not total > 0:
        raise BenchError("noise: no output noise")
    rows = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a device's own row sums its mechanisms, whose rows carry its name and a suffix
    devices = [name for name in rows if not any(name.startswith(other + "_") for other in rows if other != name)]
    groups = {group: 0.0 for group in sorted(set(NOISE_GROUPS.values()) | {"testbench", "other"})}
    for name in devices:
        groups[noise_group(name[len("onoise_"):], cells)] += table[name] ** 2
    summed = sum(groups.values())
    if abs(summed - total) > 0.01 * total:
        raise BenchError(f"noise: the device rows sum to {summed / total:.4f} of the total")
    return {group: power / total for group, power in groups.items()}


def read_two_port(path, ports):
    network = read_network(path, ports)
    if ports == 3:
        two_port = balun_two_port(network)
    else:
        two_port, _ = mixed_mode_two_ports(network)
    frequency = two_port.f
    expected = np.linspace(*SWEEP)
    if len(frequency) != len(expected) or np.any(np.abs(frequency - expected) > 1e3):
        raise BenchError(f"{path.name}: sweep is not {SWEEP[0] / 1e9:g} to {SWEEP[1] / 1e9:g} GHz in {SWEEP[2]} points")
    return frequency, two_port.s


def s21_db_at(frequency, s, at=CENTRE_HZ):
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > 1e3:
        raise BenchError(f"{at / 1e9:g} GHz is not a point of the sweep")
    return 20 * math.log10(abs(s[index, 1, 0]))


# AM-AM and AM-PM

def window_fundamentals(time_s, values, start, stop, frequency=CENTRE_HZ, periods=WINDOW_PERIODS,
                        min_samples_per_period=MIN_SAMPLES_PER_PERIOD, resample_per_period=RESAMPLE_PER_PERIOD):
    """Complex peak amplitude of each window of whole periods from start to stop, and the window centres.

    Each window holds `periods` periods and the next one starts a period later. The phase is
    referred to sin(2 pi f t), so the drive itself reads as a real positive amplitude.
    """
    from scipy.interpolate import CubicSpline

    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.ndim != 1 or time_s.shape != values.shape or len(time_s) < 4:
        raise MeasurementError("window fundamentals: time and values must be equal 1-D arrays of 4 or more")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(values))):
        raise MeasurementError("window fundamentals: NaN or inf in the data")
    if np.any(np.diff(time_s) < 0):
        raise MeasurementError("window fundamentals: time runs backwards")
    period = 1 / frequency
    if start < time_s[0] - 1e-18 or stop > time_s[-1] + 1e-18:
        raise MeasurementError(f"window fundamentals: {start:g} to {stop:g} s lies outside the data "
                               f"({time_s[0]:g} to {time_s[-1]:g} s)")
    count = int(math.floor((stop - start) / period + 1e-9)) - periods + 1
    if count < 1:
        raise MeasurementError("window fundamentals: no whole window fits")

    t, index = np.unique(time_s, return_index=True)
    spline = CubicSpline(t, values[index])
    per_window = periods * resample_per_period
    phase = np.exp(-2j * np.pi * periods * np.arange(per_window) / per_window)
    amplitudes, centres = [], []
    for number in range(count):
        first = start + number * period
        last = first + periods * period
        samples = np.count_nonzero((t >= first) & (t <= last))
        if samples < min_samples_per_period * periods:
            raise MeasurementError(f"window fundamentals: {samples} samples in the window at {first:g} s, "
                                   f"at least {min_samples_per_period * periods} are needed")
        grid = first + np.arange(per_window) * (periods * period / per_window)
        # referred to sin(w t): multiply by j so that a sine of amplitude A reads as A
        rotation = np.exp(-2j * np.pi * frequency * first)
        spectrum = 2 * np.dot(spline(grid), phase) / per_window * rotation
        amplitudes.append(1j * spectrum)
        centres.append(first + periods * period / 2)
    return np.array(centres), np.array(amplitudes)


def group_delay(ratios, frequencies=(139e9, 140e9, 141e9)):
    """Group delay of a transfer sampled at three frequencies, from its phase slope."""
    phases = np.unwrap(np.angle(np.asarray(ratios)))
    slope = (phases[2] - phases[0]) / (2 * np.pi * (frequencies[2] - frequencies[0]))
    return float(-slope)


def am_curves(centres, vin, vout, delay, skip_until, small_signal=None, linear_windows=LINEAR_WINDOWS):
    """Input amplitude, output amplitude and phase shift of each output window after skip_until.

    The output window at t is paired with the input interpolated at t - delay, because the
    envelope keeps rising while it passes through the block. With small_signal (the AC voltage
    ratio), the output is scaled so that the first linear_windows windows read that ratio,
    because a rising envelope reads a resonant block's gain off by up to about 2 dB.
    """
    # a voltage ratio loaded by a tuned input can have a negative group delay
    if not math.isfinite(delay) or abs(delay) > MAX_DELAY_S:
        raise MeasurementError(f"group delay of {delay:g} s is not plausible")
    keep = (centres - delay >= max(skip_until, centres[0])) & (centres - delay <= centres[-1])
    if np.count_nonzero(keep) < 8:
        raise MeasurementError("fewer than 8 windows after the turn-on")
    if np.any(np.abs(vin) == 0):
        raise MeasurementError("input window of zero amplitude")
    shifted = centres[keep] - delay
    log_in = np.interp(shifted, centres, np.log(np.abs(vin)))
    phase_in = np.interp(shifted, centres, np.unwrap(np.angle(vin)))
    amplitude_in = np.exp(log_in)
    amplitude_out = np.abs(vout[keep])
    shift = np.unwrap(np.angle(vout[keep]) - phase_in)
    shift = shift - np.mean(shift[:linear_windows])
    if small_signal is not None:
        read = np.mean(amplitude_out[:linear_windows] / amplitude_in[:linear_windows])
        error_db = 20 * math.log10(read / abs(small_signal))
        if abs(error_db) > MAX_RAMP_ERROR_DB:
            raise MeasurementError(f"the ramp reads the small-signal gain {error_db:+.2f} dB off the AC ratio")
        amplitude_out = amplitude_out * abs(small_signal) / read
    if np.any(np.diff(amplitude_in) <= 0):
        raise MeasurementError("the input amplitude does not rise from window to window")
    return amplitude_in, amplitude_out, shift


# Main

def other_temperature(temp):
    """A temperature 20 K from the corner's, toward room temperature, inside the kit's range."""
    candidate = temp + TEMP_STEP if temp < 27 or temp + TEMP_STEP <= 47 else temp - TEMP_STEP
    if not KIT_TEMPS[0] <= candidate <= KIT_TEMPS[1]:
        raise BenchError(f"no temperature 20 K from {temp} C inside the kit's range")
    return candidate


def corner_temperature(header):
    match = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", header)
    if len(match) != 1:
        raise BenchError("the header has no single .temp line")
    return float(match[0])


def check_dc(name, block, whole, label):
    value, reference = block[label], whole[label]
    error = abs(value - reference) / abs(reference)
    print(f"dc {name}: {label} {value:.5g} in the block, {reference:.5g} in the whole amplifier "
          f"({100 * error:.2f} %)", file=sys.stderr)
    if error > DC_TOLERANCE:
        raise BenchError(f"{name}: {label} differs from the whole amplifier's by {100 * error:.2f} %")
    return error


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    netlist = Path(netlist_path).read_text()
    core = (ROOT / "cells" / "pa_core.sp").read_text()
    top = (ROOT / "cells" / "pa_top.sp").read_text()
    temp = corner_temperature(header)
    temp2 = other_temperature(temp)
    blocks_text = block_subckts(netlist, core, top)
    (workdir / "blocks.sp").write_text(blocks_text)

    # whole amplifier first, because the block decks hold the unused bias outputs at its voltages
    whole = run(WHOLE.format(header=header, netlist=netlist_path, root=ROOT, code=CODE0, dc=whole_dc()),
                "whole", workdir)
    whole_dc_values = dc_values(whole)
    s21 = complex(*echoed(whole, "s21", 2))
    transistor_gain_db = 20 * math.log10(abs(s21))
    noise = noise_table(whole)
    nf_db = noise_figure_db(noise["inoise_spectrum"])
    shares = contributions(noise, instance_cells([netlist, core, top]))
    for group in ("rppd", "network_loss"):
        if not shares[group] > 0:
            raise BenchError(f"noise: the {group} devices give no noise")

    preamble = PREAMBLE.format(header=header, netlist=netlist_path, blocks=f".include {workdir / 'blocks.sp'}",
                               code=CODE0)
    decks = [(name, block_deck(name, preamble, whole_dc_values, temp2)) for name in BLOCKS]
    decks += [(f"{name}_tran", tran_deck(name, preamble, whole_dc_values)) for name in STAGES]
    with ThreadPoolExecutor(PARALLEL) as pool:
        logs = dict(zip([name for name, _ in decks],
                        pool.map(lambda item: run(item[1], item[0], workdir), decks)))

    # operating points against the whole amplifier
    dc_errors = {}
    for name in STAGES:
        values = dc_values(logs[name])
        dc_errors[f"{name}_current_error_pct"] = 100 * check_dc(name, values, whole_dc_values, f"i_{name}")
        dc_errors[f"{name}_vcb_error_pct"] = 100 * check_dc(name, values, whole_dc_values, "vcb")

    # two-ports and gain against code and temperature
    from mudflat_pa import model

    figures = {}
    built = []
    frequency, s_balun = read_two_port(workdir / "balun_sp.dat", 3)
    built.append(model.Block.from_s("balun", frequency, s_balun, z0=(50.0, 100.0), temp_c=temp))
    fits = {}
    for name in STAGES:
        frequency, s = read_two_port(workdir / f"{name}_sp_code8.dat", 4)
        codes, temps, gains = [CODE0], [temp], [s21_db_at(frequency, s)]
        for code in CODES:
            if code != CODE0:
                codes.append(code)
                temps.append(temp)
                gains.append(s21_db_at(*read_two_port(workdir / f"{name}_sp_code{code}.dat", 4)))
        codes.append(CODE0)
        temps.append(temp2)
        gains.append(s21_db_at(*read_two_port(workdir / f"{name}_sp_temp.dat", 4)))
        db_per_k, code_db = model.fit_gain_offsets(codes, temps, gains, code0=CODE0, temp0=temp)

        raw = read_raw(workdir / f"{name}_tran.raw")
        centres, vin = window_fundamentals(raw["time"], raw["vin"], TURN_ON_S * 0.5, raw["time"][-1])
        _, vout = window_fundamentals(raw["time"], raw["vout"], TURN_ON_S * 0.5, raw["time"][-1])
        ratio = echoed(logs[f"{name}_tran"], "ratio", 6)
        delay = group_delay([complex(ratio[k], ratio[k + 1]) for k in (0, 2, 4)])
        small_signal = complex(ratio[2], ratio[3])
        read_in, read_out, _ = am_curves(centres, vin, vout, delay, TURN_ON_S + SETTLE_S)
        amplitude_in, amplitude_out, shift = am_curves(centres, vin, vout, delay, TURN_ON_S + SETTLE_S,
                                                       small_signal)
        rapp = model.fit_rapp(amplitude_in, amplitude_out)
        saleh = model.fit_saleh(amplitude_in, shift)
        np.savetxt(workdir / f"{name}_am.txt", np.column_stack([amplitude_in, amplitude_out, shift]),
                   header="written by benches/model.py: input V peak, output V peak, phase shift rad")
        fits[name] = dict(rapp=rapp, saleh=saleh, db_per_k=db_per_k, code_db=code_db, delay=delay,
                          small_signal_db=20 * math.log10(abs(small_signal)),
                          tran_small_db=20 * math.log10(np.mean(read_out[:LINEAR_WINDOWS] / read_in[:LINEAR_WINDOWS])))
        built.append(model.Block.from_s(name, frequency, s, z0=(100.0, 100.0), rapp=tuple(rapp),
                                        saleh=tuple(saleh), temp_c=temp, gain_db_per_k=db_per_k,
                                        gain_code_db=tuple(code_db)))

    amplifier = model.Amplifier(built, source_ohm=SOURCE_OHM, load_ohm=100.0, temp_c=temp, nf_db=nf_db,
                                corner=corner)
    amplifier.save(workdir / "model.json")
    amplifier = model.Amplifier.load(workdir / "model.json")
    model_gain_db = float(amplifier.gain_db(CENTRE_HZ, code=CODE0))

    figures["gain_error_db"] = abs(model_gain_db - transistor_gain_db)
    figures["model_gain_db"] = model_gain_db
    figures["transistor_gain_db"] = transistor_gain_db
    figures["gain_db"] = model_gain_db
    figures["op1db_dbm"] = float(amplifier.op1db_dbm(CENTRE_HZ))
    figures["psat_dbm"] = float(amplifier.psat_dbm(CENTRE_HZ))
    figures["nf_db"] = nf_db
    for group, share in shares.items():
        figures[f"noise_{group}_pct"] = 100 * share
    figures.update(dc_errors)
    for name, fit in fits.items():
        gain, vsat, smoothness = fit["rapp"]
        alpha, beta = fit["saleh"]
        figures.update({
            f"{name}_rapp_gain": gain, f"{name}_rapp_vsat_v": vsat, f"{name}_rapp_smoothness": smoothness,
            f"{name}_saleh_alpha": alpha, f"{name}_saleh_beta": beta,
            f"{name}_gain_db_per_k": fit["db_per_k"], f"{name}_gain_code_c1_db": fit["code_db"][0],
            f"{name}_gain_code_c2_db": fit["code_db"][1], f"{name}_delay_ps": fit["delay"] * 1e12,
            f"{name}_voltage_gain_ac_db": fit["small_signal_db"], f"{name}_voltage_gain_tran_db": fit["tran_small_db"],
        })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value!r}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, KeyError, OSError, ImportError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:  # the model's own ModelError among them
        print(f"model bench: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
