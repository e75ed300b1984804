# Independent check of the filter's trim calibration and figures

import math
import pathlib
import shutil

import numpy as np
import pytest

from test_engine import rsdac

# Take the sample of the filter guide's cross-check
# trim_tt_m40c_sample1_states.txt and _fixed.txt are the states and the fixed
# term's reads of run tt, -40 C, sample 1 of signoff run signoff/rs_sclpf.toml.
FIXTURES = pathlib.Path(__file__).resolve().parents[1] / "fixtures"
CLOCK = 1e6
RESOLUTION = 8
DELTA = 0.95
PAIRS = 4
TRANSFERS = 2
SEED = 20261224


def corner(c1, c2):
    return CLOCK / (2 * math.pi) * np.log1p(c1 / c2)


def capacitances(folder):
    # Read the ac states and the transfer with every component off
    plates = np.loadtxt(folder / "trim_states.txt")[:, 1]
    components = plates[1:12] - plates[0]
    c2 = plates[12] - plates[0]
    reads = np.loadtxt(folder / "trim_fixed.txt")[1::2][1:]
    fixed_hz = measured(*reads)
    fixed = c2 * math.expm1(2 * math.pi * fixed_hz / CLOCK)
    return components, c2, fixed


def measured(low_before, low_after, high_before, high_after):
    return -CLOCK / (2 * math.pi * TRANSFERS) * math.log(
        (high_after - low_after) / (high_before - low_before))


def central():
    codes = 2 ** RESOLUTION
    low = int(math.floor((1 - DELTA) / 2 * codes))
    high = min(int(math.floor((1 - (1 - DELTA) / 2) * codes)), codes - 1)
    return low, high


def calibrate(components, c2, fixed):
    # Take the nearest subset sum of every target, uniform in the corner
    numbers = np.arange(2 ** components.size)
    bits = (numbers[:, None] >> np.arange(components.size)) & 1
    sums = bits @ components
    low = corner(fixed, c2)
    high = corner(fixed + components.sum(), c2)
    goals = low + (high - low) * np.arange(2 ** RESOLUTION) / (2 ** RESOLUTION - 1)
    targets = np.clip(c2 * np.expm1(2 * math.pi * goals / CLOCK) - fixed, 0, components.sum())
    distance = np.abs(sums[None, :] - targets[:, None])
    chosen = np.argmin(distance, axis=1)

    # Hold that no target has two sums within a part in a million of each other
    ordered = np.sort(distance, axis=1)
    assert np.all(ordered[:, 1] - ordered[:, 0] > 1e-6)
    corners = corner(fixed + sums[chosen], c2)
    nominal = low + (high - low) * 2 ** (RESOLUTION - 1) / (2 ** RESOLUTION - 1)
    return chosen, corners, nominal


def sweep(corners):
    low, high = central()
    mean = (corners[high] - corners[low]) / (high - low)
    deviation = np.abs(np.diff(corners[low:high + 1]) - mean)
    order = np.argsort(-deviation, kind="stable")[:PAIRS] + low
    return sorted(set([low, high] + list(order) + list(order + 1)))


def table(folder):
    rows = [line.split() for line in (folder / "trim_table.txt").read_text().splitlines()]
    strings = [row[1] for row in rows if len(row) == 2 and row[0].isdigit()]
    return np.array([int(text[::-1], 2) for text in strings])


@pytest.fixture
def run(tmp_path):
    # Calibrate the fixture's sample through the command line
    for name in ("trim_states.txt", "trim_fixed.txt"):
        shutil.copy(FIXTURES / f"trim_tt_m40c_sample1_{name[5:]}", tmp_path / name)
    rsdac("trim-calibrate", "-states", tmp_path / "trim_states.txt",
          "-fixed", tmp_path / "trim_fixed.txt", "-folder", tmp_path)
    return tmp_path


def test_calibration_matches(run):
    components, c2, fixed = capacitances(run)
    chosen, corners, nominal = calibrate(components, c2, fixed)
    assert np.array_equal(table(run), chosen)
    sequence = [int(line) for line in (run / "trim_sequence.txt").read_text().split()]
    assert sequence == sweep(corners)


@pytest.mark.parametrize("draw", range(3))
def test_figures_match(run, draw):
    # Give every swept code a corner off its prediction and recompute the figures
    components, c2, fixed = capacitances(run)
    chosen, corners, nominal = calibrate(components, c2, fixed)
    codes = sweep(corners)
    generator = np.random.default_rng(SEED + draw)
    swept = corners[codes] + generator.normal(0.0, 0.004 * nominal, size=len(codes))
    lines = []
    for order, (code, value) in enumerate(zip(codes, swept)):
        left = math.exp(-2 * math.pi * value * TRANSFERS / CLOCK)
        values = [chosen[code], 0.1, 0.3 - 0.2 * left, 0.3, 0.3]
        lines.append(" ".join(f"{order} {number:.15g}" for number in values))
    (run / "trim_reads.txt").write_text("\n".join(lines) + "\n")
    output = rsdac("trim-figures", "-folder", run)
    printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)

    low, high = central()
    steps = np.diff(corners[low:high + 1]) / nominal * 100
    measured_corners = dict(zip(codes, swept))
    swept_steps = [(measured_corners[code + 1] - measured_corners[code]) / nominal * 100
                   for code in codes if code + 1 in measured_corners and low <= code < high]
    superposition = np.max(np.abs(swept - corners[codes])) / nominal * 100
    assert float(printed["step_pct"]) == pytest.approx(max(steps.max(), max(swept_steps)), abs=1e-5)
    assert float(printed["step_min_pct"]) == pytest.approx(min(steps.min(), min(swept_steps)), abs=1e-5)
    assert float(printed["superposition_pct"]) == pytest.approx(superposition, abs=1e-5)
    assert float(printed["fc_mid_khz"]) == pytest.approx(nominal / 1000, rel=1e-5)
