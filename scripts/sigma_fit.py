#!/usr/bin/env python3
# Sigma factors of the margin model

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rhovell import model  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
STDCELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
CELLS = ["rhovell_bitcell", "rhovell_assist", "rhovell_ctrl", "rhovell_wdrv", "rhovell_rowdec"]
OUTPUT = ROOT / "rhovell" / "sigma_fit.json"

# sigma of the mismatch benches, mV, from the last whole sign-off run
WM_TARGET = {"corner": "ss", "temp": -40.0, "vdd": 0.75, "code": 3, "sigma_mv": 13.6}
HSNM_TARGETS = {"tt": 5.77, "ss": 5.32, "sf": 6.34, "fs": 6.62, "ff": 6.22}
HSNM_AT = {"temp": 125.0, "vdd": 0.75}

# kit corner of each library, as the sign-off's corners use them
LIBRARIES = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"),
    "sf": ("mos_sf", "res_typ", "cap_typ", "hbt_typ", "dio_tt"),
    "fs": ("mos_fs", "res_typ", "cap_typ", "hbt_typ", "dio_tt"),
}


def progress(message):
    print(f"sigma_fit: {message}", file=sys.stderr, flush=True)


def write_header(path, corner, supply, temperature):
    mos, res, cap, hbt, dio = LIBRARIES[corner]
    path.write_text(
        f"* {corner} vdd={supply:g}\n"
        f".lib {MODELS}/cornerMOSlv.lib {mos}\n"
        f".lib {MODELS}/cornerRES.lib {res}\n"
        f".lib {MODELS}/cornerCAP.lib {cap}\n"
        f".lib {MODELS}/cornerDIO.lib {dio}\n"
        f".temp {temperature:g}\n"
        f".param vdd={supply:g}\n")


def write_netlist(path):
    parts = [(ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS]
    text = STDCELLS.read_text()
    start = text.index(".subckt sg13g2_buf_2 ")
    parts.append(text[start:text.index(".ends", start) + len(".ends")] + "\n")
    path.write_text("\n".join(parts))


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {OSDI}/{name}" for name in ("psp103.osdi", "psp103_nqs.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def characterise(folder, corner, supply, temperature, columns):
    work = folder / corner
    work.mkdir(parents=True)
    write_spiceinit(work)
    write_header(work / "header.spice", corner, supply, temperature)
    write_netlist(work / "cells.spice")
    return model.characterise(work / "header.spice", work / "cells.spice", supply, work, corner,
                              temperatures=(temperature,), factors={"wm": 1.0, "hsnm": 1.0},
                              progress=progress, columns=columns)


def fit(folder):
    # write margin at its one mismatch point
    parameters = characterise(folder, WM_TARGET["corner"], WM_TARGET["vdd"], WM_TARGET["temp"], True)
    sizes = parameters.sizes
    corner = parameters.temperatures[WM_TARGET["temp"]]
    wm, wm_raw = model.write_statistics(corner, WM_TARGET["code"], WM_TARGET["vdd"], sizes)
    wm_factor = WM_TARGET["sigma_mv"] / (1e3 * wm_raw)
    progress(f"wm at ss: {1e3 * wm:.1f} mV, raw sigma {1e3 * wm_raw:.2f} mV, factor {wm_factor:.3f}")

    # hold margin at every corner, one factor by least squares
    raw, means = {}, {}
    for name in HSNM_TARGETS:
        parameters = characterise(folder / "hold", name, HSNM_AT["vdd"], HSNM_AT["temp"], False)
        mean, sigma = model.hold_statistics(parameters.temperatures[HSNM_AT["temp"]], HSNM_AT["vdd"], sizes)
        raw[name], means[name] = 1e3 * sigma, 1e3 * mean
        progress(f"hsnm at {name}: {means[name]:.1f} mV, raw sigma {raw[name]:.2f} mV")
    hsnm_factor = (sum(HSNM_TARGETS[name] * raw[name] for name in raw)
                   / sum(raw[name] ** 2 for name in raw))
    progress(f"hsnm factor {hsnm_factor:.3f}")

    return {
        "generated": "by scripts/sigma_fit.py (make sigma-fit); do not edit",
        "factors": {"wm": round(wm_factor, 4), "hsnm": round(hsnm_factor, 4)},
        "cell_sizes": {name: {"kind": size["kind"], "w_um": size["w"], "l_um": size["l"]}
                       for name, size in sorted(sizes.items())},
        "wm": dict(WM_TARGET, model_mv=round(1e3 * wm, 2), raw_sigma_mv=round(1e3 * wm_raw, 3)),
        "hsnm": {name: {"sigma_mv": HSNM_TARGETS[name], "model_mv": round(means[name], 2),
                        "raw_sigma_mv": round(raw[name], 3),
                        "fitted_sigma_mv": round(hsnm_factor * raw[name], 3)}
                 for name in HSNM_TARGETS} | {"at": HSNM_AT},
    }


def main():
    parser = argparse.ArgumentParser(description="Fit the margin model's sigma factors")
    parser.add_argument("--output", default=str(OUTPUT))
    options = parser.parse_args()
    with tempfile.TemporaryDirectory(prefix="sigma_fit_") as folder:
        result = fit(Path(folder))
    Path(options.output).write_text(json.dumps(result, indent=2) + "\n")
    progress(f"wrote {options.output}")


if __name__ == "__main__":
    main()
