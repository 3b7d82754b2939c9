import importlib.util
import re
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "common"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from deck import DeckError, environment, fail, run, values  # noqa: E402
from top import AC_SHUNT, circuit, read_table, state  # noqa: E402
import modelcheck  # noqa: E402
import nf  # noqa: E402
import trimsearch  # noqa: E402
from report import MeasureError  # noqa: E402

FREQ = 600e6
MODEL = os.path.join(ROOT, "model", "bluvane_model.sv")

# AMPLIFYING DEVICES, P SIDE
# The N side is the mirror image and sits at the same operating point.
DEVICES = {
    "m1": "xdut.xlna1.xmp1p.msky130_fd_pr__pfet_01v8_lvt",
    "m2": "xdut.xlna1.xmn2p.msky130_fd_pr__nfet_01v8_lvt",
    "m3": "xdut.xlna1.xmp3p.msky130_fd_pr__pfet_01v8_lvt",
    "m4": "xdut.xlna1.xmn4p.msky130_fd_pr__nfet_01v8_lvt",
    "m5": "xdut.xlna2.xmp5p.msky130_fd_pr__pfet_01v8_lvt",
    "m6": "xdut.xlna2.xmn6p.msky130_fd_pr__nfet_01v8_lvt",
    "m7": "xdut.xlna2.xmp7p.msky130_fd_pr__pfet_01v8_lvt",
    "m8": "xdut.xlna2.xmn8p.msky130_fd_pr__nfet_01v8_lvt",
}

# DRAWN AMPLIFYING DEVICES
# model name, width, length, fingers, junction area and perimeter
DEVICE_SIZES = {
    "m1": ("pfet_01v8_lvt", 90, 0.35, 10, 13, 114),
    "m2": ("nfet_01v8_lvt", 30, 0.15, 4, 5.2, 41),
    "m3": ("pfet_01v8_lvt", 90, 0.35, 10, 13, 114),
    "m4": ("nfet_01v8_lvt", 30, 0.15, 4, 5.2, 41),
    "m5": ("pfet_01v8_lvt", 72, 0.35, 8, 10.44, 92.9),
    "m6": ("nfet_01v8_lvt", 24, 0.15, 4, 4.18, 35.3),
    "m7": ("pfet_01v8_lvt", 72, 0.35, 8, 10.44, 92.9),
    "m8": ("nfet_01v8_lvt", 24, 0.15, 4, 4.18, 35.3),
}

# FEEDBACK SWITCHES OF LNA2
# One switch of each kind stands for its string, whose widths are equal. fbn holds the NMOS
# switches (lower halves), fbp the PMOS ones.
SWITCHES = {
    "hn": "xdut.xlna2.xflp.xs0.xm.msky130_fd_pr__nfet_01v8",
    "hp": "xdut.xlna2.xfup.xs0.xm.msky130_fd_pr__pfet_01v8",
    "ln": "xdut.xlna2.xflp.xsl0.xm.msky130_fd_pr__nfet_01v8",
    "lp": "xdut.xlna2.xfup.xsl0.xm.msky130_fd_pr__pfet_01v8",
    "cn": "xdut.xlna2.xflp.xso.xm.msky130_fd_pr__nfet_01v8",
    "cp": "xdut.xlna2.xfup.xso.xm.msky130_fd_pr__pfet_01v8",
}

