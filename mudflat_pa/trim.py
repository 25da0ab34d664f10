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

    best = CODES[0]
    for code in CODES[1:]:
        if abs(by_code[code] - target) < abs(by_code[best] - target) - TIE_MA:
            best = code
    return best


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
