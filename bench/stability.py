import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "common"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
from deck import ROOT, DeckError, fail, run  # noqa: E402
from top import state, trim_table  # noqa: E402
import phase_margin  # noqa: E402
import rawfile  # noqa: E402
from report import MeasureError, figure  # noqa: E402

TOP = os.path.join(ROOT, "build", "xschem", "bluvane_top.spice")
COMMON = os.path.join(ROOT, "bench", "common", "top.sp")
TOP_CELL = "bluvane_top"
SWEEP = "ac dec 20 1e6 20e9"
LNA1_CODES = (0, 8, 15)  # trim codes at which the first stage is checked as well

# FEEDBACK LOOPS
# Stage: cell and, for each half, the P and N loops as (feedback element, node it drives).
LOOPS = {
    "lna1": ("bluvane_lna1", {
        "upper": (("XRFUP", "GUP"), ("XRFUN", "GUN")),
        "lower": (("XRFLP", "GLP"), ("XRFLN", "GLN")),
    }),
    "lna2": ("bluvane_lna2", {
        "upper": (("XFUP", "INUP"), ("XFUN", "INUN")),
        "lower": (("XFLP", "INLP"), ("XFLN", "INLN")),
    }),
}
EXCITATIONS = (("dm", -1), ("cm", 1))  # sign of the N probe


# NETLIST CARDS

def cards(text):
    joined = []
    last = None
    for line in text.splitlines():
        if line.lstrip().startswith("+"):
            if last is None:
                raise DeckError("netlist starts with a continuation line")
            joined[last] += " " + line.lstrip()[1:].strip()
            continue
        joined.append(line.rstrip())
        if not is_comment(line):
            last = len(joined) - 1
    return joined


def is_comment(card):
    stripped = card.strip()
    return not stripped or stripped.startswith("*")


def positional(card):
    """Name, nodes and model of a card, then its parameters."""
    tokens = card.split()
    if "=" in tokens:
        raise DeckError("cannot read spaced parameters in '%s'" % card[:60])
    count = next((index for index, token in enumerate(tokens) if "=" in token or token.lower() == "params:"),
                 len(tokens))
    return tokens[:count], tokens[count:]


def definition(deck, cell):
    found = [index for index, card in enumerate(deck)
             if re.match(r"\s*\.subckt\s+%s(\s|$)" % re.escape(cell), card, re.I)]
    if len(found) != 1:
        raise DeckError("netlist holds %d definitions of %s, expected one" % (len(found), cell))
    for stop in range(found[0] + 1, len(deck)):
        if re.match(r"\s*\.ends\b", deck[stop], re.I):
            return found[0], stop
    raise DeckError("definition of %s has no .ends" % cell)


def instances(deck, cell):
    found = []
    for index, card in enumerate(deck):
        if is_comment(card) or card.lstrip()[0] not in "xX":
            continue
        head, _ = positional(card)
        if head[-1].lower() == cell.lower():
            found.append(index)
    return found


def scope(deck, index):
    """Cards of the definition holding card INDEX, or every card outside the definitions."""
    outside = []
    inside = None
    for number, card in enumerate(deck):
        if re.match(r"\s*\.subckt\b", card, re.I):
            inside = []
        if inside is None:
            outside.append(number)
            continue
        inside.append(number)
        if re.match(r"\s*\.ends\b", card, re.I):
            if index in inside:
                return [deck[number] for number in inside]
            inside = None
    return [deck[number] for number in outside]


def used(deck, name):
    return any(name.lower() in (token.lower() for token in card.split()) for card in deck if not is_comment(card))


# PROBE INSERTION

def open_loop(deck, cell, element, node):
    """Move ELEMENT's terminal on NODE to a new node NODE_FB inside CELL; returns the new node."""
    start, stop = definition(deck, cell)
    found = [index for index in range(start + 1, stop)
             if not is_comment(deck[index]) and deck[index].split()[0].lower() == element.lower()]
    if len(found) != 1:
        raise DeckError("%s holds %d elements named %s, expected one" % (cell, len(found), element))
    head, rest = positional(deck[found[0]])
    terminals = head[1:-1] if head[0][0] in "xX" else head[1:]
    matches = [index + 1 for index, terminal in enumerate(terminals) if terminal.lower() == node.lower()]
    if len(matches) != 1:
        raise DeckError("%s in %s has %d terminals on %s, expected one" % (element, cell, len(matches), node))
    opened = node + "_FB"
    if used(deck[start:stop + 1], opened):
        raise DeckError("%s already uses the node %s" % (cell, opened))
    head[matches[0]] = opened
    deck[found[0]] = " ".join(head + rest)
    return opened


