import argparse
import os
import re
from dataclasses import dataclass

import numpy as np

import rawfile
from report import MeasureError, figure, note, run

PAIRS = ("vgs", "vds", "vgd")


class StressError(MeasureError):
    pass


@dataclass
class Transistor:
    element: str  # as ngspice lists it, m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def device(self):
        """The instance path of the netlist, xdut.x1.xm3."""
        if self.element.startswith("m.") and self.element.count(".") >= 2:
            return self.element[2:].rsplit(".", 1)[0]
        return self.element


@dataclass
class Record:
    value: float
    device: str
    pair: str
    time: float  # None for an operating point
    run: str

    def describe(self):
        when = "at the operating point" if self.time is None else f"at {self.time:.6g} s"
        return f"{self.device} |{self.pair}| {self.value:.4f} V {when} in {self.run}"


def read_listing(path):
    """MOS elements of the text that 'listing e' wrote."""
    if not os.path.isfile(path):
        raise StressError(f"{path}: no such listing")
    with open(path, encoding="latin-1") as handle:
        lines = handle.read().splitlines()
    numbered = 0
    transistors = []
    for line in lines:
        match = re.match(r"\s*\d+\s*:\s*(.*)", line)
        if not match:
            continue
        numbered += 1
        words = match.group(1).split()
        if not words or not words[0].lower().startswith("m"):
            continue
        if len(words) < 6:
            raise StressError(f"{path}: MOS line too short: '{match.group(1)[:80]}'")
        transistors.append(Transistor(*(word.lower() for word in words[:5])))
    if not numbered:
        raise StressError(f"{path}: not the output of 'listing e' (no numbered line)")
    if not transistors:
        raise StressError(f"{path}: the listing holds no MOS element")
    return transistors


def _magnitudes(transistors, plot, run_label):
    """(transistor, pair, |voltage| over the plot) for every terminal pair of every transistor.

    Node voltages are read once each; a node missing from the plot fails.
    """
    nodes = {}

    def voltage(name, transistor):
        if name not in nodes:
            if not plot.has(name) and name not in rawfile.GROUND:
                raise StressError(f"{run_label}: node {name} of {transistor.device} is not in plot '{plot.name}'")
            nodes[name] = plot.node(name)
        return nodes[name]

    for transistor in transistors:
        drain = voltage(transistor.drain, transistor)
        gate = voltage(transistor.gate, transistor)
        source = voltage(transistor.source, transistor)
        for pair, difference in zip(PAIRS, (gate - source, drain - source, gate - drain)):
            yield transistor, pair, np.abs(difference)


def worst_in_plot(transistors, plot, run_label):
    """The largest |Vgs|, |Vds| or |Vgd| of any transistor at any point of one plot."""
    if plot.is_complex:
        raise StressError(f"{run_label}: plot '{plot.name}' is an AC run, not a transient or operating point")
    best = None
    for transistor, pair, magnitude in _magnitudes(transistors, plot, run_label):
        index = int(np.argmax(magnitude))
        if best is None or magnitude[index] > best[0]:
            best = (float(magnitude[index]), transistor.device, pair, index)
    value, device, pair, index = best
    timed = plot.names[0].lower() == "time"
    return Record(value, device, pair, float(plot.scale[index]) if timed else None, run_label)


def envelope(transistors, plot, run_label):
    """The largest |Vgs|, |Vds| or |Vgd| over every transistor at each point of one transient."""
    if plot.is_complex or plot.names[0].lower() != "time":
        raise StressError(f"{run_label}: plot '{plot.name}' is not a transient")
    if not transistors:
        raise StressError(f"{run_label}: no transistor to scan")
    largest = None
    for _, _, magnitude in _magnitudes(transistors, plot, run_label):
        largest = magnitude if largest is None else np.maximum(largest, magnitude)
    return np.asarray(plot.scale, dtype=float), largest


def block_of(device):
    """The instance directly under the top one that holds DEVICE (xdut.xlna1 for xdut.xlna1.xm4); the top one for its own devices."""
    parts = device.split(".")
    return ".".join(parts[:2]) if len(parts) > 2 else parts[0]


def block_envelopes(transistors, plot, run_label):
    """The time scale and, for each block, the largest |Vgs|, |Vds| or |Vgd| of its transistors at each point."""
    if plot.is_complex or plot.names[0].lower() != "time":
        raise StressError(f"{run_label}: plot '{plot.name}' is not a transient")
    if not transistors:
        raise StressError(f"{run_label}: no transistor to scan")
    envelopes = {}
    for transistor, _, magnitude in _magnitudes(transistors, plot, run_label):
        block = block_of(transistor.device)
        envelopes[block] = magnitude if block not in envelopes else np.maximum(envelopes[block], magnitude)
    return np.asarray(plot.scale, dtype=float), envelopes


def worst_by_block(transistors, plot, run_label):
    """The worst record of each block (block_of) over one plot."""
    if plot.is_complex:
        raise StressError(f"{run_label}: plot '{plot.name}' is an AC run, not a transient or operating point")
    found = {}
    for transistor, pair, magnitude in _magnitudes(transistors, plot, run_label):
        index = int(np.argmax(magnitude))
        block = block_of(transistor.device)
        if block not in found or magnitude[index] > found[block][0]:
            found[block] = (float(magnitude[index]), transistor.device, pair, index)
    if not found:
        raise StressError(f"{run_label}: no transistor to scan")
    timed = plot.names[0].lower() == "time"
    return {block: Record(value, device, pair, float(plot.scale[index]) if timed else None, run_label)
            for block, (value, device, pair, index) in found.items()}


