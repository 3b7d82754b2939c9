import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "common"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
from deck import DeckError, fail, run  # noqa: E402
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
WORKERS = 3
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


def tone_deck(frequency, periods, word, high_gain, code, saves, raw):
    step = 1 / (frequency * POINTS_PER_PERIOD)
    amplitude = half_peak()
    # The sines start at zero, and the transient starts from the operating point, which the
    # DC-coupled source leaves settled. Gear integration as in the ramp bench. Output on the
    # step grid, so that every period is sampled at the same phases.
    return "".join([
        circuit(vddd="{vddd}"),
        "VGP GP SC dc 0 sin(0 %.6g %g)\nVGN SC GN dc 0 sin(0 %.6g %g)\n" % (amplitude, frequency, amplitude, frequency),
        state(word, high_gain, code),
        saves,
        ".option method=gear interp klu\n",
        ".control\nset filetype=binary\ntran %g %g 0 %g\nwrite %s\n.endc\n" % (step, periods / frequency, step, raw),
    ])


def settled_run(transistors, saves, frequency, label, word, high_gain, code):
    """Worst stress of one state and of the first stage alone, from a run long enough for its period peaks to settle."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    periods = FIRST_PERIODS
    while True:
        deck = "overload_%dmhz_%s_code%d" % (round(frequency / 1e6), label, code)
        check_start(deck, run(deck, tone_deck(frequency, periods, word, high_gain, code, saves, deck + ".raw")))
        raw = os.path.join(folder, deck + ".raw")
        plot = rawfile.select(rawfile.read(raw), "tran", raw)
        time, envelope = stress.envelope(transistors, plot, deck)
        peaks = stress.period_peaks(time, envelope, 1 / frequency)
        record = stress.worst_in_plot(transistors, plot, deck)
        first_stage = stress.worst_in_plot(stress.within(transistors, [FIRST_STAGE]), plot, deck)
        os.remove(raw)
        if stress.settled(peaks, SETTLED_V):
            return record, first_stage, "%s: %s after %d periods, last two peaks %.4f and %.4f V; first stage %.4f V" % (
                deck, record.describe(), periods, peaks[-2], peaks[-1], first_stage.value)
        if periods >= LONGEST_PERIODS:
            raise MeasureError("%s: the period peak still moves after %d periods (%.4f then %.4f V)" % (
                deck, periods, peaks[-2], peaks[-1]))
        periods *= 2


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
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(settled_run, transistors, saves, *job) for job in jobs]
            for future in futures:
                record, first, text = future.result()
                print(text, file=sys.stderr)
                records.append(record)
                first_stage.append(first)
        worst = stress.worst_of(records)
        worst_first = stress.worst_of(first_stage)
    except (DeckError, MeasureError, OSError, ValueError) as error:
        fail(str(error))
    print("stress_v worst: %s" % worst.describe(), file=sys.stderr)
    print("lna1_stress_v worst: %s" % worst_first.describe(), file=sys.stderr)
    figure("stress_v", worst.value)
    figure("lna1_stress_v", worst_first.value)


if __name__ == "__main__":
    main()
