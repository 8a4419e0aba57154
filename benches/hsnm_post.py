#!/usr/bin/env python3
"""Hold SNM from the two transfer curves"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhovell.measure import butterfly_snm, read_wrdata  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))

# read both inverter curves
q_to_qb = read_wrdata(run / "hsnm_q_to_qb.txt", ["v-sweep", "v(xc.qb)"])
qb_to_q = read_wrdata(run / "hsnm_qb_to_q.txt", ["v-sweep", "v(xc.q)"])

# largest squares, node A = Q
lobes = butterfly_snm(q_to_qb["v-sweep"], q_to_qb["v(xc.qb)"],
                      qb_to_q["v-sweep"], qb_to_q["v(xc.q)"])

print(f"hsnm_lobe0_mv = {1e3 * lobes.a_low:.3f}")
print(f"hsnm_lobe1_mv = {1e3 * lobes.a_high:.3f}")
print(f"hsnm_mv = {1e3 * lobes.worst:.3f}")
