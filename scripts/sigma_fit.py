#!/usr/bin/env python3
# Sigma factors of the margin model

import argparse
import json
import math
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
CELLS = ["rhovell_bitcell", "rhovell_assist", "rhovell_ctrl", "rhovell_wdrv", "rhovell_rowdec", "rhovell_rdpath",
         "rhovell_precharge"]
OUTPUT = ROOT / "rhovell" / "sigma_fit.json"

# Write margin of the wm bench's mismatch runs, one column, -40 C, 0.75 V, in mV.
# The factor of each code is fitted at ss and checked at sf, code 0.
WM_AT = {"temp": -40.0, "vdd": 0.75}
WM_FITS = [
    {"corner": "ss", "code": 0, "samples": 32, "mean_mv": 120.0, "sigma_mv": 14.65,
     "run": "design review, write-margin runs at code 0"},
    {"corner": "ss", "code": 1, "samples": 31, "mean_mv": 148.9, "sigma_mv": 13.72,
     "run": "signoff sim wm at code 1, 32 samples, sample 32 stopped in the solver"},
    {"corner": "ss", "code": 2, "samples": 32, "mean_mv": 154.6, "sigma_mv": 13.75,
     "run": "signoff sim wm at code 2, 32 samples"},
    {"corner": "ss", "code": 3, "samples": 64, "mean_mv": 156.9, "sigma_mv": 13.0,
     "run": "whole sign-off run on a25f169"},
]
WM_CHECK = {"corner": "sf", "code": 0, "samples": 32, "mean_mv": 110.3, "sigma_mv": 14.57,
            "run": "design review, write-margin runs at code 0"}

# hold SNM sigma of the mismatch benches, mV, from the last whole sign-off run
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
    raw = {"wm": {code: 1.0 for code in model.CODES}, "hsnm": 1.0}
    return model.characterise(work / "header.spice", work / "cells.spice", supply, work, corner,
                              temperatures=(temperature,), factors=raw, progress=progress, columns=columns)


def standard_error(samples):
    """Relative standard error of a sigma measured on this many samples."""
    return 1 / math.sqrt(2 * (samples - 1))


def write_statistics(folder, corner_name, codes):
    """Model WM and raw sensitivity sigma in mV at each code, one corner at WM_AT."""
    parameters = characterise(folder, corner_name, WM_AT["vdd"], WM_AT["temp"], True)
    corner = parameters.temperatures[WM_AT["temp"]]
    result = {}
    for code in codes:
        wm, raw = model.write_statistics(corner, code, WM_AT["vdd"], parameters.sizes)
        result[code] = (1e3 * wm, 1e3 * raw)
        progress(f"wm at {corner_name}, code {code}: {1e3 * wm:.1f} mV, raw sigma {1e3 * raw:.2f} mV")
    return parameters.sizes, result


def fit(folder):
    # write margin, one factor a code at ss
    sizes, statistics = write_statistics(folder / "wm", "ss", [point["code"] for point in WM_FITS])
    fitted, factors = [], {}
    for point in WM_FITS:
        wm, raw = statistics[point["code"]]
        factors[point["code"]] = point["sigma_mv"] / raw
        fitted.append(dict(point, **WM_AT, model_mv=round(wm, 2), raw_sigma_mv=round(raw, 3),
                           factor=round(factors[point["code"]], 4)))
        progress(f"code {point['code']}: factor {factors[point['code']]:.3f}")

    # check at a point the factors were not fitted on
    _, checked = write_statistics(folder / "check", WM_CHECK["corner"], [WM_CHECK["code"]])
    wm, raw = checked[WM_CHECK["code"]]
    predicted = factors[WM_CHECK["code"]] * raw
    error = predicted - WM_CHECK["sigma_mv"]
    tolerance = 2 * standard_error(WM_CHECK["samples"]) * WM_CHECK["sigma_mv"]
    check = dict(WM_CHECK, **WM_AT, model_mv=round(wm, 2), raw_sigma_mv=round(raw, 3),
                 model_sigma_mv=round(predicted, 3), error_mv=round(error, 3),
                 error_pct=round(100 * error / WM_CHECK["sigma_mv"], 1), tolerance_mv=round(tolerance, 3))
    progress(f"check at {WM_CHECK['corner']}, code {WM_CHECK['code']}: model sigma {predicted:.2f} mV, "
             f"measured {WM_CHECK['sigma_mv']:.2f} mV, error {error:+.2f} mV (tolerance {tolerance:.2f} mV)")
    if not abs(error) <= tolerance:
        raise model.ModelError(f"the fitted sigma misses the check point by {error:+.2f} mV, "
                               f"over two standard errors of its {WM_CHECK['samples']} samples")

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
        "factors": {
            "wm": {str(code): round(factor, 4) for code, factor in sorted(factors.items())},
            "wm_samples": {str(point["code"]): point["samples"] for point in WM_FITS},
            "hsnm": round(hsnm_factor, 4),
        },
        "cell_sizes": {name: {"kind": size["kind"], "w_um": size["w"], "l_um": size["l"]}
                       for name, size in sorted(sizes.items())},
        "wm_fitted_on": fitted,
        "wm_checked_on": check,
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
        try:
            result = fit(Path(folder))
        except (model.ModelError, model.MeasurementError) as error:
            progress(f"ERROR {error}")
            return 1
    Path(options.output).write_text(json.dumps(result, indent=2) + "\n")
    progress(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
