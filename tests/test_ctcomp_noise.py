"""Droop comparator noise, .noise against a trnoise transient."""

import dataclasses
import math
import shutil
import time
from pathlib import Path

import pytest

from ortdroopsizer import devices, spec as specification
from ortdroopsizer.blocks import ctcomp
from ortdroopsizer.blocks import ctcomp_noise as noise_module
from ortdroopsizer.blocks.ctcomp_noise import NoiseError, figures_of, noise_of, transient_of, trnoise_source
from ortdroopsizer.kits import get_kit
from ortdroopsizer.netlist import design_path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "ctcomp_noise"

# Transient length and start left out, in samples of the source
# Nine runs of 12000 samples, about 11 us, at tt with the sizing equations' start gave ratios
# from 0.988 to 1.032, a mean of 1.011 and a spread of 1.6 %, five sigma inside the limit.
SAMPLES = 12000
SKIPPED = 50

# Allowed relative difference
AGREEMENT = 0.10


def case(name):
    return (CASES / name).read_text()


def hertz(frequency):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


def good_noise():
    return noise_of(case("noise_tt.txt"))


# Parser


def test_parser_reads_good_log():
    print("ctcomp_noise: parser on a good noise log")
    noise = good_noise()
    assert noise.trip_mv == pytest.approx(-1.525878906e-03)
    assert noise.bias_v == pytest.approx(0.88999847412)
    assert noise.input_rms_uv == pytest.approx(419.99444105)
    assert noise.output_rms_uv == pytest.approx(720.98764183)
    assert noise.floor_nv == pytest.approx(22.459253851)
    assert noise.densities_nv["1mhz"] == pytest.approx(22.706083606)
    assert noise.flicker_v2 == pytest.approx((34.570882363e-9**2 - 22.459253851e-9**2) * 1e3)


@pytest.mark.parametrize("name, message", [
    ("missing_floor.txt", "0 lines print floor_nv"),
    ("truncated.txt", "0 lines print passband_hz"),
    ("repeated_trip.txt", "2 lines print trip_mv"),
    ("garbled_gain.txt", "gain is not a number: '4.5093.221639e"),
    ("empty_passband.txt", "passband_hz is not a number: ''"),
    ("unit_density.txt", "input_density_1mhz_nv is not a number: '2.2706083606e"),
    ("nan_output.txt", "output_rms_uv is not finite: 'nan'"),
    ("aborted.txt", "noise simulation"),
    ("search_failed.txt", "trip point search did not find"),
    ("open_band.txt", "above 1e\\+11 Hz"),
])
def test_parser_stops_on_bad_noise_log(name, message):
    print(f"ctcomp_noise: parser on {name}")
    with pytest.raises(NoiseError, match=message):
        noise_of(case(name))


def test_parser_reads_good_transient_log():
    print("ctcomp_noise: parser on a good transient log")
    values = transient_of(case("tran_tt.txt"), 300)
    assert values["output_rms_uv"] == pytest.approx(714.9879637)
    assert values["output_mean_uv"] == pytest.approx(27.528)


def test_parser_stops_on_missing_transient_line():
    print("ctcomp_noise: parser on a transient log without its RMS line")
    with pytest.raises(NoiseError, match="0 lines print output_rms_uv"):
        transient_of(case("tran_missing_rms.txt"), 300)


def test_parser_stops_on_short_transient():
    print("ctcomp_noise: parser on a transient with fewer points than samples")
    with pytest.raises(NoiseError, match="1354 time points for 12000 samples"):
        transient_of(case("tran_tt.txt"), SAMPLES)


def test_parser_stops_on_ngspice_error():
    print("ctcomp_noise: parser on a log with an ngspice error")
    log = case("noise_tt.txt").replace("gain =", "Error: no such vector gain_spectrum\ngain =")
    with pytest.raises(NoiseError, match="Error: no such vector"):
        figures_of(log, ["gain"])


# Source line


def test_source_of_good_log():
    noise = good_noise()
    source = trnoise_source(noise, SAMPLES)
    print(f"ctcomp_noise: {source.line}")
    print(f"ctcomp_noise: {source.note}")

    # Expect the floor's density and the input-referred power in the source
    density = 2 * source.amplitude_v**2 * source.sample_s
    assert math.sqrt(density) == pytest.approx(noise.floor_nv * 1e-9)
    assert 2 * source.amplitude_v**2 / 3 == pytest.approx((noise.floor_nv * 1e-9) ** 2 * noise.white_band_hz)
    assert source.line.startswith("VINP INP 0 DC 0.889998474 trnoise(")
    assert source.line.endswith(" 0 0.000000e+00)")
    assert source.note.startswith("1/f part dropped")


def test_source_keeps_strong_flicker():
    print("ctcomp_noise: source of a noise with a 1/f corner at 10 MHz")
    noise = good_noise()
    strong = dataclasses.replace(noise, flicker_v2=(noise.floor_nv * 1e-9) ** 2 * 1e7)
    source = trnoise_source(strong, SAMPLES)
    print(f"ctcomp_noise: {source.line}")
    assert source.note.startswith("1/f part kept")
    assert source.flicker_amplitude == pytest.approx(math.sqrt(math.pi * strong.flicker_v2))
    assert f" 1 {source.flicker_amplitude:.6e})" in source.line


