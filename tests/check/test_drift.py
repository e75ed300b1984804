# Independent check of the drift-aware and band tables

import numpy as np
import pytest

from test_engine import NOMINAL, ROOT, rsdac

DELTA = 0.95
STEP = 12.5
COUNT = 4
REACH = 1.0
TIE = 1e-9
FIXTURES = ROOT / "tests" / "fixtures" / "expiry_9a223e5"
SIZING = ROOT / "doc" / "sizing" / "pelgrom.dat"
UNIT = (0.42, 1.18)

# The sizing guide's sigma_m of the unit at -40 C, 27 C and 85 C, in percent
GUIDE_SIGMA = {-40.0: 17.73, 27.0: 15.95, 85.0: 14.44}


def read_states(run):
    # Give each temperature's components, scaled to their mean unit
    rows = np.loadtxt(FIXTURES / run / "expiry_states.txt")
    blocks = rows.reshape(-1, 16, 4)
    assert np.all(blocks[:, :, 0] == np.arange(16))
    currents = blocks[:, 1:, 3] - blocks[:, :1, 3]
    return blocks[:, 0, 1], currents, currents * 255.0 / currents.sum(axis=1, keepdims=True)


def sigma_fit():
    # Refit A_Vt through the origin at each temperature, as the sizing guide does
    data = np.loadtxt(SIZING)
    width, length = UNIT
    result = {}
    for temperature in (-40.0, 27.0, 85.0):
        rows = data[data[:, 0] == temperature]
        x = rows[:, 6] ** 2
        y = (rows[:, 5] / 100.0) ** 2 * rows[:, 1] * rows[:, 2]
        slope = np.sum(x * y) / np.sum(x * x)

        # Interpolate gm/Id in log L between the lengths at the unit's width
        narrow = rows[np.isclose(rows[:, 1], width)]
        narrow = narrow[np.argsort(narrow[:, 2])]
        gm_id = np.interp(np.log(length), np.log(narrow[:, 2]), narrow[:, 6])
        result[temperature] = 100.0 * np.sqrt(gm_id ** 2 * slope / (width * length))
    return result


def subsets(size):
    numbers = np.arange(2 ** size)
    bits = ((numbers[:, None] >> np.arange(size)) & 1).astype(float)
    return bits, bits.sum(axis=1)


