import argparse
import math
import re
import subprocess
import sys
import tempfile

from report import MeasureError

NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class ModelError(MeasureError):
    pass


# PARAMETER FILE
def write_params(path, params, heading):
    """One 'name value' line per parameter after a comment line, in the order given."""
    with open(path, "w") as handle:
        handle.write("# %s\n" % heading)
        for name, value in params.items():
            if not NAME.match(name):
                raise ModelError("parameter name '%s' is not a plain identifier" % name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError("parameter %s is %r, not a finite number" % (name, value))
            handle.write("%s %.9g\n" % (name, value))


def read_params(path):
    params = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ModelError("parameter file: %s" % error)
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or not NAME.match(fields[0]):
            raise ModelError("%s:%d: expected 'name value'" % (path, number))
        try:
            value = float(fields[1])
        except ValueError:
            raise ModelError("%s:%d: '%s' is not a number" % (path, number, fields[1]))
        if not math.isfinite(value):
            raise ModelError("%s:%d: %s is not finite" % (path, number, fields[0]))
        params[fields[0]] = value
    if not params:
        raise ModelError("%s holds no parameters" % path)
    return params


# RUNNING THE MODEL
def run_model(vvp, params_path, points):
    """Gain, NF and IIP3 of the compiled model for each (seg, segl, mode, att, freq_hz) point.

    The model's sweep harness reads the points from a scratch file and prints one
    'point INDEX GAIN NF IIP3' line each.
    """
    with tempfile.NamedTemporaryFile("w", suffix=".points") as listing:
        listing.writelines("%d %d %d %d %.9g\n" % point for point in points)
        listing.flush()
        result = subprocess.run(["vvp", "-n", vvp, "+model_params=" + params_path, "+points=" + listing.name],
                                capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError("model run failed (exit %d): %s" % (result.returncode, (result.stdout + result.stderr).strip()[-400:]))
    found = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "point":
            found[int(fields[1])] = tuple(float(item) for item in fields[2:])
    if sorted(found) != list(range(len(points))):
        raise ModelError("model printed %d of %d points" % (len(found), len(points)))
    for index, figures in found.items():
        if not all(math.isfinite(value) for value in figures):
            raise ModelError("model gives a non-number at point %d: %r" % (index, figures))
    return [found[index] for index in range(len(points))]


# COMPARISON
def gain_error(model, transistor):
    """Largest |model - transistor| in dB over points paired by position."""
    if len(model) != len(transistor) or not model:
        raise ModelError("%d model gains against %d transistor gains" % (len(model), len(transistor)))
    worst = 0.0
    for value, reference in zip(model, transistor):
        if not (math.isfinite(value) and math.isfinite(reference)):
            raise ModelError("a gain is not a number: model %r, transistors %r" % (value, reference))
        worst = max(worst, abs(value - reference))
    return worst


def read_gains(path):
    """Gains by trim code from a 'code high low' table such as the trim bench's gains.txt."""
    rows = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields or fields[0].startswith("#"):
                    continue
                if len(fields) != 3:
                    raise ModelError("%s:%d: expected 'code high low'" % (path, number))
                try:
                    rows[int(fields[0])] = (float(fields[1]), float(fields[2]))
                except ValueError:
                    raise ModelError("%s:%d: not numbers" % (path, number))
    except OSError as error:
        raise ModelError("gain table: %s" % error)
    if sorted(rows) != list(range(16)):
        raise ModelError("%s does not hold codes 0 to 15" % path)
    return [rows[code][0] for code in range(16)], [rows[code][1] for code in range(16)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest gap between two gain tables of 'code high low'.")
    parser.add_argument("model")
    parser.add_argument("transistor")
    parser.add_argument("--name", default="gain_error_db")
    args = parser.parse_args(argv)
    try:
        model = read_gains(args.model)
        transistor = read_gains(args.transistor)
        error = gain_error(model[0] + model[1], transistor[0] + transistor[1])
    except ModelError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    print("%s = %.3f" % (args.name, error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
