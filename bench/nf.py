import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "common"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
from deck import DeckError, fail, run  # noqa: E402
from top import circuit, state, trim_table  # noqa: E402
import nf  # noqa: E402
import trimsearch  # noqa: E402
from report import MeasureError  # noqa: E402

# 10 MHz steps over the band, 600 MHz among them
BAND = (170e6, 860e6)
POINTS = 70


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        words = trim_table()
        calibrated = trimsearch.circuit_code(words)
        codes = trimsearch.judged_codes(calibrated)
        # one floating generator so that inoise is referred to the whole 75 ohm source
        body = [circuit(vddd="{vddd}"), "VGEN GP GN dc 0 ac 1\n", state(words[calibrated], True, 0),
                ".control\nset filetype=binary\n"]
        # each noise sweep adds a spectrum plot and an integrated one: noise1, noise3 and so on
        for index, code in enumerate(codes):
            body += ["alterparam seg%d=%d\n" % (bit, (words[code] >> bit) & 1) for bit in range(6)]
            body.append("reset\nnoise v(outp,outn) VGEN lin %d %g %g\nwrite nf_code%d.raw noise%d.all\n"
                        % (POINTS, BAND[0], BAND[1], code, 2 * index + 1))
        body.append(".endc\n")
        run("nf", "".join(body))
        raws = {code: os.path.join(folder, "nf_code%d.raw" % code) for code in codes}
        figures = {code: nf.from_raw(raws[code], 600e6)[0] for code in codes}
        band = {code: nf.band_worst(raws[code], *BAND) for code in codes}
    except (DeckError, MeasureError, ValueError, OSError) as error:
        fail(str(error))
    for code in codes:
        print("trim code %d%s: NF %.3f dB at 600 MHz, %.3f dB at %.0f MHz in the band" % (
            code, " (calibrated)" if code == calibrated else "", figures[code], band[code][0], band[code][1] / 1e6),
            file=sys.stderr)
    print("calibrated_code = %d" % calibrated, file=sys.stderr)
    print("nf_db = %.3f" % max(figures.values()))
    print("nf_band_db = %.3f" % max(value for value, _ in band.values()))


if __name__ == "__main__":
    main()
