"""Kit set-up for the project's own ngspice runs and reading of their output."""

import os
from pathlib import Path

MODELS = "libs.tech/ngspice/models"
CORNER_LIBS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs"),
    "ss_bcs": ("mos_ss", "res_bcs", "cap_bcs", "hbt_bcs"),
    "ff_wcs": ("mos_ff", "res_wcs", "cap_wcs", "hbt_wcs"),
}

# Same corners as the locked limits: process, supply, temperature
CORNERS = {
    "tt": ("tt", 3.3, 27),
    "slow_cold": ("ss", 3.0, -40),
    "fast_hot": ("ff", 3.6, 125),
}

# Crossings of the specification's ranges that no locked corner reaches
CROSSINGS = {
    "slow_hot_low": ("ss", 3.0, 125),
    "fast_hot_low": ("ff", 3.0, 125),
    "slow_mos_fast_passives": ("ss_bcs", 3.0, -40),
    "fast_mos_slow_passives": ("ff_wcs", 3.0, 125),
}


def kit_root():
    """Return the IHP SG13G2 kit folder, failing if it is missing."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (root / MODELS).is_dir():
        raise FileNotFoundError(f"no IHP SG13G2 models under {root}")
    return root


def kit_header(process):
    """Return the .lib lines of one process corner."""
    models = kit_root() / MODELS
    mos, res, cap, hbt = CORNER_LIBS[process]
    return "\n".join([
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".lib {models}/cornerHBT.lib {hbt}",
    ])


def write_spiceinit(folder):
    """Write the .spiceinit that loads the kit's compiled models."""
    osdi = kit_root() / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def read_table(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    for row in rows:
        if len(row) != len(names):
            raise ValueError(f"{path}: row of {len(row)} values under {len(names)} names")
    return {name: [float(row[k]) for row in rows] for k, name in enumerate(names)}
