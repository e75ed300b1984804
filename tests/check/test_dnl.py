# Independent check of the least-DNL calibration

import itertools

import numpy as np
import pytest

from test_engine import NOMINAL, rsdac

SEED = 20261224
TOLERANCE = 1e-9
DELTA = 0.95


def sample_sets():
    # Draw 50 UN sets, N0 = 3 with 4 candidates and N0 = 4 with 2
    generator = np.random.default_rng(SEED)
    cases = []
    for index in range(50):
        bits, count = (3, 4) if index % 2 == 0 else (4, 2)
        sigma = generator.uniform(0.02, 0.4)
        nominal = NOMINAL["un"](bits)
        actual = np.abs(np.array([generator.normal(1.0, sigma, size=w).sum() for w in nominal]))
        cases.append((index, bits, count, actual))
    return cases


def candidates(sums, target, count):
    # Rank by distance, then fewer components, then the lower assembly number
    numbers = np.arange(len(sums))
    ones = np.array([bin(number).count("1") for number in numbers])
    side = (count + 1) // 2
    chosen = []
    for mask in (sums <= target, sums > target):
        picked = sorted(numbers[mask], key=lambda n: (abs(target - sums[n]), ones[n], n))
        chosen.extend(picked[:side])
    chosen.sort(key=lambda n: (abs(target - sums[n]), ones[n], n))
    return chosen[:count]


def least_largest_dnl(levels, low, high):
    # Try every assignment of the candidates over the central codes at once
    options = [levels[code] for code in range(low, high + 1)]
    grid = np.array(list(itertools.product(*options)))
    lsb = (grid[:, -1] - grid[:, 0]) / (high - low)
    rising = lsb > 0
    steps = np.diff(grid[rising], axis=1) / lsb[rising, None] - 1.0
    return np.min(np.max(np.abs(steps), axis=1))


@pytest.mark.parametrize("case", sample_sets(), ids=lambda case: f"set{case[0]}")
def test_dnl_criterion_is_optimal(case, tmp_path):
    index, bits, count, actual = case
    components = tmp_path / "components.txt"
    components.write_text(f"bits {bits}\ngrouping un\n"
                          + "".join(f"{value:.17g}\n" for value in actual))
    weights = actual * (2 ** bits - 1) / actual.sum()

    # Read the largest |DNL| of rsdac's table
    prefix = tmp_path / "table"
    rsdac("calibrate", "-components", components, "-out", prefix, "-criterion", "dnl",
          "-candidates", count)
    output = rsdac("metrics", "-components", components, "-assignment", f"{prefix}.txt",
                   "-delta", DELTA)
    found = float(next(line.split()[2] for line in output.splitlines()
                       if line.startswith("dnl_max_lsb")))

    # Brute force over the same candidates
    size = len(weights)
    subsets = ((np.arange(2 ** size)[:, None] >> np.arange(size)) & 1).astype(float)
    sums = subsets @ weights
    codes = 2 ** bits
    low = int(np.floor((1 - DELTA) / 2 * codes))
    high = min(int(np.floor((1 - (1 - DELTA) / 2) * codes)), codes - 1)
    levels = [sums[candidates(sums, float(code), count)] for code in range(codes)]
    assert abs(found - least_largest_dnl(levels, low, high)) < TOLERANCE