# DRAWN SIZES THE MODEL STANDS FOR
# The passives are simulated alone at their drawn sizes, so a netlist that departs from these
# sizes shows up as a gap between the model and the transistors.
RESISTORS = {
    "rf1": ("high", 0.35, 7.5),
    "rd2": ("high", 0.35, 9.5),
    "rh2": ("high", 0.35, 19),
    "rhl": ("high", 0.35, 138),
    "rload": ("high", 0.35, 7.07),
    "rbase_hi": ("high", 5.73, 8.6),
    "rseg_hi0": ("generic", 2, 2.9),
    "rseg_hi1": ("generic", 2, 4.8),
    "rseg_hi2": ("generic", 2, 7.9),
    "rseg_hi3": ("generic", 2, 13.9),
    "rseg_hi4": ("generic", 1, 12.4),
    "rseg_hi5": ("generic", 1, 23.4),
    "rbase_lo": ("high", 5.73, 1.4),
    "rseg_lo0": ("generic", 2, 1.2),
    "rseg_lo1": ("generic", 2, 1.85),
    "rseg_lo2": ("generic", 2, 3),
    "rseg_lo3": ("generic", 2, 5.2),
    "rseg_lo4": ("generic", 1, 4.5),
    "rseg_lo5": ("generic", 1, 8.4),
}
CAPACITORS = {
    "ccc1": 48,      # LNA1 cross-coupling
    "cco2": 50,      # LNA2 feedback coupling, each end
    "cx": 12,        # attenuator input unit, one per stage output
    "cser": 12,      # series unit, two per ladder stage
    "csh": 11,       # shunt at nodes 1 to 4
    "csh5": 11.25,   # shunt at node 5
    "cterm": 12.9,   # termination at node 5
    "cload": 10,     # load, each side
}


def passive_lines():
    lines = []
    for index, (name, (kind, width, length)) in enumerate(RESISTORS.items()):
        if kind == "high":
            lines.append("XR%d r%d 0 0 sky130_fd_pr__res_high_po w=%g l=%g\n" % (index, index, width, length))
        else:
            lines.append("XR%d r%d 0 sky130_fd_pr__res_generic_po w=%g l=%g\n" % (index, index, width, length))
        lines.append("VR%d r%d 0 dc 1\n" % (index, index))
    for index, (name, side) in enumerate(CAPACITORS.items()):
        lines.append("XC%d c%d 0 sky130_fd_pr__cap_mim_m3_1 w=%g l=%g\n" % (index, index, side, side))
        lines.append("VC%d c%d 0 dc 0 ac 1\n" % (index, index))
    # detector on the load, driven differentially about the bus's quarter-point level
    lines.append("XDET OUTP OUTN DET VDDD 0 bluvane_envdet output_detector=1\nVDDD VDDD 0 {vddd}\n"
                 "VDP OUTP 0 dc {vdd/4} ac 0.5\nVDN OUTN 0 dc {vdd/4} ac -0.5\n")
    lines.append(".control\nop\n")
    for index, name in enumerate(RESISTORS):
        lines.append("let value = -1/i(VR%d)\necho \"%s = $&value\"\n" % (index, name))
    lines.append("ac lin 1 %g %g\n" % (FREQ, FREQ))
    for index, name in enumerate(CAPACITORS):
        lines.append("let value = -imag(i(VC%d))/(2*pi*%g)\necho \"%s = $&value\"\n" % (index, FREQ, name))
    lines.append("let value = -imag(i(VDP))/(0.5*2*pi*%g)\necho \"det_c = $&value\"\n" % FREQ)
    lines.append("let value = -real(i(VDP))/0.5\necho \"det_g = $&value\"\n")
    lines.append(".endc\n")
    return "".join(lines)


def passives():
    """Resistance and capacitance of every drawn passive the model names, simulated alone at the corner."""
    log = run("model_passives", passive_lines())
    found = {name: values(log, name)[-1] for name in list(RESISTORS) + list(CAPACITORS) + ["det_c", "det_g"]}
    for name, value in found.items():
        if not value > 0:
            raise DeckError("passive %s simulates as %g" % (name, value))
    return found


# FEEDBACK SWITCHES ALONE
# Each kind of switch at its drawn width, its channel on its string's quarter point and its gate
# at the level shifter's on or off level. A 1 V AC drive on A with B held gives the transfer
# admittance: its real part is the on-conductance, its imaginary part the off capacitance, which
# takes in the bootstrapped gate.
SWITCH_KINDS = {
    "hn": ("nsw", 10), "ln": ("nsw", 20), "cn": ("nsw", 30),
    "hp": ("psw", 48), "lp": ("psw", 96), "cp": ("psw", 144),
}