def merge_blocks(tables):
    """The worst record of each block over several worst_by_block tables; on a tie the first one stands."""
    merged = {}
    for table in tables:
        for block, record in table.items():
            if block not in merged or record.value > merged[block].value:
                merged[block] = record
    if not merged:
        raise StressError("no run to take the block worsts of")
    return merged


def block_lines(name, table):
    """One log line a block, sorted by block, that tools/stress_table.py reads back."""
    return [f"{name} block {block}: {table[block].describe()}" for block in sorted(table)]


def period_peaks(time, values, period):
    """Peak of VALUES in each whole period from time zero; a part period at the end is left out."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not period > 0:
        raise StressError(f"period {period} s is not positive")
    if time.size != values.size or time.size < 2:
        raise StressError(f"{values.size} values against {time.size} times")
    count = int(np.floor(time[-1] / period * (1 + 1e-9)))
    if count < 2:
        raise StressError(f"the run holds {count} whole period of {period:g} s; two or more are needed")
    peaks = []
    for index in range(count):
        inside = (time >= index * period) & (time <= (index + 1) * period)
        if not inside.any():
            raise StressError(f"no point in period {index + 1}")
        peaks.append(float(values[inside].max()))
    return peaks


def settled(peaks, tolerance):
    """True once the last period's peak differs from the one before by less than TOLERANCE."""
    if len(peaks) < 2:
        raise StressError("settling needs two or more period peaks")
    return abs(peaks[-1] - peaks[-2]) < tolerance


def growing(peaks, tolerance):
    """True while the last period's peak lies TOLERANCE or more above the one before."""
    if len(peaks) < 2:
        raise StressError("growth needs two or more period peaks")
    return peaks[-1] - peaks[-2] >= tolerance


def overtaking(block_peaks, worst, tolerance, horizon):
    """Blocks whose period peak still grows by TOLERANCE or more and, at that rate for HORIZON more periods, would reach WORST.

    A settling peak grows ever more slowly, so its rate held constant bounds where it can go.
    """
    if horizon <= 0:
        raise StressError(f"horizon of {horizon} periods is not positive")
    found = []
    for name, peaks in block_peaks.items():
        if growing(peaks, tolerance) and peaks[-1] + horizon * (peaks[-1] - peaks[-2]) >= worst:
            found.append(name)
    return sorted(found)


def worst_of(records):
    """The worst record; on a tie the first one stands."""
    records = list(records)
    if not records:
        raise StressError("no run to take the worst of")
    worst = records[0]
    for record in records[1:]:
        if record.value > worst.value:
            worst = record
    return worst


def within(transistors, prefixes):
    """The transistors under any of the instance paths PREFIXES (xdut.xcomp takes xdut.xcomp.*)."""
    if not prefixes:
        return transistors
    chosen = []
    for prefix in prefixes:
        key = prefix.lower().rstrip(".")
        found = [item for item in transistors if item.device == key or item.device.startswith(key + ".")]
        if not found:
            raise StressError(f"no MOS device under {prefix}")
        chosen += [item for item in found if item not in chosen]
    return chosen


def labelled_plots(raws, which=None):
    """(plot, label) for every plot of the raw files, or for the plot WHICH of each."""
    for path in raws:
        plots = rawfile.read(path)
        chosen = [rawfile.select(plots, which, path)] if which is not None else plots
        for plot in chosen:
            yield plot, f"{os.path.basename(path)} plot {plots.index(plot)}"


def from_files(listing, raws, which=None, prefixes=None):
    transistors = within(read_listing(listing), prefixes)
    return worst_of(worst_in_plot(transistors, plot, label) for plot, label in labelled_plots(raws, which))


def blocks_from_files(listing, raws, which=None, prefixes=None):
    transistors = within(read_listing(listing), prefixes)
    return merge_blocks(worst_by_block(transistors, plot, label) for plot, label in labelled_plots(raws, which))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest terminal voltage of any MOS device over one or more runs.")
    parser.add_argument("--listing", required=True, help="output of 'listing e'")
    parser.add_argument("--raw", action="append", required=True, help="raw file with every node (repeat for more runs)")
    parser.add_argument("--plot", help="only this plot of each raw file (default: every plot)")
    parser.add_argument("--within", action="append", help="only devices under this instance path (repeat for more)")
    parser.add_argument("--name", required=True)
    parser.add_argument("--blocks", action="store_true", help="also note the worst device of each block")
    arguments = parser.parse_args(argv)
    worst = from_files(arguments.listing, arguments.raw, arguments.plot, arguments.within)
    if arguments.blocks:
        for line in block_lines(arguments.name, blocks_from_files(arguments.listing, arguments.raw, arguments.plot,
                                                                  arguments.within)):
            note(line)
    note(f"{arguments.name}: {worst.describe()}")
    figure(arguments.name, worst.value)


if __name__ == "__main__":
    run(main)
