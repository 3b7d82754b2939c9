import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "common"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
from deck import DeckError, environment, fail, write_spiceinit  # noqa: E402
from top import circuit, state, trim_table  # noqa: E402
import rawfile  # noqa: E402
import stress  # noqa: E402
import trimsearch  # noqa: E402
from report import MeasureError, figure  # noqa: E402
from ramp import check_start, listing, save_lines  # noqa: E402

AVAILABLE_DBM = 0.0
SOURCE_OHMS = 75.0
FREQUENCIES = (170e6, 600e6, 860e6)
ATT_CODES = (0, 5)
# 50 points a period on the step grid: a sine's peak is read within 0.2 % of its amplitude, and
# the settling test compares periods sampled at the same phases
POINTS_PER_PERIOD = 50

# SETTLING
# Bootstrapped gates and the bias nodes settle over tens of nanoseconds after the tone starts,
# so a run is lengthened until the peak stress of its last period is within 1 mV of the one
# before. A run still moving at the longest length fails.
FIRST_PERIODS = 16
LONGEST_PERIODS = 128
SETTLED_V = 1e-3
# OVERLOAD_WORKERS sets fewer parallel runs on a shared machine
WORKERS = int(os.environ.get("OVERLOAD_WORKERS", "3"))
# LNA1's devices see VDD/2 plus the pin excursion, so they get a figure of their own
FIRST_STAGE = "xdut.xlna1"


def half_peak(available_dbm=AVAILABLE_DBM):
    """Peak of each half of the floating generator for a given available power."""
    watts = 1e-3 * 10 ** (available_dbm / 10)
    return math.sqrt(8 * SOURCE_OHMS * watts) / 2


def states(words, calibrated):
    """Label, segment word and gain mode of every state, each run at both attenuator codes.

    Offsets can move the real calibration one code either way, so both neighbours of the
    calibrated code stand for maximum gain too.
    """
    judged = trimsearch.judged_codes(calibrated)
    chosen = [("calibrated" if code == calibrated else "trim%d" % code, words[code], True) for code in judged]
    chosen.append(("low_gain", words[calibrated], False))
    chosen += [("trim%d" % code, words[code], True) for code in (0, 15) if code not in judged]
    return tuple(chosen)


def tone_deck(frequency, word, high_gain, code, saves):
    amplitude = half_peak()
    # The sines start at zero, and the transient starts from the operating point, which the
    # DC-coupled source leaves settled. Gear integration as in the ramp bench. Output on the
    # step grid, so that every period is sampled at the same phases. With the level shifters'
    # FOOT nodes (signoff/pending) and the rails' regulators, Newton fails within ngspice's
    # default 100 iterations at slow_cold and true gmin stepping then failed in some states;
    # with 400 iterations first it converges.
    return "".join([
        circuit(vddd="{vddd}"),
        "VGP GP SC dc 0 sin(0 %.6g %g)\nVGN SC GN dc 0 sin(0 %.6g %g)\n" % (amplitude, frequency, amplitude, frequency),
        state(word, high_gain, code),
        saves,
        ".option method=gear interp klu itl1=400\n",
    ])


# TRANSIENT IN STAGES
# One ngspice process runs each state and is paused at every settling check, so that a longer
# run carries on from where the shorter one stopped instead of starting again from zero.
ERROR_LINE = re.compile(r"\s*(Error|.*Timestep too small|.*singular matrix|.*simulation interrupted)", re.I)


def stop_kind(output):
    """How ngspice's output for one run or resume ended: 'pause', 'mid_step' or None.

    A stop that falls while a step is still being solved is reported as an iteration limit
    rather than a pause. The points written so far are sound, but ngspice has ended the run
    with an error, so it is started again rather than resumed.
    """
    if re.search(r"pause requested", output):
        return "pause"
    if re.search(r"condition met: stop", output) and re.search(
            r"doAnalyses: Too many iterations without convergence", output):
        return "mid_step"
    return None


class Transient:
    """A transient of one deck in ngspice's pipe mode, stopped and resumed at chosen times."""

    def __init__(self, folder, name, deck_text, step, length):
        self.folder = folder
        self.name = name
        self.step = step
        self.length = length
        self.count = 0
        self.started = False
        self.resumable = True
        self.log = []
        deck = os.path.join(folder, name + ".sp")
        with open(deck, "w") as handle:
            handle.write(deck_text)
        write_spiceinit(folder)
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                            errors="replace")
        except FileNotFoundError:
            raise DeckError("ngspice is not installed or not on PATH") from None

    def command(self, text):
        """Send one command and return what ngspice printed for it."""
        self.count += 1
        mark = "end_of_command_%d" % self.count
        try:
            self.process.stdin.write("%s\necho %s\n" % (text, mark))
            self.process.stdin.flush()
        except OSError:
            raise DeckError("%s: ngspice ended before '%s'" % (self.name, text)) from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.write_log()
                raise DeckError("%s: ngspice ended during '%s'" % (self.name, text))
            if line.strip() == mark:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.append(output)
        return output

    def run_to(self, stop, raw):
        """Carry the transient on to STOP seconds and write every saved vector so far to RAW."""
        self.command("delete all")
        self.command("stop when time > %.9g" % stop)
        if self.started:
            if not self.resumable:
                raise DeckError("%s: the last stop fell inside a step, so the run cannot be resumed" % self.name)
            output = self.command("resume")
        else:
            self.command("set filetype=binary")
            output = self.command("tran %g %g 0 %g" % (self.step, self.length, self.step))
            self.started = True
            try:
                check_start(self.name, output)
            except DeckError:
                self.close()
                raise
        kind = stop_kind(output)
        errors = [line for line in output.splitlines() if ERROR_LINE.match(line)
                  and not (kind and "simulation interrupted" in line)]
        if errors or not kind:
            self.close()
            raise DeckError("%s: ngspice failed at %g s: %s" % (
                self.name, stop, "; ".join(errors[:3]) or "the run ended before its stop"))
        self.resumable = kind == "pause"
        self.command("write %s" % raw)

    def write_log(self):
        with open(os.path.join(self.folder, self.name + ".log"), "w") as handle:
            handle.write("".join(self.log))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            self.process.wait()
        self.process.stdout.close()
        self.write_log()


