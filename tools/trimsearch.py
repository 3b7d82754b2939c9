import argparse
import re
import sys

CODES = 16

# REFERENCE TONE OF THE CAL BENCH
# The cal bench drives REFP and REFN each from its own source through 50 ohm, at five times
# the amplitude of each half of the pilot generator (ten times the matched pin amplitude). The
# AC copy puts the same tone on the 50 ohm terminations of the common circuit as a Norton
# source, so that the comparator's two inputs see what they see in the cal bench.
REFERENCE_PER_HALF = 5.0
REFERENCE_OHMS = 50.0


def calibrated_code(levels, threshold_db=0.0):
    """Binary search of bluvane_cal, MSB first, on a table of output-over-reference level by trim code.

    The comparator reports 'larger' when a code's level exceeds threshold_db, and the search then
    clears that code's trial bit.
    """
    if len(levels) != CODES:
        raise ValueError("need %d levels, got %d" % (CODES, len(levels)))
    for level in levels:
        if level != level or level in (float("inf"), float("-inf")):
            raise ValueError("level table holds a non-number")
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if not levels[trial] > threshold_db:
            code = trial
    return code


def judged_codes(code):
    """The calibrated code and both neighbours inside 0 to 15, because offsets can move the search one code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError("trim code %r is not one of 0 to %d" % (code, CODES - 1))
    return [item for item in (code - 1, code, code + 1) if 0 <= item < CODES]


# AC COPY OF THE CALIBRATION
def reference_lines(generator_half=0.5):
    """Norton sources that put the cal bench's reference tone on the common circuit's REFP and REFN terminations."""
    current = REFERENCE_PER_HALF * generator_half / REFERENCE_OHMS
    return "IREFP 0 REFP dc 0 ac %g\nIREFN REFN 0 dc 0 ac %g\n" % (current, current)


def level_lines(code):
    """ngspice lines that print the detector input level of one code after its AC run.

    The level is the output detector's diode drive over the reference detector's, so it carries
    the gain cells, the output detector's skew and the input match exactly as the comparator does.
    """
    return ('let level = db(v(xdut.xdetout.ap, xdut.xdetout.an)/v(xdut.xdetref.ap, xdut.xdetref.an))\n'
            'echo "level%d = $&level"\n' % code)


def read_levels(log):
    """Levels of codes 0 to 15 from a log of level_lines, the last printed value of each."""
    levels = []
    for code in range(CODES):
        found = re.findall(r"^level%d = (\S+)\s*$" % code, log, re.M)
        if not found:
            raise ValueError("the AC copy printed no level for code %d" % code)
        try:
            levels.append(float(found[-1]))
        except ValueError:
            raise ValueError("level of code %d reads '%s'" % (code, found[-1]))
    return levels


def comparator_levels(words, name="search"):
    """Detector input level by trim code at 600 MHz, high-gain mode, attenuator code 0, from AC runs.

    Runs the common circuit of bench/common under signoff; the caller puts bench/common on the path.
    """
    from deck import run
    from top import AC_SHUNT, circuit, state

    if len(words) != CODES:
        raise ValueError("need %d segment words, got %d" % (CODES, len(words)))
    body = [circuit(vddd="{vddd}"), "VGP GP SC dc 0 ac 0.5\nVGN SC GN dc 0 ac 0.5\n", reference_lines(0.5),
            state(words[8], True, 0), AC_SHUNT, ".control\n"]
    for code, word in enumerate(words):
        body += ["alterparam seg%d=%d\n" % (bit, (word >> bit) & 1) for bit in range(6)]
        body.append("reset\nac lin 1 600e6 600e6\n")
        body.append(level_lines(code))
    body.append(".endc\n")
    return read_levels(run(name, "".join(body)))


def circuit_code(words, name="search"):
    """The trim code that the calibration reaches, from the AC copy of its comparison."""
    return calibrated_code(comparator_levels(words, name))


# COMMAND LINE
def read_table(path):
    levels = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2:
                raise ValueError("%s:%d: expected 'code level_db'" % (path, number))
            levels[int(fields[0])] = float(fields[1])
    if sorted(levels) != list(range(CODES)):
        raise ValueError("%s: codes 0 to 15 each once" % path)
    return [levels[code] for code in range(CODES)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrated trim code from a table of level by code.")
    parser.add_argument("table")
    parser.add_argument("--threshold", type=float, default=0.0, help="level in dB above which the comparator reports 'larger'")
    parser.add_argument("--name", default="code")
    args = parser.parse_args(argv)
    try:
        code = calibrated_code(read_table(args.table), args.threshold)
    except (OSError, ValueError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    print("%s = %d" % (args.name, code))
    return 0


if __name__ == "__main__":
    sys.exit(main())