def expose(deck, cell, nodes, names):
    """Bring NODES of CELL out to the level above; returns the nets they land on there.

    A node that is not a port yet becomes one and is wired to a new net from NAMES in the only instance
    of CELL. A port keeps the net its instance gives it.
    """
    index, _ = definition(deck, cell)
    head, rest = positional(deck[index])
    ports = [port.lower() for port in head[2:]]
    users = instances(deck, cell)
    if len(users) != 1:
        raise DeckError("netlist holds %d instances of %s, expected one" % (len(users), cell))
    instance, parameters = positional(deck[users[0]])
    connections = instance[1:-1]
    if len(connections) != len(ports):
        raise DeckError("%s has %d ports and its instance %d nodes" % (cell, len(ports), len(connections)))

    added = [(node, name) for node, name in zip(nodes, names) if node.lower() not in ports]
    parent = scope(deck, users[0])
    for _, name in added:
        if used(parent, name):
            raise DeckError("the level above %s already uses the net %s" % (cell, name))
    deck[index] = " ".join(head + [node for node, _ in added] + rest)
    deck[users[0]] = " ".join(instance[:-1] + [name for _, name in added] + instance[-1:] + parameters)
    return [connections[ports.index(node.lower())] if node.lower() in ports else name
            for node, name in zip(nodes, names)]


def probed(netlist, top, bench, loops=LOOPS, top_cell=TOP_CELL):
    """Open every loop and bring both ends of each opening out to the bench.

    Takes the cells, the top level and the bench as text and returns them edited, with the probe's
    (x, y) node pairs for each (stage, half), P side first and x on the feedback element.
    """
    parts = [cards(netlist), cards(top), cards(bench)]
    deck = parts[0] + parts[1] + parts[2]
    probes = {}
    for stage, (cell, halves) in loops.items():
        for half, sides in halves.items():
            pairs = []
            for element, node in sides:
                opened = open_loop(deck, cell, element, node)
                base = "%s_%s" % (stage, node.lower())
                inner = expose(deck, cell, [opened, node], [base + "_fb", base])
                pairs.append(tuple(expose(deck, top_cell, inner, [base + "_fb", base])))
            probes[(stage, half)] = pairs
    first, second = len(parts[0]), len(parts[0]) + len(parts[1])
    texts = ["\n".join(part) + "\n" for part in (deck[:first], deck[first:second], deck[second:])]
    return texts, probes


# AC RUNS

def sources(probes):
    return [pair for pairs in probes.values() for pair in pairs]


def cases(probes, stages, excitations=EXCITATIONS):
    """Every (stage, half, excitation) of STAGES with its signed probes."""
    found = []
    for (stage, half), pairs in probes.items():
        if stage in stages:
            for excitation, sign in excitations:
                found.append(((stage, half, excitation), list(zip(pairs, (1, sign)))))
    return found


def probe_cards(probes):
    lines = []
    for number, (x, y) in enumerate(sources(probes)):
        lines.append("Vtian%d %s %s dc 0 ac 0" % (number, x, y))
        lines.append("Itian%d 0 %s dc 0 ac 0" % (number, x))
    return lines


def control(probes, states, raw, sweep=SWEEP, excitations=EXCITATIONS):
    """Control block with one AC run for each injection of every case in every state.

    STATES holds (label, parameters, stages), the first state's parameters being those of the netlist.
    Returns the lines and the key of each plot written to RAW.
    """
    everything = sources(probes)
    lines = [".control", "set filetype=binary", "set appendwrite"]
    keys = []
    for number, (label, parameters, stages) in enumerate(states):
        if number:
            lines += ["alterparam %s=%s" % item for item in sorted(parameters.items())]
            lines.append("reset")
        for key, signed in cases(probes, stages, excitations):
            active = dict(signed)
            vectors = " ".join("v(%s) i(vtian%d)" % (pair[0], everything.index(pair)) for pair, _ in signed)
            for injection in ("voltage", "current"):
                for index, pair in enumerate(everything):
                    sign = active.get(pair, 0)
                    lines.append("alter @vtian%d[acmag] = %d" % (index, sign if injection == "voltage" else 0))
                    lines.append("alter @itian%d[acmag] = %d" % (index, sign if injection == "current" else 0))
                lines += [sweep, "write %s %s" % (raw, vectors), "destroy all"]
                keys.append((label,) + key + (injection,))
    lines.append(".endc")
    return lines, keys


