"""Trim bench: the tester's procedure at 27 C and 2.5 V, then the idle current at the corner."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mudflat_pa import trim  # noqa: E402
from mudflat_pa.decks import CODE_PINS  # noqa: E402

TESTER_TEMP = 27
TESTER_VDD = 2.5
SETTLE_NS = 10
RAMP_TIMING = dict(settle=600, late=580, early=560)

TOP = """\
.include {netlist}
.include {root}/cells/pa_core.sp
.include {root}/cells/pa_top.sp
.param code=8

xdut rfin rfoutp rfoutn vcc 0 iref t3 t2 t1 t0 irep pa_top
iref vcc iref {iref}
rref vcc iref 1meg
""" + CODE_PINS + """\
rsrc rfin 0 50
rlp rfoutp 0 50
rln rfoutn 0 50
"""

# The tester holds IREP at VCC and reads the current in that pin. A code whose operating point
# fails is read by a sweep from its neighbour (SWEPT below), so the tester's operating point
# gets no transient fallback (optran with a zero step): at ff_cold that fallback spent about
# 135 s failing on each such code, against about 16 s for the direct attempts.
TESTER = """\
* tester: IREP at every code, 27 C, 2.5 V
{header}
{top}
vsup vcc 0 {{vdd}}
virep irep vcc 0
.options method=gear reltol=1e-4
.control
set num_threads=1
optran 1 1 1 0 0 0
{steps}
.endc
.end
"""

TESTER_STEP = """\
alterparam code={code}
reset
op
let irep_ma = -i(virep)*1000
echo "reading {code} $&irep_ma"
destroy all
"""

# A code whose operating point fails is read from a settled transient instead. Its own
# operating point can fail too, so it starts from 5 % of the supply (uic) and ramps up, and
# it is long because VCB takes up to 330 ns to start.
SETTLED = """\
* tester: IREP at code {code} from a settled transient, 27 C, 2.5 V
{header}
{top}
.param code={code}
vsup vcc 0 pwl(0 {{0.05*vdd}} 50n {{vdd}})
virep irep vcc 0
.options method=gear reltol=1e-4
.control
set num_threads=1
save virep#branch
tran 0.1n {settle}n uic
let irep = -i(virep)*1000
meas tran irep_late avg irep from={late}n to={settle}n
meas tran irep_early avg irep from={early}n to={late}n
echo "settled $&irep_late $&irep_early"
.endc
.end
"""

# A code whose operating point fails is first reached by a DC sweep of one pin from a code that
# converged, so that every point of the sweep starts from its neighbour's solution.
SWEPT = """\
* tester: IREP at code {code}, swept from code {start} on pin T{bit}, 27 C, 2.5 V
{header}
{top}
.param code={start}
vsup vcc 0 {{vdd}}
virep irep vcc 0
.options method=gear reltol=1e-4
.control
set num_threads=1
dc vt{bit} {sweep_from} {sweep_to} {sweep_step}
let irep = -i(virep)*1000
let count = length(irep)
let last = irep[count-1]
echo "swept $&count $&last"
.endc
.end
"""
SWEPT_STEPS = 20

# Idle current from a settled transient, because a failed operating point goes unnoticed.
IDLE = """\
* idle current at the corner, code {code}
{header}
{top}
.param code={code}
vsup vcc 0 {{vdd}}
virep irep vcc 0
.options method=gear reltol=1e-4
.control
set num_threads=1
save vcc vsup#branch virep#branch l.xdut.xcore.xomn.xlc.l1a#branch l.xdut.xcore.xomn.xlc.l1b#branch
tran 20p {settle}n
let iq = -(i(l.xdut.xcore.xomn.xlc.l1a)+i(l.xdut.xcore.xomn.xlc.l1b))*1000
let irep = -i(virep)*1000
meas tran iq_ma avg iq from={late}n to={settle}n
meas tran irep_ma avg irep from={late}n to={settle}n
meas tran iq_early avg iq from={early}n to={late}n
echo "idle $&iq_ma $&irep_ma $&iq_early"
.endc
.end
"""


class BenchError(Exception):
    pass


def header_at(header, temp=None, vdd=None):
    """The corner's header, with its temperature and supply moved for the tester."""
    if temp is not None:
        header, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", header)
        if count != 1:
            raise BenchError("the header has no single .temp line")
    if vdd is not None:
        header, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", header)
        if count != 1:
            raise BenchError("the header has no single .param vdd line")
    return header


# What ngspice prints when one operating point of the tester fails, and nothing else
FAILED_OP = re.compile(r"(?im)^(error: transient op failed, timestep too small"
                       r"|error: the operating point could not be simulated successfully\."
                       r'|error: rhs "-i\(virep\)\*1000" invalid'
                       r"|error: &irep_ma: no such variable\."
                       r"|doanalyses: op:  timestep too small; trouble with .*"
                       r"|op simulation\(s\) aborted)\s*$")


