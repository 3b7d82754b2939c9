import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench", "common"))
from deck import DeckError  # noqa: E402
from top import read_table  # noqa: E402
from modelcheck import ModelError, run_model  # noqa: E402

FREQUENCIES = (170e6, 240e6, 470e6, 600e6, 750e6, 860e6)


def sweep_points(words, low_words, hold):
    """Every trim code in both modes at 600 MHz, the attenuator codes and the band at trim 8."""
    points, labels = [], []
    for code in range(16):
        for high in (1, 0):
            points.append((words[code], hold if high else low_words[code], high, 0, 600e6))
            labels.append(("trim", code, high, 0, 600e6))
    for att in range(6):
        for high in (1, 0):
            points.append((words[8], hold if high else low_words[8], high, att, 600e6))
            labels.append(("att", 8, high, att, 600e6))
    for freq in FREQUENCIES:
        for high in (1, 0):
            points.append((words[8], hold if high else low_words[8], high, 0, freq))
            labels.append(("freq", 8, high, 0, freq))
    return points, labels


def table(labels, figures):
    lines = []
    by = {label: figure for label, figure in zip(labels, figures)}
    lines.append("Gain against trim code at 600 MHz, attenuator code 0 (dB)")
    lines.append("trim  high   low    IIP3 high (dBm)")
    for code in range(16):
        high = by[("trim", code, 1, 0, 600e6)]
        low = by[("trim", code, 0, 0, 600e6)]
        lines.append("%4d  %5.2f  %5.2f  %6.2f" % (code, high[0], low[0], high[2]))
    lines.append("")
    lines.append("Gain against attenuator code at 600 MHz, trim 8 (dB)")
    lines.append("code  high   low    step high")
    for att in range(6):
        high = by[("att", 8, 1, att, 600e6)][0]
        low = by[("att", 8, 0, att, 600e6)][0]
        step = by[("att", 8, 1, att - 1, 600e6)][0] - high if att else 0.0
        lines.append("%4d  %5.2f  %5.2f  %5.2f" % (att, high, low, step))
    lines.append("")
    lines.append("Gain against frequency, trim 8, attenuator code 0 (dB)")
    lines.append(" MHz  high   low")
    for freq in FREQUENCIES:
        lines.append("%4.0f  %5.2f  %5.2f" % (freq / 1e6, by[("freq", 8, 1, 0, freq)][0], by[("freq", 8, 0, 0, freq)][0]))
    nf_db = by[("trim", 8, 1, 0, 600e6)][1]
    lines.append("")
    lines.append("NF %.2f dB at every state (the corner's figure at the calibrated code)" % nf_db)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain of the model against attenuator code, mode, trim and frequency.")
    parser.add_argument("--vvp", required=True)
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        words, low_words, hold = read_table()
        points, labels = sweep_points(words, low_words, hold)
        text = table(labels, run_model(args.vvp, args.params, points))
    except (ModelError, DeckError, OSError, ValueError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
