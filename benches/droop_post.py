#!/usr/bin/env python3
"""Column supply droop at each assist code"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhovell.measure import read_wrdata, restore_overshoot, window_end_droop  # noqa: E402

CODES = range(4)
PATTERNS = (("zeros", "v(vddc_a)"), ("ones", "v(vddc_b)"))


def droops(run, supply, codes=CODES):
    """Droop in % of the supply and the restore's kick above it in mV, keyed by (code, pattern)."""
    droop, kick = {}, {}
    for code in codes:
        data = read_wrdata(run / f"droop_code{code}.txt", ["time", "v(pdp)"] + [node for _, node in PATTERNS])
        for pattern, node in PATTERNS:
            droop[code, pattern] = 100 * window_end_droop(data["time"], data[node], data["v(pdp)"], supply)
            kick[code, pattern] = 1e3 * restore_overshoot(data["time"], data[node], data["v(pdp)"], supply)
    return droop, kick


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=int, nargs="+", choices=CODES, default=list(CODES),
                        help="codes that the deck wrote, code 3 among them")
    codes = parser.parse_args().codes
    if 3 not in codes:
        parser.error("the band needs code 3")
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    # droop of both columns at every code
    droop, kick = droops(run, supply, codes)
    print(f"read {len(codes)} write windows", file=sys.stderr)
    for code in codes:
        for pattern, _ in PATTERNS:
            print(f"droop_pct_code{code}_{pattern} = {droop[code, pattern]:.2f}")

    # band of code 3 over both patterns
    code3 = [droop[3, pattern] for pattern, _ in PATTERNS]
    print(f"droop_pct_code3_low = {min(code3):.2f}")
    print(f"droop_pct_code3_high = {max(code3):.2f}")

    # highest VDDC above VDD after any window
    print(f"vddc_over_vdd_mv = {max(kick.values()):.2f}")


if __name__ == "__main__":
    main()