def switch_lines():
    lines = []
    for key, (kind, width) in SWITCH_KINDS.items():
        channel = "{vdd/4}" if kind == "nsw" else "{3*vdd/4}"
        levels = {"on": "{3*vdd/4}", "off": "{vdd/4}"} if kind == "nsw" else {"on": "{vdd/4}", "off": "{3*vdd/4}"}
        rails = "VDD 0" if kind == "nsw" else "0"
        for state, gate in levels.items():
            name = "%s%s" % (key, state)
            lines.append("XS%s a%s b%s g%s %s bluvane_lna2_%s wsw=%d\n" % (name, name, name, name, rails, kind, width))
            lines.append("VA%s a%s 0 dc %s ac 1\nVB%s b%s 0 dc %s\nVG%s g%s 0 dc %s\n" % (
                name, name, channel, name, name, channel, name, name, gate))
    # attenuator taps at their drawn size, body on VQ1: tap 0 with its gate 0.88 of the way from VQ1
    # to VQ3, the others with theirs on VQ3
    for name, gate in (("TAP", "{0.69*vdd}"), ("TAPN", "{0.75*vdd}")):
        lines.append("X%s a%s g%s b%s b%s sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6\n"
                     "VA%s a%s 0 dc {vdd/4} ac 1\nVB%s b%s 0 dc {vdd/4}\nVG%s g%s 0 dc %s\n" % (
                         (name,) * 11 + (gate,)))
    # an off tap, gate on VQ1 and driven from the bus, couples to its node through the gate and channel
    lines.append("XTOFF dtoff gtoff stoff btoff sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6\n"
                 "VDTOFF dtoff 0 dc {vdd/4} ac 1\nVSTOFF stoff 0 dc {vdd/4}\nVGTOFF gtoff 0 dc {vdd/4}\n"
                 "VBTOFF btoff 0 dc {vdd/4}\n")
    lines.append("VDD VDD 0 {vdd}\n.control\nac lin 1 %g %g\n" % (FREQ, FREQ))
    lines.append("let value = 1/real(i(VBTAP))\necho \"ron_tap = $&value\"\n")
    lines.append("let value = 1/real(i(VBTAPN))\necho \"ron_tapn = $&value\"\n")
    lines.append("let value = (imag(i(VGTOFF)) + imag(i(VSTOFF)))/(2*pi*%g)\necho \"ctap_couple = $&value\"\n" % FREQ)
    for key in SWITCH_KINDS:
        lines.append("let value = 1/real(i(VB%son))\necho \"ron_%s = $&value\"\n" % (key, key))
        lines.append("let value = imag(i(VB%soff))/(2*pi*%g)\necho \"coff_%s = $&value\"\n" % (key, FREQ, key))
    lines.append(".endc\n")
    return "".join(lines)


def switches():
    """On-resistance and off capacitance of each kind of LNA2 feedback switch and of the taps, simulated alone."""
    log = run("model_switches", switch_lines())
    found = {name: values(log, name)[-1] for name in ("ron_tap", "ron_tapn", "ctap_couple")}
    if not found["ctap_couple"] > 0:
        raise DeckError("an off tap couples to its node by %g F" % found["ctap_couple"])
    for key in SWITCH_KINDS:
        for name in ("ron_" + key, "coff_" + key):
            found[name] = values(log, name)[-1]
            if not found[name] > 0:
                raise DeckError("switch %s simulates as %g" % (name, found[name]))
    return found