def candidates(sums, ones, target):
    # Take the two nearest at or below the target and the two above
    numbers = np.arange(len(sums))
    chosen = []
    for mask in (sums <= target, sums > target):
        side = numbers[mask]
        order = np.lexsort((side, ones[side], np.abs(target - sums[side])))
        chosen.extend(side[order[:COUNT // 2]])
    chosen = np.array(chosen)
    order = np.lexsort((chosen, ones[chosen], np.abs(target - sums[chosen])))
    return list(chosen[order])


def central():
    low = int(np.floor((1 - DELTA) / 2 * 256))
    high = min(int(np.floor((1 - (1 - DELTA) / 2) * 256)), 255)
    return low, high


def choose(point_weights):
    # Union each code's candidates over the points, the first point's first
    bits, ones = subsets(point_weights.shape[1])
    sums = point_weights @ bits.T
    lists = []
    for code in range(256):
        union = []
        for point_sums in sums:
            for number in candidates(point_sums, ones, float(code)):
                if number not in union:
                    union.append(number)
        lists.append(union)

    # Prune to candidates within 1 LSB of the target at every point
    low, high = central()
    pruned = []
    for code in range(low, high + 1):
        near = [n for n in lists[code] if np.max(np.abs(sums[:, n] - code)) <= REACH + TIE]
        assert near, f"code {code} keeps no candidate"
        pruned.append(np.array(near))

    # Run the least-of-largest-|DNL| programme for every pair of ends
    best = None
    for first in range(len(pruned[0])):
        for end in range(len(pruned[-1])):
            lsb = (sums[:, pruned[-1][end]] - sums[:, pruned[0][first]]) / (high - low)
            if np.min(lsb) <= 0:
                continue
            worst = np.zeros(1)
            ranks = np.array([first])
            before = sums[:, pruned[0][[first]]] / lsb[:, None]
            back = []
            for index in range(1, len(pruned)):
                choices = np.array([end]) if index == len(pruned) - 1 else np.arange(len(pruned[index]))
                now = sums[:, pruned[index][choices]] / lsb[:, None]
                step = np.max(np.abs(now[:, None, :] - before[:, :, None] - 1.0), axis=0)
                value = np.maximum(worst[:, None], step)
                least = value.min(axis=0)
                rank = np.where(value <= least + TIE, ranks[:, None] + choices[None, :], np.inf)
                came = np.argmin(rank, axis=0)
                worst = value[came, np.arange(len(choices))]
                ranks = ranks[came] + choices
                back.append((choices, came))
                before = now
            if best is None or worst[0] < best[0] - TIE or (worst[0] <= best[0] + TIE
                                                           and ranks[0] < best[1]):
                best = (worst[0], ranks[0], first, back)

    # Trace the path back
    value, _, first, back = best
    table = [lists[code][0] for code in range(256)]
    position = 0
    for index in range(len(pruned) - 1, 0, -1):
        choices, came = back[index - 1]
        table[low + index] = pruned[index][choices[position]]
        position = came[position]
    table[low] = pruned[0][first]
    return np.array(table), value, bits


def largest_dnl(levels):
    low, high = central()
    lsb = (levels[high] - levels[low]) / (high - low)
    return np.max(np.abs(np.diff(levels[low:high + 1]) / lsb - 1.0))


def rsdac_table(tmp_path, currents, *options):
    # Calibrate through the command line and read the table and its figure
    paths = []
    for index, values in enumerate(currents):
        path = tmp_path / f"components{index}.txt"
        path.write_text("bits 8\ngrouping un\n" + "".join(f"{value:.17g}\n" for value in values))
        paths.append(str(path))
    prefix = tmp_path / "table"
    output = rsdac("calibrate", "-components", " ".join(paths), "-out", prefix, *options)
    predicted = float(output.split("largest predicted |DNL| ")[1].split()[0])
    rows = [line.split() for line in (tmp_path / "table.txt").read_text().splitlines()]
    table = [int(row[1][::-1], 2) for row in rows if len(row) == 2 and row[0].isdigit()]
    return np.array(table), predicted


def test_sigma_fit_matches_the_sizing_guide():
    fitted = sigma_fit()
    for temperature, sigma in GUIDE_SIGMA.items():
        assert fitted[temperature] == pytest.approx(sigma, abs=0.005)


@pytest.mark.parametrize("run, made", [("tt_sample_17", -15.0), ("ss_sample_38", -40.0)])
def test_drift_table(run, made, tmp_path):
    temperatures, currents, weights = read_states(run)
    index = int(np.argmin(np.abs(temperatures - made)))

    # Predict the window's points from sigma_m, nearest first, clipped to the sweep
    fitted = sigma_fit()
    fit_t = np.array(sorted(fitted))
    fit_sigma = np.array([fitted[t] for t in fit_t])
    points = [made] + [made + sign * k * STEP for k in (1, 2) for sign in (-1, 1)]
    points = [p for p in points if -40.0 - 1e-6 <= p <= 85.0 + 1e-6]
    nominal = np.array(NOMINAL["un"](8), dtype=float)
    scale = np.interp(points, fit_t, fit_sigma) / np.interp(made, fit_t, fit_sigma)
    predicted = nominal + (weights[index] - nominal) * scale[:, None]
    expected, value, bits = choose(predicted)
    print(f"{run}: drift table made at {made} C, largest predicted |DNL| {value:.6f} LSB")

    table, printed = rsdac_table(tmp_path, [currents[index]], "-criterion", "drift",
                                 "-window", 25, "-temperature", made)
    assert printed == pytest.approx(value, abs=1e-6)
    assert np.array_equal(table, expected)

    # Judge the table on the measured components within 25 C
    within = np.abs(temperatures - made) <= 25.0 + 1e-6
    judged = [largest_dnl(bits[table] @ measured) for measured in weights[within]]
    print(f"{run}: measured |DNL| within 25 C up to {max(judged):.6f} LSB")


@pytest.mark.parametrize("run, band", [("tt_sample_17", (-40.0, -15.0, 10.0)),
                                       ("ss_sample_38", (35.0, 60.0, 85.0))])
def test_band_table(run, band, tmp_path):
    temperatures, currents, weights = read_states(run)
    chosen = [int(np.argmin(np.abs(temperatures - t))) for t in band]

    # Fit each component's quadratic and order the points from the middle
    coefficients = np.polyfit(np.array(band), weights[chosen], 2)
    points = sorted(np.arange(band[0], band[2] + 1e-6, STEP),
                    key=lambda t: (abs(t - band[1]), t))
    predicted = np.array([np.polyval(coefficients, t) for t in points])
    expected, value, bits = choose(predicted)
    print(f"{run}: band table {band[0]} C to {band[2]} C, largest predicted |DNL| {value:.6f} LSB")

    table, printed = rsdac_table(tmp_path, currents[chosen], "-criterion", "band",
                                 "-temperature", " ".join(f"{t:g}" for t in band))
    assert printed == pytest.approx(value, abs=1e-6)
    assert np.array_equal(table, expected)
