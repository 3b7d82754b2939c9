import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "common"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
from deck import DeckError, fail, run  # noqa: E402
from top import circuit, state, trim_table  # noqa: E402
import rawfile  # noqa: E402
import stress  # noqa: E402
from report import MeasureError, figure  # noqa: E402

DIGITAL = os.path.join(HERE, "common", "digital.sp")

RAMP_TOP = 3.45  # the specification's ramp, at every corner
SETTLE = 3e-6  # three 1 us ramp times; the circuit tracks a 100 us ramp as it goes
# sequences run three at a time, each ngspice run on one thread
WORKERS = 3

# GAIN STATES
# name, high-gain mode and trim code. Trims 0 and 15 close and open most of LNA2's segment
# switches, and low-gain mode closes the low-gain string's cut switches.
STATES = (("high8", True, 8), ("high0", True, 0), ("high15", True, 15), ("low8", False, 8))

# RAMPS
# ramp time, figure, largest time step and (state, attenuator code) pairs. Code 5 is the one
# whose ladder node bias lags VQ1 most, so every state runs at code 5 and the reset state also
# at code 0. The largest step only bounds the quiet stretches; Gear's error control shortens it
# wherever a node moves. At fast_hot 20 ns and 200 ns steps gave the worst device within 1.1 mV
# of 4 ns and 50 ns ones; the 1 us ramps keep 10 ns.
RUNS = (("high8", 0),) + tuple((name, 5) for name, _, _ in STATES)
RAMPS = ((1e-6, "stress_1us_v", 10e-9, RUNS), (100e-6, "stress_100us_v", 200e-9, RUNS[1:]))

# SUPPLY SEQUENCES
# name, ramped supply and the level of the other one
SEQUENCES = (
    ("vdd_with_vddd_on", "vdd", "{vddd}"),
    ("vdd_with_vddd_off", "vdd", "0"),
    ("vddd_with_vdd_on", "vddd", str(RAMP_TOP)),
)


class RampError(MeasureError):
    pass


# STRESS SCAN

def kit_buffers(path=DIGITAL):
    """Instance names of the kit buffer cells that a bench include places outside XDUT."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RampError("%s: %s" % (path, error.strerror or error))
    names = re.findall(r"^\s*(x\S+)\s.*\bsky130_fd_sc_hd__buf_\d+\s*$", text, re.M | re.I)
    if not names:
        raise RampError("%s: no kit buffer instance found" % path)
    return sorted(name.lower() for name in names)


def product_transistors(transistors, buffers):
    """Every MOS device except those inside the bench's own kit buffers."""
    buffers = set(buffers)
    kept = []
    seen = set()
    for transistor in transistors:
        top = transistor.device.split(".", 1)[0]
        if top in buffers:
            seen.add(top)
        else:
            kept.append(transistor)
    missing = sorted(buffers - seen)
    if missing:
        raise RampError("kit buffers %s are not in the listing" % ", ".join(missing))
    if not kept:
        raise RampError("no MOS device is left once the kit buffers are set aside")
    return kept


def save_lines(transistors, per_line=8):
    """.save lines for every terminal node that the stress scan reads."""
    nodes = sorted({node for transistor in transistors
                    for node in (transistor.drain, transistor.gate, transistor.source)} - set(rawfile.GROUND))
    return "".join(".save %s\n" % " ".join("v(%s)" % node for node in nodes[index:index + per_line])
                   for index in range(0, len(nodes), per_line))


def scan(transistors, raw, label):
    """Worst stress of one transient, read from its raw file, which is then removed."""
    plot = rawfile.select(rawfile.read(raw), "tran", raw)
    record = stress.worst_in_plot(transistors, plot, label)
    by_block = stress.worst_by_block(transistors, plot, label)
    # A 100 us sequence writes over 100 MB, so no raw file outlives its scan.
    os.remove(raw)
    return record, by_block


def check_start(name, log):
    # A failed operating point becomes a transient one without an error line.
    if re.search(r"transient op started", log, re.I):
        raise DeckError("%s: the operating point failed; the transient would start from a guess" % name)


