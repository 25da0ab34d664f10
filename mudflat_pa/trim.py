"""Production trim of the bias DAC from the replica current IREP at 27 C and 2.5 V."""

import argparse
import math
import numbers
import sys
from pathlib import Path

CODES = range(16)
TARGET_MA = 36.0
REPLICA_RATIO = 1.5
RANGE_FACTOR = 4.0
TIE_MA = 1e-9

# DAC step tolerance
# Every DAC leg is k unit fingers (2 um x 4 um hv NMOS at IREF/38) in one instance, and the kit
# gives an instance 7 mV um of VT spread and 0.5 % um of mobility spread, with 3 nm in W and L.
# At the unit's gm / I of 5.65 / V (tt, 27 C) a unit carries a relative spread of 1.42 %, and a
# k-unit leg 1.42 % / sqrt(k). From code c to c + 1 the legs that switch hold n units in all
# (1 from an even code, 3, 7 or 15 as the carry runs through one, two or three bits), so the
# step's error is 1.42 % x sqrt(n) of a unit, and the ratio of the two readings departs from
# (31 + c) / (30 + c) by 1.42 % x sqrt(n) / (30 + c) at one sigma. A part is refused beyond
# 4.5 sigma, which throws out a good part about once in ten thousand over its 15 steps, plus
# 0.15 % for the tester's own reading error and the replica's nonlinearity (0.03 % a step at tt).
UNIT_SIGMA = 0.0142
STEP_SIGMAS = 4.5
STEP_ALLOWANCE = 0.0015


class TrimError(ValueError):
    pass


def parse_log(text, source="log"):
    """(code, reading in mA) pairs from a tester log, one 'code reading_mA' pair a line."""
    pairs = []
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue
        fields = content.split()
        try:
            if len(fields) != 2:
                raise ValueError
            pairs.append((int(fields[0]), float(fields[1])))
        except ValueError:
            raise TrimError(f"{source}:{number}: unparsed line: {line.strip()}") from None
    return pairs


def read_log(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}") from None
    return parse_log(text, source=str(path))


def pick_code(readings, ratio=REPLICA_RATIO, target_ma=TARGET_MA):
    """Code whose IREP reading is nearest target_ma / ratio, the lower code on a tie."""
    if not (isinstance(ratio, numbers.Real) and math.isfinite(ratio) and ratio > 0):
        raise TrimError(f"replica ratio {ratio!r} must be a positive number")
    target = target_ma / ratio

    # codes
    by_code = {}
    for code, reading in readings:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
            raise TrimError(f"code {code!r} outside {CODES.start} to {CODES.stop - 1}")
        if code in by_code:
            raise TrimError(f"code {code} read twice")
        by_code[int(code)] = reading
    missing = [code for code in CODES if code not in by_code]
    if missing:
        raise TrimError(f"no reading for code {', '.join(map(str, missing))}")

    # readings
    for code in CODES:
        reading = by_code[code]
        if isinstance(reading, bool) or not isinstance(reading, numbers.Real) or not math.isfinite(reading):
            raise TrimError(f"code {code}: garbled reading {reading!r}")
        if not 0 < reading <= RANGE_FACTOR * target:
            raise TrimError(f"code {code}: reading {reading} mA outside 0 to {RANGE_FACTOR * target:g} mA")
    for code in CODES[1:]:
        if by_code[code] <= by_code[code - 1]:
            raise TrimError(f"reading falls from code {code - 1} ({by_code[code - 1]} mA) to code {code} "
                            f"({by_code[code]} mA), which points to a bad contact")

    check_steps(by_code)

    best = CODES[0]
    for code in CODES[1:]:
        if abs(by_code[code] - target) < abs(by_code[best] - target) - TIE_MA:
            best = code

    # half the local step, on the side of the target
    if by_code[best] <= target:
        step = by_code[best + 1] - by_code[best] if best < CODES[-1] else by_code[best] - by_code[best - 1]
    else:
        step = by_code[best] - by_code[best - 1] if best > CODES[0] else by_code[best + 1] - by_code[best]
    miss = abs(by_code[best] - target)
    if miss > step / 2:
        raise TrimError(f"part can't be trimmed: the nearest reading, {by_code[best]} mA at code {best}, is "
                        f"{miss:.4g} mA from the {target:.4g} mA target, more than half the local step of "
                        f"{step:.4g} mA")
    return best


def step_tolerance(code):
    """Largest relative departure of reading(code + 1) / reading(code) from the DAC's ratio."""
    switched = 2 ** ((code + 1) ^ code).bit_length() - 1
    return STEP_SIGMAS * UNIT_SIGMA * math.sqrt(switched) / (30 + code) + STEP_ALLOWANCE


def check_steps(by_code):
    """Refuses a part whose DAC steps unlike (31 + code) / (30 + code), naming the worst step."""
    worst = None
    for code in CODES[:-1]:
        ratio = by_code[code + 1] / by_code[code]
        ideal = (31 + code) / (30 + code)
        departure = ratio / ideal - 1
        score = abs(departure) / step_tolerance(code)
        if score > 1 and (worst is None or score > worst[0]):
            worst = (score, code, ratio, ideal, departure)
    if worst:
        _, code, ratio, ideal, departure = worst
        raise TrimError(f"part can't be trimmed: from code {code} to {code + 1} the readings step by "
                        f"{ratio:.5f}, {100 * departure:+.2f} % from the DAC's {ideal:.5f}, beyond the "
                        f"{100 * step_tolerance(code):.2f} % that its leg mismatch allows")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mudflat_pa.trim")
    parser.add_argument("log", help="tester log of 'code reading_mA' lines")
    parser.add_argument("--ratio", type=float, default=REPLICA_RATIO, help="replica ratio")
    arguments = parser.parse_args(argv)
    try:
        code = pick_code(read_log(arguments.log), ratio=arguments.ratio)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
