import argparse
import math
from dataclasses import dataclass, field

import numpy as np

import fourier
import rawfile
from report import MeasureError, figure, note, run

TONES_HZ = (400e6, 500e6)
FUNDAMENTAL_SLOPE = (1.0, 0.1)  # dB/dB, nominal and tolerance
IM3_SLOPE = (3.0, 0.3)
FLOOR_MARGIN_DB = 10.0
MINIMUM_LEVELS = 3  # two points always fit a line, so a third one tests the slope
DYNAMIC_RANGE_DB = 150.0  # below the tones by more than this, a product is taken as rounding, never distortion


class InterceptError(MeasureError):
    pass


@dataclass
class Spectrum:
    available_dbm: float
    fundamental_db: tuple  # at f1 and f2, dB of the output's peak volts
    im3_db: tuple  # at 2 f1 - f2 and 2 f2 - f1
    floor_db: float  # largest bin that no product of order three or less reaches

    @property
    def worse(self):
        return int(np.argmax(self.im3_db))

    def intercept_dbm(self, product=None):
        product = self.worse if product is None else product
        fundamental = sum(self.fundamental_db) / 2
        return self.available_dbm + (fundamental - self.im3_db[product]) / 2


@dataclass
class Result:
    iip3_dbm: float
    spectra: list
    fundamental_slope: float
    im3_slope: float
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def _db(value):
    return 20 * math.log10(value) if value > 0 else -400.0


def spectrum(time, output, available_dbm, t0, t1, tones=TONES_HZ):
    """Tone, IM3 and floor levels of one run, over whole periods of the tones' common period."""
    low, high = sorted(tones)
    base = math.gcd(int(round(low)), int(round(high)))
    if abs(low - round(low)) > 1e-3 or abs(high - round(high)) > 1e-3 or base < 1:
        raise InterceptError("tones must be whole numbers of hertz")
    start, stop, periods = fourier.whole_periods(base, t0, t1)
    if periods < 2:
        raise InterceptError(f"the window holds {periods} period of {1 / base:g} s; two or more leave room for a noise floor")

    # Every product of the two tones falls on a multiple of base, so the bins between measure the floor
    spacing = base / periods
    bins = np.arange(1, int(round(3 * high / spacing)) + 1)
    floor_bins = bins[bins % periods != 0] * spacing
    wanted = np.array([low, high, 2 * low - high, 2 * high - low])
    if np.any(wanted <= 0):
        raise InterceptError("an IM3 product falls at or below zero hertz")
    values = np.abs(fourier.phasors(time, output, np.concatenate((wanted, floor_bins)), start, stop, base=base))
    levels = [_db(value) for value in values]

    # Numerical errors that repeat every period land on the product bins too, so the floor also has a fixed part
    floor = max(max(levels[4:]), max(levels[0:2]) - DYNAMIC_RANGE_DB)
    return Spectrum(available_dbm, tuple(levels[0:2]), tuple(levels[2:4]), floor)


def _slope(inputs, outputs):
    return float(np.polyfit(inputs, outputs, 1)[0])


def intercept(spectra):
    """IIP3 from runs at three or more input levels, with the slope and floor checks applied.

    At each level IIP3 = P_avail + (P_fund - P_IM3) / 2, with P_fund the mean of the two tones in dB and
    P_IM3 the larger product, and the lowest value over the levels is kept.
    """
    if len(spectra) < MINIMUM_LEVELS:
        raise InterceptError(f"IIP3 needs runs at {MINIMUM_LEVELS} or more input levels")
    spectra = sorted(spectra, key=lambda item: item.available_dbm)
    inputs = [item.available_dbm for item in spectra]
    if inputs[-1] - inputs[0] < 1.0:
        raise InterceptError("input levels must span 1 dB or more for the slopes")

    # The worse product of the smallest input sets which IM3 is followed
    product = spectra[0].worse
    fundamental_slope = _slope(inputs, [sum(item.fundamental_db) / 2 for item in spectra])
    im3_slope = _slope(inputs, [item.im3_db[product] for item in spectra])
    failures = []
    for item in spectra:
        # the product whose slope is fitted is the one that must stand clear of the floor
        margin = item.im3_db[product] - item.floor_db
        if margin < FLOOR_MARGIN_DB:
            failures.append(f"IM3 at {item.available_dbm:g} dBm is at the numerical floor ({item.im3_db[product]:.1f} dB "
                            f"against a floor of {item.floor_db:.1f} dB, {FLOOR_MARGIN_DB:g} dB above it needed)")
    nominal, tolerance = FUNDAMENTAL_SLOPE
    if abs(fundamental_slope - nominal) > tolerance:
        failures.append(f"fundamental slope {fundamental_slope:.3f} dB/dB, not {nominal:g} +- {tolerance:g}")
    nominal, tolerance = IM3_SLOPE
    if abs(im3_slope - nominal) > tolerance:
        failures.append(f"IM3 slope {im3_slope:.3f} dB/dB, not {nominal:g} +- {tolerance:g}")
    value = min(item.intercept_dbm() for item in spectra)
    return Result(value, spectra, fundamental_slope, im3_slope, failures)


def from_raw(runs, output, t0, t1, tones=TONES_HZ):
    """runs: (available dBm per tone, raw path, plot or None) for each input level."""
    spectra = []
    for available_dbm, path, which in runs:
        plot = rawfile.load(path, which)
        if plot.is_complex:
            raise InterceptError(f"{path}: plot '{plot.name}' is not a transient")
        spectra.append(spectrum(plot.scale, plot.voltage(output), available_dbm, t0, t1, tones))
    return intercept(spectra)


# COMMAND LINE

def _runs(items):
    runs = []
    for words in items:
        if len(words) not in (2, 3):
            raise InterceptError("--run takes LEVEL_DBM RAW [PLOT]")
        try:
            level = float(words[0])
        except ValueError:
            raise InterceptError(f"--run level '{words[0]}' is not a number") from None
        runs.append((level, words[1], words[2] if len(words) == 3 else None))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-tone IIP3 from transient runs at three or more input levels.")
    parser.add_argument("--run", nargs="+", action="append", required=True, metavar="ITEM",
                        help="available power per tone in dBm, raw file, and optionally the plot")
    parser.add_argument("--out", required=True, help="output node or node pair")
    parser.add_argument("--t0", type=float, required=True)
    parser.add_argument("--t1", type=float, required=True)
    parser.add_argument("--tones", type=float, nargs=2, default=TONES_HZ)
    parser.add_argument("--name", required=True)
    arguments = parser.parse_args(argv)

    result = from_raw(_runs(arguments.run), arguments.out, arguments.t0, arguments.t1, tuple(arguments.tones))
    note(f"{arguments.name}: fundamental slope {result.fundamental_slope:.3f} dB/dB, "
         f"IM3 slope {result.im3_slope:.3f} dB/dB")
    for item in result.spectra:
        note(f"{arguments.name}: at {item.available_dbm:g} dBm, IIP3 {item.intercept_dbm():.2f} dBm, "
             f"IM3 {max(item.im3_db) - max(item.fundamental_db):.1f} dBc, floor {item.floor_db:.1f} dB")
    if not result.passed:
        raise InterceptError("no IIP3: " + "; ".join(result.failures))
    figure(arguments.name, result.iip3_dbm)


if __name__ == "__main__":
    run(main)
