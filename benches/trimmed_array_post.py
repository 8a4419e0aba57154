#!/usr/bin/env python3
"""Checkerboard figures of the trimmed_array bench."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from rhovell import pattern  # noqa: E402
from rhovell.array import array_figures  # noqa: E402
from rhovell.measure import read_wrdata  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["v(clk)"] + [f"v(q{bit})" for bit in range(pattern.BITS)]
    print(f"reading {folder / 'trimmed_array_waves.txt'}", file=sys.stderr)
    waves = read_wrdata(folder / "trimmed_array_waves.txt", ["time"] + names)
    errors, access_ns = array_figures(
        waves["time"], waves["v(clk)"], [waves[name] for name in names[1:]],
        pattern.checkerboard_sequence())
    print(f"bit_errors = {errors}")
    print(f"t_access_ns = {access_ns:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
