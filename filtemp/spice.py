"""Kit set-up for the project's own ngspice runs and reading of their output."""

import os
import re
from pathlib import Path

MODELS = "libs.tech/ngspice/models"
CORNER_LIBS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs"),
    "ss_bcs": ("mos_ss", "res_bcs", "cap_bcs", "hbt_bcs"),
    "ff_wcs": ("mos_ff", "res_wcs", "cap_wcs", "hbt_wcs"),
    "ff_npn_bcs_res_wcs": ("mos_ff", "res_wcs", "cap_wcs", "hbt_bcs"),
    "ss_npn_wcs_res_bcs": ("mos_ss", "res_bcs", "cap_bcs", "hbt_wcs"),
}

# The logic supply of each process corner, low with the slow MOS and high with the fast
LOGIC_SUPPLY = {"tt": 1.2, "ss": 1.08, "ff": 1.32, "ss_bcs": 1.08, "ff_wcs": 1.32,
                "ff_npn_bcs_res_wcs": 1.32, "ss_npn_wcs_res_bcs": 1.08}

# Same corners as the locked limits: process, supply, temperature
CORNERS = {
    "tt": ("tt", 3.3, 27),
    "slow_cold": ("ss", 3.0, -40),
    "fast_hot": ("ff", 3.6, 125),
}

# Crossings of the specification's ranges that no locked corner reaches; the last two cross
# the npn13G2 against rppd and cap_cmim, as the crossed corners' configuration does
CROSSINGS = {
    "slow_hot_low": ("ss", 3.0, 125),
    "fast_hot_low": ("ff", 3.0, 125),
    "slow_mos_fast_passives": ("ss_bcs", 3.0, -40),
    "fast_mos_slow_passives": ("ff_wcs", 3.0, 125),
    "ff_npn_bcs_res_wcs": ("ff_npn_bcs_res_wcs", 3.6, 125),
    "ss_npn_wcs_res_bcs": ("ss_npn_wcs_res_bcs", 3.0, -40),
}


def kit_root():
    """Return the IHP SG13G2 kit folder, failing if it is missing."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (root / MODELS).is_dir():
        raise FileNotFoundError(f"no IHP SG13G2 models under {root}")
    return root


def kit_header(process):
    """Return the .lib lines of one process corner and its logic supply."""
    models = kit_root() / MODELS
    mos, res, cap, hbt = CORNER_LIBS[process]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".lib {models}/cornerHBT.lib {hbt}",
        f".param dvdd={LOGIC_SUPPLY[process]}",
    ])


def project_text(text, root):
    """Return deck text with $ROOT replaced, inlining each included file that names $ROOT.

    ngspice reads an included file as it is, so a path under $ROOT inside it (the co-simulated
    logic's compiled RTL) must be replaced before the run.
    """
    def inline(match):
        included = Path(match.group(1).replace("$ROOT", str(root)))
        body = included.read_text()
        return project_text(body, root) if "$ROOT" in body else f".include {included}"

    return re.sub(r"^\.include\s+(\$ROOT/\S+)\s*$", inline, text, flags=re.M | re.I).replace(
        "$ROOT", str(root))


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
