import os
import re

from deck import ROOT, DeckError

TABLE = os.path.join(ROOT, "build", "rtl", "trim_table.txt")


def read_table(path=TABLE):
    """High-gain and low-gain segment words by trim code, and the low-gain hold word, as the RTL package writes them."""
    words = {}
    hold = None
    try:
        with open(path) as handle:
            for line in handle:
                found = re.search(r"low-gain word (\d+) in high-gain mode", line)
                if line.startswith("#") and found:
                    hold = int(found.group(1))
                fields = line.split()
                if not fields or fields[0].startswith("#") or not fields[0].isdigit():
                    continue
                if len(fields) != 3:
                    raise DeckError("trim table %s: line '%s' does not hold a code and two words" % (path, line.strip()))
                words[int(fields[0])] = (int(fields[1]), int(fields[2]))
    except OSError as error:
        raise DeckError("trim table: %s (run make first)" % error)
    if sorted(words) != list(range(16)):
        raise DeckError("trim table %s does not hold codes 0 to 15" % path)
    if hold is None:
        raise DeckError("trim table %s gives no low-gain hold word" % path)
    return [words[code][0] for code in range(16)], [words[code][1] for code in range(16)], hold


def trim_table(path=TABLE):
    """High-gain segment words by trim code."""
    return read_table(path)[0]


def low_word(word, path=TABLE):
    """Low-gain segment word of the trim code whose high-gain word is WORD."""
    high, low, _ = read_table(path)
    if word not in high:
        raise DeckError("segment word %d is no trim code's word" % word)
    return low[high.index(word)]


def state(word, high_gain=True, att_code=0, segl=None):
    """Parameters of the digital inputs for one segment word, gain mode and attenuator code.

    The low-gain lines carry the hold word in high-gain mode and, in low-gain mode, SEGL or else the
    low-gain word of the trim code whose high-gain word is WORD.
    """
    if segl is None:
        segl = read_table()[2] if high_gain else low_word(word)
    lines = [".param seg%d=%d" % (bit, (word >> bit) & 1) for bit in range(6)]
    lines += [".param segl%d=%d" % (bit, (segl >> bit) & 1) for bit in range(6)]
    lines.append(".param mode=%d" % (1 if high_gain else 0))
    lines += [".param att%d=%d" % (bit, 1 if bit == att_code else 0) for bit in range(6)]
    lines.append(".param cmpclk=0")
    return "\n".join(lines) + "\n"


# The whole circuit's AC gain at 600 MHz moved by up to 0.15 dB between solvers, and with
# changes far from the signal path, while every node's operating point stayed within 0.1 mV.
# 1 Tohm from every node to ground, far below any junction's leakage, makes both solvers and
# such netlists agree to 0.1 mdB, so every whole-circuit AC run of the gain carries it.
AC_SHUNT = ".option rshunt=1e12\n"


def circuit(vdd="{vdd}", vddd=None):
    """The whole circuit of bench/common/top.sp with VDD, and VDDD where given."""
    with open(os.path.join(ROOT, "bench", "common", "top.sp")) as handle:
        text = handle.read()
    text += "VDD VDD 0 %s\n" % vdd
    if vddd is not None:
        text += "VDDD VDDD 0 %s\n" % vddd
    return text


def trim_gains(words, high_gain=True, name=None, low_words=None):
    """Gain at 600 MHz from the pins to the load for each trim code, attenuator code 0.

    In low-gain mode the low-gain string takes LOW_WORDS, or else the RTL's low-gain table.
    """
    from deck import run, values

    hold = read_table()[2]
    if high_gain:
        low_words = [hold] * len(words)
    elif low_words is None:
        low_words = read_table()[1]
    if len(low_words) != len(words):
        raise DeckError("%d high-gain words and %d low-gain words" % (len(words), len(low_words)))
    body = [circuit(vddd="{vddd}"), "VGP GP SC dc 0 ac 0.5\nVGN SC GN dc 0 ac 0.5\n",
            state(words[8], high_gain, 0, low_words[8]), AC_SHUNT, ".control\n"]
    for code, (word, low) in enumerate(zip(words, low_words)):
        for bit in range(6):
            body.append("alterparam seg%d=%d\n" % (bit, (word >> bit) & 1))
            body.append("alterparam segl%d=%d\n" % (bit, (low >> bit) & 1))
        body.append("reset\nac lin 1 600e6 600e6\n")
        body.append("let g = db(v(outp,outn)/v(inp,inn))\necho \"gain%d = $&g\"\n" % code)
    body.append(".endc\n")
    log = run(name or "gains_%s" % ("high" if high_gain else "low"), "".join(body))
    return [values(log, "gain%d" % code)[-1] for code in range(16)]