def device_ac_lines(bias):
    """Each amplifying device alone at its operating point, body on source as in the circuit, twice:
    AC on the gate and AC on the drain with the other terminals held.
    """
    lines = []
    for key, (model, width, length, fingers, area, perimeter) in DEVICE_SIZES.items():
        # BSIM4 prints a PMOS device's terminal voltages with the NMOS sign
        sign = -1.0 if model.startswith("pfet") else 1.0
        vgs, vds = (sign * bias["%s_%s" % (key, name)] for name in ("vgs", "vds"))
        for drive in "gd":
            name = "%s%s" % (key, drive)
            lines.append("X%s d%s g%s s%s s%s sky130_fd_pr__%s w=%g l=%g nf=%d ad=%g as=%g pd=%g ps=%g\n" % (
                name, name, name, name, name, model, width, length, fingers, area, area, perimeter, perimeter))
            lines.append("VS%s s%s 0 dc 1.65\n" % (name, name))
            lines.append("VG%s g%s 0 dc %.6f%s\n" % (name, name, 1.65 + vgs, " ac 1" if drive == "g" else ""))
            lines.append("VD%s d%s 0 dc %.6f%s\n" % (name, name, 1.65 + vds, " ac 1" if drive == "d" else ""))
    lines.append(".control\nac lin 1 %g %g\n" % (FREQ, FREQ))
    # ngspice gives a source's current from its positive node through it, so a current into the
    # device's terminal reads negative
    for key in DEVICE_SIZES:
        for label, current, drive in (("gm", "D", "g"), ("gds", "D", "d"), ("cg", "G", "g"), ("cgd", "G", "d")):
            part = "real" if label in ("gm", "gds") else "imag"
            scale = "" if part == "real" else "/(2*pi*%g)" % FREQ
            sign = "" if label == "cgd" else "-"
            lines.append("let value = %s%s(i(V%s%s%s))%s\necho \"%s_%s = $&value\"\n" % (
                sign, part, current, key, drive, scale, key, label))
        lines.append("let value = -imag(i(VD%sg))/(2*pi*%g)\necho \"%s_cdg = $&value\"\n" % (key, FREQ, key))
        lines.append("let value = -imag(i(VD%sd))/(2*pi*%g)\necho \"%s_cdd = $&value\"\n" % (key, FREQ, key))
    lines.append(".endc\n")
    return "".join(lines)


def devices(bias):
    """Small-signal admittances of each amplifying device at 600 MHz, as conductances and capacitances.

    gm and gds are the real parts of the drain current per gate and per drain volt, cdg and cdd their
    imaginary parts over omega; cg is the gate's capacitance in total and cgd its part to the drain.
    """
    log = run("model_devices", device_ac_lines(bias))
    found = {}
    for key in DEVICE_SIZES:
        for label in ("gm", "gds", "cdg", "cdd", "cg", "cgd"):
            found["%s_%s" % (key, label)] = values(log, "%s_%s" % (key, label))[-1]
        if not (found[key + "_gm"] > 0 and found[key + "_gds"] > 0 and found[key + "_cg"] > found[key + "_cgd"] > 0):
            raise DeckError("device %s simulates as %r" % (key, {k: v for k, v in found.items() if k.startswith(key)}))
    return found


def device_lines(prefix, names, fields):
    lines = []
    for key, path in names.items():
        for field in fields:
            lines.append("let value = @m.%s[%s]\necho \"%s_%s_%s = $&value\"\n" % (path, field, prefix, key, field))
    return "".join(lines)


def operating_point(tap):
    """Bias of the amplifying devices, the switches' well junctions and the taps' drain junction.

    The feedback networks are AC-coupled at both ends, so the operating point is the same for every
    segment word and mode.
    """
    body = [circuit(vddd="{vddd}"), state(63, False, 0, 63), ".control\nop\n",
            device_lines("dev", DEVICES, ("vgs", "vds")),
            device_lines("tap", {"zero": tap}, ("capbd",)),
            "".join("let value = @c.%s.cj[capacitance]\necho \"cj_%s = $&value\"\n" % (path.rsplit(".xm.", 1)[0], key)
                    for key, path in SWITCHES.items()), ".endc\n"]
    log = run("model_op", "".join(body))
    found = {}
    for key in DEVICES:
        for field in ("vgs", "vds"):
            found["%s_%s" % (key, field)] = values(log, "dev_%s_%s" % (key, field))[-1]
    # every tap, on or off, hangs on the bus by the same drain junction
    found["ctap_on"] = found["ctap_off"] = abs(values(log, "tap_zero_capbd")[-1])
    for key in SWITCHES:
        found["cj_%s" % key] = values(log, "cj_%s" % key)[-1]
    return found


