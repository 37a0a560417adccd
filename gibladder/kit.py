import os
from pathlib import Path

NAME = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# LAYERS (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
PR_BOUNDARY = (189, 4)

PIN_LAYERS = {"Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
              "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
              "Metal3": (METAL3, METAL3_PIN, METAL3_TEXT),
              "Metal4": (METAL4, METAL4_PIN, METAL4_TEXT),
              "Metal5": (METAL5, METAL5_PIN, METAL5_TEXT),
              "TopMetal1": (TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT)}

# RULES (um)
GRID = 0.005
MOS_W_MIN = 0.15
MOS_L_MIN = 0.13
ACTIV_SPACE = 0.21
GATE_EXTENSION = 0.18
POLY_SPACE = 0.18
POLY_ACTIV_SPACE = 0.07
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_ACTIV_ENCLOSURE = 0.07
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL1_AREA = 0.09
METAL2_WIDTH = 0.20
METAL2_SPACE = 0.21
METAL3_WIDTH = 0.20
METAL3_SPACE = 0.21
VIA1_SIZE = 0.19
NWELL_ACTIV_SPACE = 0.31
NWELL_ACTIV_ENCLOSURE = 0.31
NTAP_WIDTH_MIN = 1.0            # ntap1 grows nBuLay by 0.48 um, and NBL.a asks 1 um
NWELL_NTAP_ENCLOSURE = 0.24
PSD_PTAP_ENCLOSURE = 0.03
PSD_NACTIV_SPACE = 0.18
METAL4_SPACE = 0.21
METAL5_WIDE_SPACE = 0.24        # M5.e, beside a line wider than 0.39 um
TOPMETAL1_WIDTH = 1.64
TOPMETAL1_SPACE = 1.64
MIM_SIDE_MIN = 1.14
MIM_AREA_MIN = 1.3              # per device
METAL5_MIM_ENCLOSURE = 0.60
RPPD_W_MIN = 0.5
RPPD_L_MIN = 0.5

# SIMULATION
CMIM_MODEL = "cap_cmim"
RPPD_MODEL = "res_rppd"

CORNER_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff",
                   "sf": "mos_sf", "fs": "mos_fs"}


def root(kit=NAME):
    """Folder of the named kit under PDK_ROOT, or a clear error."""
    if kit != NAME:
        raise ValueError(f"kit {kit!r} is not supported; gibladder is drawn for {NAME}")
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise FileNotFoundError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    folder = Path(base) / kit
    if not folder.is_dir():
        raise FileNotFoundError(f"kit folder {folder} does not exist (PDK_ROOT={base})")
    return folder


def klayout_path(kit=NAME):
    return root(kit) / "libs.tech" / "klayout"


def ngspice_folder(kit=NAME):
    return root(kit) / "libs.tech" / "ngspice"


def on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6
