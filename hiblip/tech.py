"""SKY130 layers and the drawing rules that the generators use.

Every length is in nanometres on the 5 nm manufacturing grid. Rule names are
those of the SkyWater SKY130 PDK documentation, Periphery Rules.
"""

import math

from hiblip.errors import ParameterError

KIT = "sky130A"
DBU_UM = 0.001
GRID = 5

# layout coordinates are 32-bit integers of 1 nm
LARGEST = 2**31 - 1

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "capm": (89, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# rule name: value in nm
RULES = {
    "difftap.1": 150,     # diff and tap width
    "difftap.3": 270,     # diff and tap spacing
    "difftap.8": 180,     # n-well enclosure of p-diffusion
    "difftap.9": 340,     # n-diffusion spacing to n-well
    "difftap.10": 180,    # n-well enclosure of n-tap
    "difftap.11": 130,    # p-tap spacing to n-well
    "nwell.1": 840,       # n-well width
    "nwell.2a": 1270,     # n-well spacing
    "poly.1a": 150,       # poly width
    "poly.2": 210,        # poly spacing
    "poly.4": 75,         # field poly spacing to diffusion
    "poly.7": 250,        # diffusion extension beyond gate
    "poly.8": 130,        # poly extension beyond diffusion (end cap)
    "licon.1": 170,       # licon size
    "licon.2": 170,       # licon spacing
    "licon.13": 90,       # npc spacing to diffusion licon
    "licon.5a": 40,       # diffusion enclosure of licon
    "licon.5c": 60,       # diffusion enclosure of licon in one direction
    "licon.7": 120,       # tap enclosure of licon in one direction
    "licon.8": 50,        # poly enclosure of licon
    "licon.8a": 80,       # poly enclosure of licon in one direction
    "licon.15": 100,      # npc enclosure of poly licon
    "licon.11": 55,       # diffusion licon spacing to gate
    "licon.14": 190,      # poly licon spacing to diffusion
    "licon.9+psd.5a": 235,   # poly licon to psdm (licon.9) plus psdm enclosure of p-diffusion
    "li.1": 170,          # li width
    "li.3": 170,          # li spacing
    "li.5": 80,           # li enclosure of licon in one direction
    "li.6": 56100,        # li area, nm^2 / 1000
    "ct.1": 170,          # mcon size
    "ct.2": 190,          # mcon spacing
    "m1.1": 140,          # met1 width
    "m1.2": 140,          # met1 spacing
    "m1.4": 30,           # met1 enclosure of mcon
    "m1.5": 60,           # met1 enclosure of mcon in one direction
    "m1.6": 83000,        # met1 area, nm^2 / 1000
    "via.1a": 150,        # via size
    "via.2": 170,         # via spacing
    "via.4a": 55,         # met1 enclosure of via
    "via.5a": 85,         # met1 enclosure of via in one direction
    "m2.1": 140,          # met2 width
    "m2.2": 140,          # met2 spacing
    "m2.4": 55,           # met2 enclosure of via
    "m2.5": 85,           # met2 enclosure of via in one direction
    "m3.1": 300,          # met3 width
    "m3.2": 300,          # met3 spacing
    "via3.1": 200,        # via3 size
    "via3.2": 200,        # via3 spacing
    "via3.4": 60,         # met3 enclosure of via3
    "m4.1": 300,          # met4 width
    "m4.2": 300,          # met4 spacing
    "m4.3": 65,           # met4 enclosure of via3
    "via4.1": 800,        # via4 size
    "via4.2": 800,        # via4 spacing
    "via4.4": 190,        # met4 enclosure of via4
    "m5.1": 1600,         # met5 width
    "m5.2": 1600,         # met5 spacing
    "m5.3": 310,          # met5 enclosure of via4
    "capm.1": 1000,       # capm width
    "capm.2a": 840,       # capm spacing
    "capm.3": 140,        # met3 enclosure of capm
    "capm.4": 140,        # capm enclosure of via3
    "capm.5": 140,        # capm spacing to via3 off the capacitor
    "nsd.1": 380,         # implant width (psd.1 alike)
    "nsd.2": 380,         # implant spacing (psd.2 alike)
    "nsd.5a": 125,        # implant enclosure of diffusion and tap (psd.5a alike)
    "npc.1": 270,         # npc width
}

# thin-oxide devices: gds type, implant, minimum W and L in nm
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "type": "n", "implant": "nsdm",
                  "min_w": 420, "min_l": 150},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "type": "p", "implant": "psdm",
                  "min_w": 420, "min_l": 150},
}


def rule(name):
    return RULES[name]


def device(name, kit=KIT):
    if kit != KIT:
        raise ParameterError("kit", f"only {KIT} is supported, got {kit!r}")
    if not isinstance(name, str) or name not in DEVICES:
        raise ParameterError("device", f"one of {', '.join(DEVICES)} expected, got {name!r}")
    return DEVICES[name]


def to_nm(value_um, parameter):
    """Micrometres to nanometres, which must fall on the manufacturing grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ParameterError(parameter, f"a number in um expected, got {value_um!r}")
    if isinstance(value_um, float) and not math.isfinite(value_um):
        raise ParameterError(parameter, f"a finite size in um expected, got {value_um}")
    nm = round(value_um * 1000)
    if abs(nm) > LARGEST:
        raise ParameterError(parameter, f"{value_um} um is beyond the {LARGEST / 1e6:g} mm that a layout "
                             "coordinate can hold")
    if abs(nm - value_um * 1000) > 1e-6 or nm % GRID:
        raise ParameterError(parameter, f"{value_um} um is off the {GRID} nm grid")
    return nm


def snap_up(nm):
    return -(-nm // GRID) * GRID