def loop_margins(plots, keys, probes, excitations=EXCITATIONS):
    """Phase margin and unity-gain frequency by (state, stage, half, excitation)."""
    if len(plots) != len(keys):
        raise DeckError("raw file holds %d plots, %d expected" % (len(plots), len(keys)))
    everything = sources(probes)
    runs = {}
    for plot, key in zip(plots, keys):
        label, stage, half, excitation, injection = key
        if not plot.name.lower().startswith("ac"):
            raise DeckError("plot for %s is '%s', not an AC analysis" % (" ".join(key), plot.name))
        signed = list(zip(probes[(stage, half)], (1, dict(excitations)[excitation])))
        voltage = sum(sign * plot.vector("v(%s)" % pair[0]) for pair, sign in signed) / len(signed)
        current = sum(sign * plot.vector("i(vtian%d)" % everything.index(pair)) for pair, sign in signed) / len(signed)
        runs.setdefault(key[:4], {})[injection] = (plot.scale, voltage, current)

    margins = {}
    for key, pair in runs.items():
        freqs, v_voltage, i_voltage = pair["voltage"]
        other, v_current, i_current = pair["current"]
        if freqs.shape != other.shape or not np.allclose(freqs, other):
            raise DeckError("the two injections of %s have different sweeps" % " ".join(key))
        loop = phase_margin.tian(v_voltage, i_voltage, v_current, i_current)
        margins[key] = phase_margin.margin(freqs, loop)
    return margins


def nodesets(listing):
    """.nodeset cards for every circuit node of an operating point printed by 'print allv'.

    Device-internal nodes (names with '#') are left out; any other line that is not
    'node = number' fails.
    """
    cards = []
    for line in listing.splitlines():
        if not line.strip():
            continue
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise DeckError("unreadable operating-point line: %r" % line)
        node, value = match.groups()
        if "#" in node:
            continue
        try:
            number = float(value)
        except ValueError:
            raise DeckError("operating-point value of %s is not a number: %r" % (node, value))
        if not np.isfinite(number):
            raise DeckError("operating-point value of %s is %s" % (node, value))
        cards.append(".nodeset v(%s)=%.10g" % (node, number))
    if not cards:
        raise DeckError("the operating point lists no node voltage")
    return cards


def simulate(name, netlist, bench, probes, states, sweep=SWEEP, excitations=EXCITATIONS):
    """Run the probed circuit through every state in one ngspice process and return the margins."""
    folder = os.environ["SIGNOFF_DIR"]
    raw = name + ".raw"
    listing = name + "_op.txt"
    for old in (raw, listing):
        if os.path.exists(os.path.join(folder, old)):
            os.remove(os.path.join(folder, old))
    lines, keys = control(probes, states, raw, sweep, excitations)
    body = "".join(".param %s=%s\n" % item for item in sorted(states[0][1].items())) + bench
    # Every AC run solves its operating point from scratch. At slow_cold and fast_hot that took
    # true gmin stepping, about 20 s a run; from nodesets at the first state's operating point,
    # solved once here, Newton converges at once in every state.
    body += ".option itl1=400 klu\n" + "\n".join(probe_cards(probes)) + "\n"
    run(name + "_op", body + ".control\nop\nprint allv > %s\n.endc\n" % listing, netlist=netlist)
    try:
        with open(os.path.join(folder, listing)) as handle:
            cards = nodesets(handle.read())
    except OSError as error:
        raise DeckError("operating point of %s: %s" % (name, error.strerror or error))
    body += "\n".join(cards + lines) + "\n"
    run(name, body, netlist=netlist)
    return loop_margins(rawfile.read(os.path.join(folder, raw)), keys, probes, excitations)


# WORST LOOP

def worst(margins):
    """Name and value of the smallest phase margin."""
    if not margins:
        raise MeasureError("no loop was measured")
    for name, value in margins.items():
        if not np.isfinite(value):
            raise MeasureError("phase margin of %s is %s" % (name, value))
    name = min(margins, key=lambda item: (margins[item], item))
    return name, margins[name]


