import os
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "common"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
from deck import DeckError, fail, run  # noqa: E402
from top import circuit, state, trim_table  # noqa: E402
import iip3  # noqa: E402
import trimsearch  # noqa: E402
from report import MeasureError  # noqa: E402

# At -20 dBm a tone the outputs of LNA2 swing their whole quarter of the rail, and at
# -40 dBm the products lie near the transient's numerical floor, so the three levels sit between.
LEVELS_DBM = (-30.0, -34.0, -38.0)
# low-gain mode has about 10 dB less gain, so the same output swing needs 10 dB more
LOW_GAIN_LEVELS_DBM = (-20.0, -24.0, -28.0)
# Two whole 10 ns periods of the 100 MHz tone spacing after 40 ns of settling. From 30 ns the
# start-up tail still sets the floor about 14 dB higher at tt.
WINDOW = (40e-9, 60e-9)
# A 20 ps step reads the tones and products within 0.1 dB of a 2 ps one at tt, in a fifth of the time.
STEP = 20e-12

# The tones rise under a raised-cosine envelope over the first 10 ns. Started abruptly they ring
# LNA2's AC-coupled feedback networks, whose tail of about 100 ns leaks into every bin of the window.
TONES = """.param level=-28
.param tone={sqrt(8*75*pwr(10, (level - 30)/10))/2}
BGP GP SC V = {tone}*(time < 10n ? 0.5*(1 - cos(pi*time/10n)) : 1)*(sin(2*pi*400e6*time) + sin(2*pi*500e6*time))
BGN SC GN V = {tone}*(time < 10n ? 0.5*(1 - cos(pi*time/10n)) : 1)*(sin(2*pi*400e6*time) + sin(2*pi*500e6*time))
"""


def intercept(name, word, high_gain, levels):
    folder = os.environ.get("SIGNOFF_DIR", "")
    # tight tolerances keep the numerical floor below IM3 at the lower tone level
    lines = [circuit(vddd="{vddd}"), TONES, state(word, high_gain, 0),
             ".options reltol=1e-5 abstol=1e-14 vntol=1e-8 klu\n.control\nset filetype=binary\n"]
    for index, level in enumerate(levels):
        if index:
            lines.append("set appendwrite\n")
        lines.append("alterparam level=%g\nreset\ntran %g %g 0 %g\nwrite %s.raw v(outp) v(outn)\n" % (
            level, STEP, WINDOW[1], STEP, name))
    lines.append(".endc\n")
    run(name, "".join(lines))
    raw = os.path.join(folder, name + ".raw")
    result = iip3.from_raw([(level, raw, index) for index, level in enumerate(levels)], "outp,outn", *WINDOW)
    for item in result.spectra:
        print("%s: at %g dBm, IIP3 %.2f dBm, IM3 %.1f dBc, floor %.1f dB" % (
            name, item.available_dbm, item.intercept_dbm(), max(item.im3_db) - max(item.fundamental_db), item.floor_db),
            file=sys.stderr)
    print("%s: fundamental slope %.3f, IM3 slope %.3f dB/dB" % (name, result.fundamental_slope, result.im3_slope),
          file=sys.stderr)
    if not result.passed:
        raise MeasureError("%s: %s" % (name, "; ".join(result.failures)))
    return result.iip3_dbm


def main():
    try:
        words = trim_table()
        calibrated = trimsearch.circuit_code(words)
        codes = trimsearch.judged_codes(calibrated)
        # The low-gain run feeds a stretch row only; it runs beside the high-gain ones so that
        # it adds no time of its own.
        with ThreadPoolExecutor(max_workers=len(codes) + 1) as pool:
            futures = {code: pool.submit(intercept, "iip3_code%d" % code, words[code], True, LEVELS_DBM)
                       for code in codes}
            low_gain = pool.submit(intercept, "iip3_low", words[calibrated], False, LOW_GAIN_LEVELS_DBM)
            figures = {code: future.result() for code, future in futures.items()}
    except (DeckError, MeasureError, ValueError, OSError) as error:
        fail(str(error))
    for code in codes:
        print("trim code %d%s: IIP3 %.2f dBm" % (code, " (calibrated)" if code == calibrated else "", figures[code]),
              file=sys.stderr)
    print("iip3_dbm = %.3f" % min(figures.values()))
    # A low-gain measurement that fails its own checks leaves the stretch row unmeasured, printed
    # as such, and keeps the binding figure above.
    try:
        low = low_gain.result()
    except MeasureError as error:
        print("iip3_low_gain_dbm not measured: %s" % error, file=sys.stderr)
        return
    except (DeckError, ValueError, OSError) as error:
        fail(str(error))
    print("iip3_low_gain_dbm = %.3f" % low)


if __name__ == "__main__":
    main()