def settled_run(transistors, saves, frequency, label, word, high_gain, code):
    """Worst stress of one state and of the first stage alone, from a run long enough for its period peaks to settle."""
    folder, header, netlist = environment()
    deck = "overload_%dmhz_%s_code%d" % (round(frequency / 1e6), label, code)
    text = "%s\n.include %s\n.include %s\n%s.end\n" % (deck, header, netlist,
                                                       tone_deck(frequency, word, high_gain, code, saves))
    # The transient's own end lies a period beyond the last check, so every check ends in a pause
    def start():
        return Transient(folder, deck, text, 1 / (frequency * POINTS_PER_PERIOD), (LONGEST_PERIODS + 1) / frequency)

    transient = start()
    raw = os.path.join(folder, deck + ".raw")
    periods = FIRST_PERIODS
    try:
        while True:
            # A run that cannot be resumed is started again and taken straight to the next check
            if not transient.resumable:
                transient.close()
                transient = start()
            transient.run_to(periods / frequency, raw)
            plot = rawfile.select(rawfile.read(raw), "tran", raw)
            time, envelope = stress.envelope(transistors, plot, deck)
            peaks = stress.period_peaks(time, envelope, 1 / frequency)
            record = stress.worst_in_plot(transistors, plot, deck)
            # The rails' steady VDDD across the shifters and the comparator sets the whole
            # circuit's peak, so a block still charging beneath it is looked for on its own. It
            # keeps the state running while its rate, held for another longest run, would
            # carry it to the worst figure.
            _, blocks = stress.block_envelopes(transistors, plot, deck)
            rising = stress.overtaking({name: stress.period_peaks(time, values, 1 / frequency)
                                        for name, values in blocks.items()},
                                       record.value, SETTLED_V, LONGEST_PERIODS)
            first_stage = stress.worst_in_plot(stress.within(transistors, [FIRST_STAGE]), plot, deck)
            if stress.settled(peaks, SETTLED_V) and not rising:
                by_block = stress.worst_by_block(transistors, plot, deck)
                os.remove(raw)
                return record, first_stage, by_block, "%s: %s after %d periods, last two peaks %.4f and %.4f V; first stage %.4f V" % (
                    deck, record.describe(), periods, peaks[-2], peaks[-1], first_stage.value)
            os.remove(raw)
            if periods >= LONGEST_PERIODS:
                raise MeasureError("%s: the period peak still moves after %d periods (%.4f then %.4f V%s)" % (
                    deck, periods, peaks[-2], peaks[-1], "; still rising: " + ", ".join(rising) if rising else ""))
            periods *= 2
    finally:
        transient.close()


def main():
    try:
        words = trim_table()
        calibrated = trimsearch.circuit_code(words, name="overload_trim")
        print("calibrated trim code %d" % calibrated, file=sys.stderr)
        transistors = listing("overload_devices", circuit(vddd="{vddd}") + "VGP GP SC 0\nVGN SC GN 0\n"
                              + state(words[calibrated], True, 0))
        saves = save_lines(transistors)
        jobs = [(frequency, label, word, high_gain, code)
                for frequency in FREQUENCIES
                for label, word, high_gain in states(words, calibrated)
                for code in ATT_CODES]
        records = []
        first_stage = []
        block_tables = []
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(settled_run, transistors, saves, *job) for job in jobs]
            for future in futures:
                record, first, by_block, text = future.result()
                print(text, file=sys.stderr)
                records.append(record)
                first_stage.append(first)
                block_tables.append(by_block)
        worst = stress.worst_of(records)
        worst_first = stress.worst_of(first_stage)
        blocks = stress.merge_blocks(block_tables)
    except (DeckError, MeasureError, OSError, ValueError) as error:
        fail(str(error))
    for line in stress.block_lines("stress_v", blocks):
        print(line, file=sys.stderr)
    print("stress_v worst: %s" % worst.describe(), file=sys.stderr)
    print("lna1_stress_v worst: %s" % worst_first.describe(), file=sys.stderr)
    figure("stress_v", worst.value)
    figure("lna1_stress_v", worst_first.value)


if __name__ == "__main__":
    main()
