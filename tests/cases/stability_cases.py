"""Generator of the stability test records."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# the stability bench's grid, 100 points a decade from 10 MHz past 20 GHz
GRID = 10 ** np.arange(7.0, 10.315, 0.01)


def write(name, frequency, s11, s21, s12, s22):
    columns = [np.broadcast_to(np.asarray(value, dtype=complex), frequency.shape) for value in (s11, s21, s12, s22)]
    lines = ["# Hz S RI R 50"]
    for index, point in enumerate(frequency):
        values = " ".join(f"{column[index].real:.12e} {column[index].imag:.12e}" for column in columns)
        lines.append(f"{point:.12e} {values}")
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"stability_cases: wrote {name}")


def main():
    # write every record beside this script, from wherever it is run
    # With S11 = S12 = 0, mu = 1/|S22|: falling and rising ramps put the least at either end
    ramp = np.linspace(0.5, 0.8, GRID.size)
    write("stability_rising.s2p", GRID, 0.0, 4.0, 0.0, ramp * np.exp(0.7j))
    write("stability_falling.s2p", GRID, 0.0, 4.0, 0.0, ramp[::-1] * np.exp(0.7j))

    # one point of |S22| 0.9 at 1 GHz inside a flat 0.5
    s22 = np.where(np.isclose(GRID, 1e9), 0.9, 0.5)
    write("stability_dip.s2p", GRID, 0.0, 4.0, 0.0, s22)

    # mu near 1 at 10 MHz, 1.05 just under 1 GHz, and dips of 1.25 and 1.6 above it in either order
    lossless = np.interp(np.log10(GRID), [7.0, 8.0], [1 - 1e-6, 0.5])
    lossless = np.where(np.isclose(GRID, 10 ** 8.99), 1 / 1.05, lossless)
    first, second = np.isclose(GRID, 10 ** 9.3), np.isclose(GRID, 10 ** 10.1)
    write("stability_above_1g_early.s2p", GRID, 0.0, 4.0, 0.0, np.where(first, 0.8, np.where(second, 0.625, lossless)))
    write("stability_above_1g_late.s2p", GRID, 0.0, 4.0, 0.0, np.where(first, 0.625, np.where(second, 0.8, lossless)))

    # records that stop at 10 GHz and start at 100 MHz
    write("stability_to_10g.s2p", GRID[GRID <= 1.0001e10], 0.0, 4.0, 0.0, 0.5)
    write("stability_from_100m.s2p", GRID[GRID >= 0.9999e8], 0.0, 4.0, 0.0, 0.5)


if __name__ == "__main__":
    main()