def run(deck_text, name, workdir, allow_failed_op=False):
    # gmin and source stepping may fail before the transient op converges, which is a valid point
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    checked = FAILED_OP.sub("", log) if allow_failed_op else log
    if result.returncode != 0 or re.search(r"(?i)error|aborted|timestep too small|transient op failed", checked):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    return log


def readings(log):
    """(code, mA) pairs, and the codes whose operating point gave no reading."""
    found, failed = [], []
    for line in log.splitlines():
        if not line.startswith("reading "):
            continue
        fields = line.split()[1:]
        try:
            if len(fields) == 1:
                failed.append(int(fields[0]))
            elif len(fields) == 2:
                found.append((int(fields[0]), float(fields[1])))
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"tester: unparsed reading: {line}") from None
    return found, failed


def neighbour(code, converged):
    """A converged code that differs from code in one pin, and that pin; (None, None) if none does."""
    for bit in range(4):
        start = code ^ (1 << bit)
        if start in converged:
            return start, bit
    return None, None


def swept_deck(header, top, code, start, bit, vdd=TESTER_VDD):
    level_from = vdd * ((start >> bit) & 1)
    level_to = vdd * ((code >> bit) & 1)
    step = (level_to - level_from) / SWEPT_STEPS
    return SWEPT.format(header=header, top=top, code=code, start=start, bit=bit,
                        sweep_from=f"{level_from:g}", sweep_to=f"{level_to:g}", sweep_step=f"{step:g}")


def swept_reading(log, points=SWEPT_STEPS + 1):
    """IREP at the sweep's last point, which must be its points-th."""
    lines = [line.split()[1:] for line in log.splitlines() if line.startswith("swept ")]
    if len(lines) != 1 or len(lines[0]) != 2:
        raise BenchError("swept reading: no result line")
    try:
        count, value = int(float(lines[0][0])), float(lines[0][1])
    except ValueError:
        raise BenchError(f"swept reading: unparsed line: swept {' '.join(lines[0])}") from None
    if count != points:
        raise BenchError(f"swept reading: the sweep stopped after {count} of {points} points")
    return value


def settled_reading(log):
    lines = [line.split()[1:] for line in log.splitlines() if line.startswith("settled ")]
    if len(lines) != 1:
        raise BenchError("settled reading: no result line")
    late, early = map(float, lines[0])
    if abs(late - early) > 2e-4 * abs(late):
        raise BenchError(f"settled reading: not settled ({early} then {late} mA)")
    return late


def idle(log):
    lines = [line.split()[1:] for line in log.splitlines() if line.startswith("idle ")]
    if len(lines) != 1:
        raise BenchError("idle: no result line")
    iq, irep, early = map(float, lines[0])
    if abs(iq - early) > 0.002 * abs(iq):
        raise BenchError(f"idle: not settled ({early} then {iq} mA)")
    return iq, irep


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    top = TOP.format(netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, iref="100u")

    # tester at 27 C and 2.5 V
    # An operating point now and then fails to converge under mismatch. Its code is read again
    # from a settled transient, so only those errors are let through in the tester's log.
    steps = "".join(TESTER_STEP.format(code=code) for code in trim.CODES)
    tester_header = header_at(header, temp=TESTER_TEMP, vdd=TESTER_VDD)
    log = run(TESTER.format(header=tester_header, top=top, steps=steps), "tester", workdir, allow_failed_op=True)
    found, failed = readings(log)
    timing = dict(settle=SETTLE_NS, late=SETTLE_NS - 2, early=SETTLE_NS - 4)
    converged = {code for code, _ in found}
    for code in failed:
        start, bit = neighbour(code, converged)
        if start is not None:
            try:
                text = swept_deck(tester_header, top, code, start, bit)
                found.append((code, swept_reading(run(text, f"tester_code{code}_swept", workdir))))
                print(f"tester: code {code} read from a sweep of T{bit} from code {start}", file=sys.stderr)
                continue
            except BenchError as error:
                print(f"tester: code {code}: {error}", file=sys.stderr)
        text = SETTLED.format(header=tester_header, top=top, code=code, **RAMP_TIMING)
        found.append((code, settled_reading(run(text, f"tester_code{code}", workdir))))
        print(f"tester: code {code} read from a settled transient", file=sys.stderr)
    code = trim.pick_code(sorted(found))

    # idle current at the corner, untrimmed and trimmed
    # a part trimmed to code 8 reads the run it already has
    untrimmed = idle(run(IDLE.format(header=header, top=top, code=8, **timing), "idle_code8", workdir))
    iq_untrimmed = untrimmed[0]
    if code == 8:
        iq, irep = untrimmed
    else:
        iq, irep = idle(run(IDLE.format(header=header, top=top, code=code, **timing), "idle_trimmed", workdir))

    print(f"code = {code}")
    print(f"iq_ma = {iq:.6g}")
    print(f"iq_untrimmed_ma = {iq_untrimmed:.6g}")
    print(f"irep_ratio = {irep / iq:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError, KeyError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