# SINGLE-ENDED LOOPS

SINGLE = (("se", 1),)  # one probe a loop


def single_ended(name, loops, sweep):
    """Margins of the single-ended LOOPS of the whole circuit at the reset trim code.

    Every margin goes to margins.txt in the run folder, in degrees with the unity-gain frequency in MHz;
    returns the name and value of the smallest.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    cells, top, bench = netlists()
    words = trim_table()
    texts, probes = probed(cells, top, bench, loops)
    copy = os.path.join(folder, name + "_netlist.spice")
    with open(copy, "w") as handle:
        handle.write(texts[0] + texts[1])
    # these loops do not see the trim, so the reset code stands for every state
    states = [("high_8", parameters(words[8], True), tuple(loops))]
    margins = simulate(name, copy, texts[2], probes, states, sweep, SINGLE)
    with open(os.path.join(folder, "margins.txt"), "w") as handle:
        for key in sorted(margins):
            value, unity = margins[key]
            handle.write("%s %.2f %.3f\n" % (" ".join(key), value, (unity or 0.0) / 1e6))
    return worst({" ".join(key): value for key, (value, _) in margins.items()})


def single_ended_bench(name, loops, sweep, what):
    """A bench of single-ended loops: prints the worst of them as the figure pm_deg."""
    try:
        found, value = single_ended(name, loops, sweep)
        print("worst %s: %s, %.1f deg" % (what, found, value), file=sys.stderr)
        figure("pm_deg", value)
    except (DeckError, MeasureError, OSError) as error:
        fail(str(error))


# BENCH

def parameters(word, high_gain):
    found = {}
    for line in state(word, high_gain).splitlines():
        name, _, value = line.split()[1].partition("=")
        found[name] = value
    return found


def netlists():
    """Cells, top level and bench of the whole circuit as text, ready for probed()."""
    folder = os.environ.get("SIGNOFF_DIR")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not netlist:
        raise DeckError("not run by signoff: SIGNOFF_DIR or SIGNOFF_NETLIST unset")
    with open(netlist) as handle:
        cells = handle.read()
    try:
        with open(TOP) as handle:
            top = handle.read()
    except OSError as error:
        raise DeckError("top-level netlist: %s (run make first)" % error)
    with open(COMMON) as handle:
        bench, count = re.subn(r"^\.include\s+build/xschem/bluvane_top\.spice[ \t]*\n", "", handle.read(),
                               flags=re.M)
    if count != 1:
        raise DeckError("%s does not include the top-level netlist on a line of its own" % COMMON)
    bench += "VDD VDD 0 {vdd}\nVDDD VDDD 0 {vddd}\nVGP GP SC dc 0 ac 0\nVGN SC GN dc 0 ac 0\n"
    return cells, top, bench


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        cells, top, bench = netlists()
        words = trim_table()
        texts, probes = probed(cells, top, bench)
        copy = os.path.join(folder, "stability_netlist.spice")
        with open(copy, "w") as handle:
            handle.write(texts[0] + texts[1])

        # the two modes run side by side, one ngspice process each
        def one(high_gain):
            mode = "high" if high_gain else "low"
            states = [("%s_%d" % (mode, code), parameters(word, high_gain),
                       ("lna1", "lna2") if code in LNA1_CODES else ("lna2",))
                      for code, word in enumerate(words)]
            return simulate("stability_" + mode, copy, texts[2], probes, states)

        margins = {}
        with ThreadPoolExecutor(max_workers=2) as pool:
            for found in pool.map(one, (True, False)):
                margins.update(found)

        with open(os.path.join(folder, "margins.txt"), "w") as handle:
            for key in sorted(margins):
                value, unity = margins[key]
                handle.write("%s %.2f %.1f\n" % (" ".join(key), value, (unity or 0.0) / 1e6))
        found = [(stage,) + worst({" ".join(key): value for key, (value, _) in margins.items() if key[1] == stage})
                 for stage in LOOPS]
        for stage, name, value in found:
            print("worst %s loop: %s, %.1f deg" % (stage, name, value), file=sys.stderr)
            figure("%s_pm_deg" % stage, value)
    except (DeckError, MeasureError, OSError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
