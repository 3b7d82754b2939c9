import argparse
import sys

CODES = 16
# The output detector's divider is 0.25 dB weaker than the reference's, so the
# comparator reports 'larger' once the gain exceeds 20.25 dB.
THRESHOLD_DB = 20.25


def calibrated_code(gains, threshold_db=THRESHOLD_DB):
    """Binary search of bluvane_cal, MSB first, on a table of gain by trim code."""
    if len(gains) != CODES:
        raise ValueError("need %d gains, got %d" % (CODES, len(gains)))
    for gain in gains:
        if gain != gain or gain in (float("inf"), float("-inf")):
            raise ValueError("gain table holds a non-number")
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if not gains[trial] > threshold_db:
            code = trial
    return code


def judged_codes(code):
    """The calibrated code and both neighbours inside 0 to 15, because offsets can move the search one code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError("trim code %r is not one of 0 to %d" % (code, CODES - 1))
    return [item for item in (code - 1, code, code + 1) if 0 <= item < CODES]


def read_table(path):
    gains = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2:
                raise ValueError("%s:%d: expected 'code gain_db'" % (path, number))
            gains[int(fields[0])] = float(fields[1])
    if sorted(gains) != list(range(CODES)):
        raise ValueError("%s: codes 0 to 15 each once" % path)
    return [gains[code] for code in range(CODES)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrated trim code from a table of gain by code.")
    parser.add_argument("table")
    parser.add_argument("--name", default="code")
    args = parser.parse_args(argv)
    try:
        code = calibrated_code(read_table(args.table))
    except (OSError, ValueError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    print("%s = %d" % (args.name, code))
    return 0


if __name__ == "__main__":
    sys.exit(main())