def test_source_stops_on_coarse_samples():
    print("ctcomp_noise: source whose samples do not reach past the first stage's passband")
    noise = dataclasses.replace(good_noise(), passband_hz=1e8)
    with pytest.raises(NoiseError, match="does not sample the first stage's passband"):
        trnoise_source(noise, SAMPLES)


@pytest.mark.parametrize("frequency", [1.5e6, 1e2, 1e12])
def test_grid_stops_off_its_points(frequency):
    print(f"ctcomp_noise: {frequency:g} Hz on the noise grid")
    with pytest.raises(NoiseError):
        noise_module.grid_index(frequency)


# Simulation


def comparator_sizes(kit, spec):
    """Sizes of the design file when there is one, else the sizing equations' start."""
    path = design_path(ROOT, kit.name, "ctcomp")
    if path.is_file():
        print(f"ctcomp_noise: sizes from {path.relative_to(ROOT)}")
        return ctcomp.read_design(path)
    print("ctcomp_noise: no design file, sizes from ctcomp.equation_sizes")
    table = devices.read(kit.name, ROOT)
    targets = ctcomp.targets_from(spec, design_path(ROOT, kit.name, "targets"))
    parts, _ = ctcomp.equation_sizes(kit, table, targets)
    return noise_module.sizes_from_parts(parts)


def test_trnoise_transient_matches_noise_output(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # Load kit, corner and sizes
    kit = get_kit("sky130")
    spec = specification.load(ROOT / "spec" / "wur_supply.toml", kit.name, ROOT)
    corner = spec.corner("tt")
    sizes = comparator_sizes(kit, spec)
    for name in ctcomp.PARTS:
        part = sizes[name]
        print(f"ctcomp_noise: {name} {part.fingers} x {part.w_finger:g} um x {part.series}")
    print(f"ctcomp_noise: run folder {tmp_path}")

    # Find the trip point and run the noise analysis there
    print("ctcomp_noise: trip point search and noise analysis at tt")
    start = time.monotonic()
    text = noise_module.noise_deck_text(kit, corner, sizes, spec.conditions)
    noise = noise_of(noise_module.simulate(kit, tmp_path, "noise", text))
    print(f"ctcomp_noise: noise deck took {time.monotonic() - start:.1f} s")
    print(f"ctcomp_noise: trip point {noise.trip_mv * 1000:.1f} uV from VREFL, INP at {noise.bias_v:.6f} V")
    print(f"ctcomp_noise: first stage gain {noise.gain:.3f}, 3 dB edge {noise.passband_hz / 1e6:.3g} MHz")
    print(f"ctcomp_noise: input-referred RMS {noise.input_rms_uv:.1f} uV over "
          f"{noise_module.START_HZ:g} to {noise_module.STOP_HZ:g} Hz")
    for label, density in noise.densities_nv.items():
        print(f"ctcomp_noise: input-referred density at {hertz(noise_module.DENSITIES_HZ[label])} "
              f"{density:.2f} nV/sqrt(Hz)")
    corner_khz = noise.flicker_v2 / (noise.floor_nv * 1e-9) ** 2 / 1e3
    print(f"ctcomp_noise: thermal floor {noise.floor_nv:.2f} nV/sqrt(Hz), white band "
          f"{noise.white_band_hz / 1e6:.0f} MHz, 1/f corner {corner_khz:.2f} kHz")
    print(f"ctcomp_noise: first stage output integral {noise.output_rms_uv:.1f} uV")

    # Stand the input-referred noise in a trnoise source
    source = trnoise_source(noise, SAMPLES)
    print(f"ctcomp_noise: {source.line}")
    print(f"ctcomp_noise: {source.note}")

    # Run the static case with only the source noisy
    print(f"ctcomp_noise: transient of {SAMPLES} samples of {source.sample_s * 1e9:.3f} ns")
    start = time.monotonic()
    text = noise_module.transient_deck_text(kit, corner, sizes, spec.conditions, source, SAMPLES, SKIPPED)
    values = transient_of(noise_module.simulate(kit, tmp_path, "transient", text), SAMPLES)
    print(f"ctcomp_noise: transient deck took {time.monotonic() - start:.1f} s, {values['points']:.0f} time points")

    # Compare the RMS with the output integral
    # ngspice seeds the trnoise generator by itself, so the RMS is judged, never the waveform.
    ratio = values["output_rms_uv"] / noise.output_rms_uv
    print(f"ctcomp_noise: transient RMS {values['output_rms_uv']:.1f} uV about a mean of "
          f"{values['output_mean_uv']:.1f} uV, .noise integral {noise.output_rms_uv:.1f} uV, ratio {ratio:.3f}")
    assert abs(ratio - 1) <= AGREEMENT, f"transient RMS and .noise integral differ by {100 * (ratio - 1):+.1f} %"