def listing(name, body):
    """The expanded netlist of one deck, written by 'listing e' after an operating point."""
    run(name, body + ".control\nlisting e > %s.list\nop\n.endc\n" % name)
    path = os.path.join(os.environ["SIGNOFF_DIR"], name + ".list")
    # The kit buffers only drive the digital inputs and are no part of the IP, so they are
    # the one thing left out of the scan.
    transistors = product_transistors(stress.read_listing(path), kit_buffers())
    print("%s: %d MOS devices scanned, kit buffers set aside" % (name, len(transistors)), file=sys.stderr)
    return transistors


# SUPPLY WAVEFORMS

def supplies(ramped, other, ramp):
    """VDD, VDDD and the stop time of one sequence, every supply starting from 0.

    A supply held on comes up first in one ramp time and settles. The ramped supply then
    rises, stays at the top, falls, and the transient goes on for a settling time at 0.
    """
    start = ramp + SETTLE if other != "0" else 0.0
    top = RAMP_TOP if ramped == "vdd" else "{vddd}"
    corners = [(start, 0), (start + ramp, top), (start + ramp + SETTLE, top), (start + 2 * ramp + SETTLE, 0)]
    if start:
        corners.insert(0, (0, 0))
    cycle = "pwl(%s)" % " ".join("%g %s" % corner for corner in corners)
    held = "pwl(0 0 %g %s)" % (ramp, other) if other != "0" else "0"
    stop = start + 2 * ramp + 2 * SETTLE
    return (cycle, held, stop) if ramped == "vdd" else (held, cycle, stop)


def sequence_deck(ramped, other, ramp, step, word, high_gain, code, saves, raw):
    vdd, vddd, stop = supplies(ramped, other, ramp)
    # Gear integration: the trapezoidal rule rang on the comparator's floating stack nodes and
    # showed false peaks above its rail. KLU takes about a quarter off each run.
    return "".join([
        circuit(vdd=vdd, vddd=vddd),
        "VGP GP SC 0\nVGN SC GN 0\n",
        state(word, high_gain, code),
        saves,
        ".option method=gear klu\n",
        ".control\nset filetype=binary\ntran %g %g 0 %g\nwrite %s\n.endc\n" % (step, stop, step, raw),
    ])


# MAIN

def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        words = trim_table()
        states = {name: (words[trim], high_gain) for name, high_gain, trim in STATES}
        transistors = listing("ramp_devices", circuit(vdd="0", vddd="0") + "VGP GP SC 0\nVGN SC GN 0\n"
                              + state(words[8], True, 5))
        saves = save_lines(transistors)
        jobs = [(ramp, name, step, label, code, sequence, ramped, other)
                for ramp, name, step, runs in RAMPS
                for label, code in runs
                for sequence, ramped, other in SEQUENCES]

        def one(job):
            ramp, name, step, label, code, sequence, ramped, other = job
            word, high_gain = states[label]
            deck = "ramp_%dus_%s_%s_code%d" % (round(ramp * 1e6), sequence, label, code)
            body = sequence_deck(ramped, other, ramp, step, word, high_gain, code, saves, deck + ".raw")
            check_start(deck, run(deck, body))
            return name, deck, scan(transistors, os.path.join(folder, deck + ".raw"), deck)

        records = {name: [] for _, name, _, _ in RAMPS}
        block_tables = {name: [] for _, name, _, _ in RAMPS}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for name, deck, (record, by_block) in pool.map(one, jobs):
                print("%s: %s" % (deck, record.describe()), file=sys.stderr)
                records[name].append(record)
                block_tables[name].append(by_block)
        results = [(name, stress.worst_of(records[name]), stress.merge_blocks(block_tables[name]))
                   for _, name, _, _ in RAMPS]
    except (DeckError, MeasureError, OSError) as error:
        fail(str(error))
    for name, worst, blocks in results:
        for line in stress.block_lines(name, blocks):
            print(line, file=sys.stderr)
        print("%s worst: %s" % (name, worst.describe()), file=sys.stderr)
        figure(name, worst.value)


if __name__ == "__main__":
    main()
