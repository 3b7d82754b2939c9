import argparse
import math

import numpy as np

import rawfile
from report import MeasureError, figure, run

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 75.0


class NoiseFigureError(MeasureError):
    pass


def noise_figure_db(input_density, source_ohms=SOURCE_OHMS, kelvin=REFERENCE_KELVIN):
    """NF from the input-referred noise density (V/sqrt(Hz)) of a run with a noiseless source resistance."""
    if not math.isfinite(input_density) or input_density < 0:
        raise NoiseFigureError(f"input-referred noise {input_density} V/sqrt(Hz) is not usable")
    factor = 1 + input_density ** 2 / (4 * BOLTZMANN * kelvin * source_ohms)
    return 10 * math.log10(factor)


def density_at(freqs, densities, freq):
    """Noise density at freq, by linear interpolation of the power density in log frequency."""
    freqs = np.asarray(freqs, dtype=float)
    densities = np.asarray(densities, dtype=float)
    close = np.flatnonzero(np.abs(freqs - freq) <= 1e-6 * freq)
    if close.size:
        return float(densities[close[0]])
    order = np.argsort(freqs)
    freqs, densities = freqs[order], densities[order]
    if freqs.size < 2 or not freqs[0] < freq < freqs[-1]:
        raise NoiseFigureError(f"{freq:g} Hz lies outside the noise run ({freqs[0]:g} to {freqs[-1]:g} Hz)")
    power = np.interp(math.log(freq), np.log(freqs), densities ** 2)
    return float(math.sqrt(power))


def _spectrum(path, which):
    plot = rawfile.load(path, which)
    if plot.is_complex or not plot.has("inoise_spectrum"):
        raise NoiseFigureError(f"{path}: plot '{plot.name}' has no inoise_spectrum; write the noise1 plot")
    if plot.names[0].lower() != "frequency":
        raise NoiseFigureError(f"{path}: plot '{plot.name}' has no frequency scale")
    return plot.scale, plot.vector("inoise_spectrum")


def from_raw(path, freq, source_ohms=SOURCE_OHMS, kelvin=REFERENCE_KELVIN, which="noise spectral"):
    density = density_at(*_spectrum(path, which), freq)
    return noise_figure_db(density, source_ohms, kelvin), density


def band_worst(path, low, high, source_ohms=SOURCE_OHMS, kelvin=REFERENCE_KELVIN, which="noise spectral"):
    """Largest NF and its frequency over [low, high], at the run's points and both band edges."""
    if not 0 < low < high:
        raise NoiseFigureError(f"band {low:g} to {high:g} Hz is empty")
    freqs, densities = _spectrum(path, which)
    inside = [float(freq) for freq in freqs if low < freq < high]
    worst = None
    for freq in [low] + inside + [high]:
        value = noise_figure_db(density_at(freqs, densities, freq), source_ohms, kelvin)
        if worst is None or value > worst[0]:
            worst = (value, freq)
    return worst


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise figure from an ngspice .noise run with noiseless source resistors.")
    parser.add_argument("--raw", required=True)
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--source-ohms", type=float, default=SOURCE_OHMS, help="differential source resistance")
    parser.add_argument("--name", required=True)
    parser.add_argument("--plot", default="noise spectral")
    arguments = parser.parse_args(argv)
    value, _ = from_raw(arguments.raw, arguments.freq, arguments.source_ohms, which=arguments.plot)
    figure(arguments.name, value)


if __name__ == "__main__":
    run(main)
