#!/usr/bin/env python3
"""Column supply droop at each assist code"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhovell.measure import read_wrdata, restore_overshoot, window_end_droop  # noqa: E402

CODES = range(4)
PATTERNS = (("zeros", "v(vddc_a)"), ("ones", "v(vddc_b)"))


def droops(run, supply):
    """Droop in % of the supply and the restore's kick above it in mV, keyed by (code, pattern)."""
    droop, kick = {}, {}
    for code in CODES:
        data = read_wrdata(run / f"droop_code{code}.txt", ["time", "v(pdp)"] + [node for _, node in PATTERNS])
        for pattern, node in PATTERNS:
            droop[code, pattern] = 100 * window_end_droop(data["time"], data[node], data["v(pdp)"], supply)
            kick[code, pattern] = 1e3 * restore_overshoot(data["time"], data[node], data["v(pdp)"], supply)
    return droop, kick


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    # droop of both columns at every code
    droop, kick = droops(run, supply)
    print(f"read {len(CODES)} write windows", file=sys.stderr)
    for code in CODES:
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
