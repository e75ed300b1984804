# Independent check of the table expiry figures

import numpy as np
import pytest

from test_engine import NOMINAL, rsdac

SEED = 20261223
DELTA = 0.95
LIMIT = 0.5
# The expiry step refuses a states file that does not hold its whole sweep
TEMPERATURES = [-40.0 + 12.5 * index for index in range(11)]
WITHIN = 12.5


def draw_states(generator):
    # Draw one mismatch sample and scale each component's error per temperature
    nominal = np.array(NOMINAL["un"](8), dtype=float)
    error = generator.normal(0.0, 0.15, size=nominal.size) * np.sqrt(nominal)
    sets = []
    for index, _ in enumerate(TEMPERATURES):
        scale = 1.0 + 0.1 * index
        drift = generator.normal(0.0, 0.0002, size=nominal.size) * nominal
        sets.append((nominal + scale * error + drift) * 1e-7)
    return sets


def states_text(sets, off=1e-10):
    lines = []
    for temperature, currents in zip(TEMPERATURES, sets):
        lines.append(f"0 {temperature} 0 {off:.17g}")
        for state, current in enumerate(currents, start=1):
            lines.append(f"{state} {temperature} {state} {off + current:.17g}")
    return "\n".join(lines) + "\n"


def table(currents, folder, name):
    # Calibrate through the command line, as a block would
    path = folder / f"{name}.txt"
    path.write_text("bits 8\ngrouping un\n" + "".join(f"{value:.17g}\n" for value in currents))
    prefix = folder / name
    rsdac("calibrate", "-components", path, "-out", prefix, "-criterion", "dnl")
    rows = [line.split() for line in (folder / f"{name}.txt").read_text().splitlines()]
    assemblies = [row[1] for row in rows if len(row) == 2 and row[0].isdigit()]
    return np.array([[int(bit) for bit in assembly] for assembly in assemblies], dtype=float)


def largest_dnl(levels):
    # End-point LSB over the central 95 % of codes
    low = int(np.floor((1 - DELTA) / 2 * 256))
    high = min(int(np.floor((1 - (1 - DELTA) / 2) * 256)), 255)
    lsb = (levels[high] - levels[low]) / (high - low)
    return np.max(np.abs(np.diff(levels[low:high + 1]) / lsb - 1.0))


@pytest.mark.parametrize("sample", range(3))
def test_expiry_matrix_and_figures(sample, tmp_path):
    generator = np.random.default_rng(SEED + sample)
    sets = draw_states(generator)
    (tmp_path / "expiry_states.txt").write_text(states_text(sets))
    output = rsdac("expiry-figures", "-folder", tmp_path, "-within", WITHIN)
    printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)

    # Use every table at every temperature
    tables = [table(currents, tmp_path, f"table{index}") for index, currents in enumerate(sets)]
    matrix = np.array([[largest_dnl(assemblies @ currents) for currents in sets]
                       for assemblies in tables])
    written = np.loadtxt(tmp_path / "expiry_matrix.txt", comments="#", skiprows=2)
    assert np.allclose(written[:, 0], TEMPERATURES)
    assert np.allclose(written[:, 1:], matrix, atol=6e-5)

    # Recompute the figures
    temperatures = np.array(TEMPERATURES)
    change = np.abs(temperatures[None, :] - temperatures[:, None])
    breaking = change[matrix > LIMIT]
    hold = change.max() if breaking.size == 0 else change[change < breaking.min() - 1e-6].max()
    assert float(printed["dnl_within_lsb"]) == pytest.approx(matrix[change <= WITHIN].max(), abs=1e-5)
    assert float(printed["dnl_fresh_lsb"]) == pytest.approx(np.diag(matrix).max(), abs=1e-5)
    assert float(printed["dnl_far_lsb"]) == pytest.approx(max(matrix[0, -1], matrix[-1, 0]), abs=1e-5)
    assert float(printed["hold_c"]) == pytest.approx(hold)
