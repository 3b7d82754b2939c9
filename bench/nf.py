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


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        words = trim_table()
        calibrated = trimsearch.circuit_code(words)
        codes = trimsearch.judged_codes(calibrated)
        # one floating generator so that inoise is referred to the whole 75 ohm source
        body = [circuit(vddd="{vddd}"), "VGEN GP GN dc 0 ac 1\n", state(words[calibrated], True, 0),
                ".control\nset filetype=binary\n"]
        # each one-point noise run adds one spectrum plot, noise1, noise2 and so on
        for index, code in enumerate(codes):
            body += ["alterparam seg%d=%d\n" % (bit, (words[code] >> bit) & 1) for bit in range(6)]
            body.append("reset\nnoise v(outp,outn) VGEN lin 1 600e6 600e6\nwrite nf_code%d.raw noise%d.all\n"
                        % (code, index + 1))
        body.append(".endc\n")
        run("nf", "".join(body))
        figures = {code: nf.from_raw(os.path.join(folder, "nf_code%d.raw" % code), 600e6)[0] for code in codes}
    except (DeckError, MeasureError, ValueError, OSError) as error:
        fail(str(error))
    for code in codes:
        print("trim code %d%s: NF %.3f dB" % (code, " (calibrated)" if code == calibrated else "", figures[code]),
              file=sys.stderr)
    print("calibrated_code = %d" % calibrated, file=sys.stderr)
    print("nf_db = %.3f" % max(figures.values()))


if __name__ == "__main__":
    main()
