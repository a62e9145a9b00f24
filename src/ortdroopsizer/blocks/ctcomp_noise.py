"""Droop comparator noise."""

import math
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from .. import engine
from ..netlist import render
from . import ctcomp_benches

# Noise band and grid
START_HZ = 1e3
STOP_HZ = 1e11
POINTS_PER_DECADE = 20

# Reported densities, on grid points
DENSITIES_HZ = {"1khz": 1e3, "100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7, "100mhz": 1e8}

# Output noise allowed above the band
# The output density falls as 1/f there, so that part is its square times STOP_HZ.
TAIL_SHARE = 0.01

# Smallest 1/f share kept
FLICKER_SHARE = 0.01

# Sampling margin over the passband
NYQUIST_MARGIN = 10

# First-stage outputs
OUTPUT_P = "xdut.out_1p"
OUTPUT_N = "xdut.out_1n"

# Noise deck figures
NOISE_FIGURES = ["trip_mv", "found_trip_mv", "bias_v", "input_rms_uv", "output_rms_uv", "gain",
                 "passband_hz", "floor_nv", "low_density_nv", "top_density_nv",
                 *(f"input_density_{label}_nv" for label in DENSITIES_HZ)]

# Transient deck figures
TRANSIENT_FIGURES = ["output_mean_uv", "output_rms_uv", "points"]


class NoiseError(RuntimeError):
    """A noise deck that did not run, or whose output cannot be read in full."""


@dataclass(frozen=True)
class Noise:
    """Input-referred noise of the comparator at its trip point, from one noise deck.

    Densities are in nV/sqrt(Hz), integrals in uV RMS over START_HZ to STOP_HZ, gain is the
    first stage's differential gain at START_HZ and passband_hz the first grid frequency where it
    has fallen by 3 dB. floor_nv is the thermal floor of the input-referred density inside that
    passband, flicker_v2 the 1/f coefficient above it (density squared times frequency), and
    white_band_hz the band that would hold the input-referred power less its 1/f part at the
    floor's density.
    """

    trip_mv: float
    bias_v: float
    input_rms_uv: float
    output_rms_uv: float
    gain: float
    passband_hz: float
    floor_nv: float
    flicker_v2: float
    white_band_hz: float
    top_density_nv: float
    densities_nv: dict


@dataclass(frozen=True)
class Source:
    """A trnoise source line and the figures behind it."""

    line: str
    amplitude_v: float
    sample_s: float
    flicker_amplitude: float
    flicker_share: float
    note: str


def sizes_from_parts(parts):
    """Sizes for the netlist from parts of (fingers, width, series)."""
    return {name: SimpleNamespace(fingers=fingers, w_finger=width, series=series)
            for name, (fingers, width, series) in parts.items()}


def grid_index(frequency_hz):
    """Index of a frequency on the grid of the noise analysis, or NoiseError."""
    if not START_HZ <= frequency_hz <= STOP_HZ:
        raise NoiseError(f"{frequency_hz:g} Hz lies outside the band {START_HZ:g} to {STOP_HZ:g} Hz")
    position = POINTS_PER_DECADE * math.log10(frequency_hz / START_HZ)
    index = round(position)
    if abs(position - index) > 1e-6:
        raise NoiseError(f"{frequency_hz:g} Hz is not a point of the grid of {POINTS_PER_DECADE} per decade")
    return index


def header(kit, corner):
    """Models, temperature, seed and supply of one deck."""
    return [
        *kit.model_lines(corner.process),
        f".temp {corner.temp:g}",
        ".option seed=1",
        f".param vdd={corner.vdd:g}",
    ]


def vrefl_of(conditions):
    reference = conditions["reference"]
    return reference["vref"] - reference["vrefl_below"]


def noise_lines(conditions):
    """Trip point search, then the noise of the first stage with INP held at the trip point."""
    top = grid_index(STOP_HZ)
    lines = ["setplot const"]

    # Find the trip point
    lines += ctcomp_benches.search_lines(conditions, "trip_mv")

    # Hold INP there, with an AC magnitude
    # Without one, ngspice 45 warns that the input source has no AC value and then aborts
    # the noise analysis with a convergence message.
    lines += [
        f"let bias_v = {vrefl_of(conditions):.6f} + trip_mv / 1000",
        "alter vinp dc = bias_v",
        "alter vinp acmag = 1",
    ]

    # Run the noise analysis
    # It leaves the spectra in noise1 and the integrals in noise2.
    lines += [
        f"noise v({OUTPUT_P}, {OUTPUT_N}) vinp dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "setplot noise1",
        "let input_rms_uv = noise2.inoise_total * 1e6",
        "let output_rms_uv = noise2.onoise_total * 1e6",
    ]

    # Measure gain, passband and floor
    lines += [
        "let gain_spectrum = onoise_spectrum / inoise_spectrum",
        "let gain = gain_spectrum[0]",
        "let passband_hz = vecmin(frequency + 1e30 * (gain_spectrum gt (gain / sqrt(2))))",
        "let floor_nv = vecmin(inoise_spectrum + (frequency ge passband_hz)) * 1e9",
        "let low_density_nv = inoise_spectrum[0] * 1e9",
        f"let top_density_nv = onoise_spectrum[{top}] * 1e9",
    ]

    # Read densities on the grid
    lines += [f"let input_density_{label}_nv = inoise_spectrum[{grid_index(frequency)}] * 1e9"
              for label, frequency in DENSITIES_HZ.items()]
    return lines


def deck_text(kit, corner, sizes, body, control, figures, title):
    """One plain deck of the comparator with its bench and control lines."""
    lines = [
        f"* {title}, corner {corner.name}",
        "* Generated by ortdroopsizer.blocks.ctcomp_noise.",
        *header(kit, corner),
        "",
        render(kit.name, "ctcomp", sizes).rstrip(),
        "",
        *body,
        "",
        ".control",
        "set numdgt=10",
        *control,
        *(f"print {figure}" for figure in figures),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck_text(kit, corner, sizes, conditions):
    """Deck of the trip point search and the noise analysis."""
    body = ctcomp_benches.body(kit, conditions)
    return deck_text(kit, corner, sizes, body, noise_lines(conditions), NOISE_FIGURES,
                     "Droop comparator input-referred noise")


def figures_of(text, names):
    """Each named figure from its one 'name = number' line of a log, or NoiseError."""
    return engine.printed_figures(text, names, NoiseError)


def noise_of(text):
    """Noise figures from the log of a noise deck, checked for a sound band and trip point."""
    values = figures_of(text, NOISE_FIGURES)

    # Check search and band
    if values["found_trip_mv"] != 1:
        raise NoiseError("the trip point search did not find the output on both sides of its window")
    if not START_HZ < values["passband_hz"] < STOP_HZ:
        raise NoiseError(f"the first stage's gain does not fall by 3 dB inside the band: edge "
                         f"{values['passband_hz']:g} Hz")
    for name in ("input_rms_uv", "output_rms_uv", "gain", "floor_nv", "low_density_nv"):
        if not values[name] > 0:
            raise NoiseError(f"{name} = {values[name]:g} is not positive")
    tail = (values["top_density_nv"] * 1e-9) ** 2 * STOP_HZ / (values["output_rms_uv"] * 1e-6) ** 2
    if tail > TAIL_SHARE:
        raise NoiseError(f"the band leaves {100 * tail:.1f} % of the output noise above {STOP_HZ:g} Hz")

    # Split 1/f and white power
    floor_v2 = (values["floor_nv"] * 1e-9) ** 2
    flicker = max(0.0, (values["low_density_nv"] * 1e-9) ** 2 - floor_v2) * START_HZ
    white_v2 = (values["input_rms_uv"] * 1e-6) ** 2 - flicker * math.log(STOP_HZ / START_HZ)
    if not white_v2 > 0:
        raise NoiseError("the input-referred noise holds no white part above its 1/f part")
    return Noise(
        trip_mv=values["trip_mv"],
        bias_v=values["bias_v"],
        input_rms_uv=values["input_rms_uv"],
        output_rms_uv=values["output_rms_uv"],
        gain=values["gain"],
        passband_hz=values["passband_hz"],
        floor_nv=values["floor_nv"],
        flicker_v2=flicker,
        white_band_hz=white_v2 / floor_v2,
        top_density_nv=values["top_density_nv"],
        densities_nv={label: values[f"input_density_{label}_nv"] for label in DENSITIES_HZ},
    )


def trnoise_source(noise, samples, name="VINP", plus="INP", minus="0"):
    """trnoise source at the comparator's input that stands for its input-referred noise.

    The white part has the thermal floor's density. Above the first stage's passband the gain
    levels off near 1, as INP reaches the outputs through the input pair's capacitances, while
    the output noise keeps falling, so the input-referred density falls too. The sample time is
    chosen so that the source's own roll-off holds the same power as that density. A transient
    of samples sample times only sees 1/f noise down to its own length, and the 1/f part is
    kept only when it carries FLICKER_SHARE of the power there.
    """
    if samples < 1 or int(samples) != samples:
        raise ValueError(f"samples must be a whole number of at least 1, not {samples!r}")
    floor_v2 = (noise.floor_nv * 1e-9) ** 2

    # Match the floor's density and power
    # ngspice interpolates linearly between samples, which gives a one-sided density of
    # 2 NA^2 NT sinc^4(f NT) and a power of 2 NA^2 / 3.
    sample = 1 / (3 * noise.white_band_hz)
    amplitude = math.sqrt(floor_v2 / (2 * sample))
    if 1 / (2 * sample) < NYQUIST_MARGIN * noise.passband_hz:
        raise NoiseError(f"a sample time of {sample * 1e9:.3g} ns does not sample the first stage's passband "
                         f"of {noise.passband_hz / 1e6:.3g} MHz")

    # Weigh 1/f in the transient's band
    low = 1 / (samples * sample)
    flicker_power = noise.flicker_v2 * math.log(1 / (2 * sample) / low)
    share = flicker_power / (flicker_power + floor_v2 * noise.white_band_hz)

    # Keep or drop it
    # Kasdin's generator behind trnoise gives a one-sided 1/f density of NAMP^2 / (pi f).
    if share >= FLICKER_SHARE:
        exponent, flicker_amplitude = 1.0, math.sqrt(math.pi * noise.flicker_v2)
        note = f"1/f part kept: {100 * share:.2g} % of the power above {low / 1e3:.3g} kHz"
    else:
        exponent, flicker_amplitude = 0.0, 0.0
        note = f"1/f part dropped: {100 * share:.2g} % of the power above {low / 1e3:.3g} kHz"
    line = (f"{name} {plus} {minus} DC {noise.bias_v:.9f} "
            f"trnoise({amplitude:.6e} {sample:.6e} {exponent:g} {flicker_amplitude:.6e})")
    return Source(line=line, amplitude_v=amplitude, sample_s=sample, flicker_amplitude=flicker_amplitude,
                  flicker_share=share, note=note)


def static_body(kit, conditions, source):
    """The bench with VINP replaced by a source line."""
    body = ctcomp_benches.body(kit, conditions)
    found = [index for index, line in enumerate(body) if line.split()[:1] == ["VINP"]]
    if len(found) != 1:
        raise NoiseError(f"the bench has {len(found)} VINP lines, where one was due")
    body[found[0]] = source.line
    return body


def transient_lines(source, samples, skipped):
    """Transient of the static case, leaving the mean and RMS of the first stage's output in uV.

    The first skipped samples are left out while the outputs leave their operating point.
    """
    step = source.sample_s
    start = skipped * step
    stop = samples * step
    return [
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"let difference = v({OUTPUT_P}) - v({OUTPUT_N})",
        f"meas tran mean_v avg difference from={start:.6e} to={stop:.6e}",
        f"meas tran square_v rms difference from={start:.6e} to={stop:.6e}",
        "let output_mean_uv = mean_v * 1e6",
        "let output_rms_uv = sqrt(square_v^2 - mean_v^2) * 1e6",
        "let points = length(time)",
    ]


def transient_of(text, samples):
    """Mean and RMS of the first stage's output from the log of a transient deck, in uV."""
    values = figures_of(text, TRANSIENT_FIGURES)
    if values["points"] < samples:
        raise NoiseError(f"the transient has {values['points']:g} time points for {samples} samples of the source")
    if not values["output_rms_uv"] > 0:
        raise NoiseError(f"output_rms_uv = {values['output_rms_uv']:g} is not positive")
    return values


def transient_deck_text(kit, corner, sizes, conditions, source, samples, skipped):
    """Deck of a transient in which only the trnoise source at INP is noisy."""
    if not 0 <= skipped < samples:
        raise ValueError(f"skipped must lie from 0 to below {samples}, not {skipped!r}")
    body = static_body(kit, conditions, source)
    return deck_text(kit, corner, sizes, body, transient_lines(source, samples, skipped), TRANSIENT_FIGURES,
                     "Droop comparator first stage under a trnoise source")


def simulate(kit, folder, name, text):
    """Run one deck with ngspice in batch mode on one thread, and return its log."""
    code, log = engine.run_plain(kit, folder, name, text)
    if code != 0:
        raise NoiseError(f"deck {name} in {folder}: exit code {code}")
    return log