# EXTRACTED ATTENUATOR
def attenuator_layout(netlist):
    """Extracted capacitances of the P-side ladder that the model names, and the tap-0 switch's name.

    A capacitor between neighbouring ladder nodes adds to their series pair (bridge), one between a
    node and the output bus couples them, one between a stage output and node 0 adds to that stage's Cx, one between a node and its own bootstrapped tap
    gate carries no signal, and every other one counts as a capacitor to ground. Each tap gate follows
    its node through the bootstrap capacitor, so what loads the gate loads the node. A schematic
    attenuator has none, so all of these come out zero.
    """
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise DeckError("cells netlist: %s" % error)
    body = re.search(r"^\.subckt bluvane_atten .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise DeckError("%s holds no bluvane_atten" % netlist)
    ladder = ["n%dp" % k for k in range(6)]
    found = {name: 0.0 for name in ["cpar%d" % k for k in range(6)] + ["cbridge%d" % k for k in range(5)]
             + ["cnodebus%d" % k for k in range(6)] + ["cxpar_u", "cxpar_l", "cstage_u", "cstage_l", "cbus"]}
    tap = None
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Cc" and len(fields) >= 4:
            ends = [item.lower() for item in fields[1:3]]
            value = spice_number(fields[3])
            if "outp" in ends and ends[ends.index("outp") - 1] in ladder:
                found["cnodebus%s" % ends[ends.index("outp") - 1][1]] += value
                continue
            for here, there in (ends, ends[::-1]):
                if here in ladder:
                    k = ladder.index(here)
                    if there in ladder and abs(ladder.index(there) - k) == 1:
                        if ladder.index(there) == k + 1:
                            found["cbridge%d" % k] += value
                    elif there in ("inup", "inlp") and k == 0:
                        found["cxpar_%s" % there[2]] += value
                    elif there != "gs%dp" % k:
                        found["cpar%d" % k] += value
                elif here == "outp":
                    found["cbus"] += value
                elif re.match(r"gs[0-5]p$", here) and there != "n%sp" % here[2]:
                    # a tap gate follows its node through the bootstrap capacitor
                    found["cpar%s" % here[2]] += value
                elif here in ("inup", "inlp") and there != "n0p":
                    found["cstage_%s" % here[2]] += value
        if fields[0][0] in "Xx" and len(fields) > 5 and "nfet" in line:
            terminals = [item.lower() for item in fields[1:4]]
            if terminals[1] == "gs0p" and set((terminals[0], terminals[2])) == {"outp", "n0p"}:
                tap = "xdut.xatt.%s.msky130_fd_pr__nfet_01v8" % fields[0].lower()
    if tap is None:
        raise DeckError("no tap-0 switch between OUTP and N0P in %s" % netlist)
    return found, tap


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    found = re.match(r"^([-+0-9.eE]+?)(meg|[tgkmunpf])?[a-z]*$", text.lower())
    if not found:
        raise DeckError("'%s' is not a SPICE number" % text)
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


# TRANSISTOR GAINS
def transistor_gains(words, low_words, hold):
    """AC gain at 600 MHz of the whole circuit for every trim code in both modes, and the calibrated code.

    The high-gain run also prints the detector levels of the calibration's AC copy, so the
    calibrated code costs no run of its own.
    """
    high, low, levels = [], [], []
    for mode, seg_words, segl_words in ((True, words, [hold] * 16), (False, words, low_words)):
        body = [circuit(vddd="{vddd}"), "VGP GP SC dc 0 ac 0.5\nVGN SC GN dc 0 ac 0.5\n"]
        if mode:
            body.append(trimsearch.reference_lines(0.5))
        body += [state(seg_words[8], mode, 0, segl_words[8]), AC_SHUNT, ".control\n"]
        for code in range(16):
            body += ["alterparam seg%d=%d\nalterparam segl%d=%d\n" % (
                bit, (seg_words[code] >> bit) & 1, bit, (segl_words[code] >> bit) & 1) for bit in range(6)]
            body.append("reset\nac lin 1 %g %g\n" % (FREQ, FREQ))
            body.append("let g = db(v(outp,outn)/v(inp,inn))\necho \"gain%d = $&g\"\n" % code)
            if mode:
                body.append(trimsearch.level_lines(code))
        body.append(".endc\n")
        log = run("model_gains_%s" % ("high" if mode else "low"), "".join(body))
        gains = [values(log, "gain%d" % code)[-1] for code in range(16)]
        if mode:
            high = gains
            levels = trimsearch.read_levels(log)
        else:
            low = gains
    return high, low, trimsearch.calibrated_code(levels), balance_gain(high, levels)


def balance_gain(gains, levels):
    """Pin-to-load gain at which the detector chain balances, interpolated where the level crosses 0 dB."""
    for code in range(15):
        if levels[code] <= 0.0 < levels[code + 1]:
            share = -levels[code] / (levels[code + 1] - levels[code])
            return gains[code] + share * (gains[code + 1] - gains[code])
    # outside the trim range the level's own offset from the gain stands in
    return sum(gain - level for gain, level in zip(gains, levels)) / len(gains)


# NOISE FIGURE AND IIP3 AT THE CALIBRATED CODE
def noise_figure(word):
    folder = os.environ["SIGNOFF_DIR"]
    body = [circuit(vddd="{vddd}"), "VGEN GP GN dc 0 ac 1\n", state(word, True, 0),
            ".control\nset filetype=binary\nnoise v(outp,outn) VGEN lin 1 %g %g\nwrite model_nf.raw noise1.all\n.endc\n"
            % (FREQ, FREQ)]
    run("model_nf", "".join(body))
    return nf.from_raw(os.path.join(folder, "model_nf.raw"), FREQ)[0]


def intercept(word):
    # bench/iip3.py shares its module name with tools/iip3.py, so it is loaded under another
    spec = importlib.util.spec_from_file_location("iip3_bench", os.path.join(HERE, "iip3.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.intercept("model_iip3", word, True, bench.LEVELS_DBM)


# MODEL RUN
def compile_model(folder):
    vvp = os.path.join(folder, "bluvane_model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp, MODEL,
                             os.path.join(ROOT, "model", "bluvane_model_sweep.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise DeckError("model does not compile: %s" % (result.stdout + result.stderr).strip())
    return vvp


def parameters(words, calibrated, hold, nf_db):
    """Every parameter of the model at this corner from the block runs, IIP3 aside."""
    layout, tap = attenuator_layout(environment()[2])
    params = passives()
    params.update(switches())
    params.update(operating_point(tap))
    params.update(devices(params))
    params["cwire"] = 10e-15   # the schematics' wire-load estimate on every stage output
    params.update(layout)
    params["nf_cal_db"] = nf_db
    params["cal_seg"] = words[calibrated]
    params["hold_segl"] = hold
    return params


def main():
    started = time.time()
    try:
        folder = environment()[0]
        words, low_words, hold = read_table()
        high, low, calibrated, balance = transistor_gains(words, low_words, hold)
        # The IIP3 transient is two thirds of the bench, so it runs beside the other decks
        with ThreadPoolExecutor(max_workers=1) as pool:
            iip3_run = pool.submit(intercept, words[calibrated])
            nf_db = noise_figure(words[calibrated])
            params = parameters(words, calibrated, hold, nf_db)
            params["iip3_cal_dbm"] = iip3_run.result()
        params["balance_gain_db"] = balance
        path = os.path.join(folder, "model_params.txt")
        modelcheck.write_params(path, params, "bluvane_model parameters at this corner, written by bench/model.py")
        points = [(words[code], hold, 1, 0, FREQ) for code in range(16)]
        points += [(words[code], low_words[code], 0, 0, FREQ) for code in range(16)]
        points.append((words[calibrated], hold, 1, 0, FREQ))
        figures = modelcheck.run_model(compile_model(folder), path, points)
        model = [item[0] for item in figures[:32]]
        error = modelcheck.gain_error(model, high + low)
    except (DeckError, MeasureError, ValueError, OSError) as error:
        fail(str(error))
    with open(os.path.join(folder, "model_gains.txt"), "w") as handle:
        handle.write("# code, high-gain model and transistors, low-gain model and transistors, dB at 600 MHz\n")
        for code in range(16):
            handle.write("%d %.4f %.4f %.4f %.4f\n" % (code, model[code], high[code], model[16 + code], low[code]))
    for code in range(16):
        print("trim code %2d: high gain %.3f dB (transistors %.3f), low gain %.3f dB (transistors %.3f)" % (
            code, model[code], high[code], model[16 + code], low[code]), file=sys.stderr)
    print("model bench took %.0f s" % (time.time() - started), file=sys.stderr)
    print("calibrated_code = %d" % calibrated)
    print("gain_error_db = %.3f" % error)
    print("nf_db = %.3f" % figures[32][1])
    print("iip3_dbm = %.3f" % figures[32][2])


if __name__ == "__main__":
    main()
