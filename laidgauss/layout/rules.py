GRID = 5

# gds layer and datatype
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVI = (75, 20)
LVNATIVE = (81, 60)
HVNTM = (125, 20)
URPM = (79, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
CAPM = (89, 44)
MET4 = (71, 20)

# all lengths in nm
RULES = {
    "difftap.3": 270,     # diffusion spacing
    "difftap.8": 180,     # nwell enclosure of p diffusion
    "difftap.10": 180,    # nwell enclosure of n tap
    "difftap.15a": 300,   # thick-oxide diffusion spacing
    "difftap.22": 180,    # hvi enclosure of thick-oxide diffusion
    "poly.2": 210,        # poly spacing
    "poly.7": 250,        # diffusion beyond gate
    "poly.8": 130,        # poly beyond diffusion
    "licon.1": 170,       # licon size
    "licon.1b": 190,      # precision resistor licon width
    "licon.1c": 2000,     # precision resistor licon length
    "licon.2": 170,       # licon spacing
    "licon.5a": 40,       # diffusion enclosure of licon
    "licon.5c": 60,       # diffusion enclosure of licon, one direction
    "licon.7": 120,       # tap enclosure of licon, one direction
    "licon.8": 50,        # poly enclosure of licon
    "licon.8a": 80,       # poly enclosure of licon, one direction
    "licon.11": 55,       # diffusion licon to gate
    "licon.14": 190,      # poly licon to diffusion
    "li.3": 170,          # li spacing
    "li.5": 80,           # li enclosure of licon, one direction
    "ct.1": 170,          # mcon size
    "ct.2": 190,          # mcon spacing
    "met1.2": 140,        # met1 spacing
    "met1.4": 30,         # met1 enclosure of mcon
    "met1.5": 60,         # met1 enclosure of mcon, one direction
    "via.1a": 150,        # via1 size
    "via.4a": 55,         # met1 enclosure of via1
    "via.5a": 85,         # met1 enclosure of via1, one direction
    "met2.2": 140,        # met2 spacing
    "met2.4": 55,         # met2 enclosure of via1
    "met2.5": 85,         # met2 enclosure of via1, one direction
    "via2.1a": 200,       # via2 size
    "via2.4": 40,         # met2 enclosure of via2
    "via2.4a": 85,        # met2 enclosure of via2, one direction
    "met3.1": 300,        # met3 width
    "met3.2": 300,        # met3 spacing
    "met3.3d": 400,       # met3 spacing to met3 wider than 3 um
    "met3.4": 65,         # met3 enclosure of via2
    "met3.6": 240000,     # met3 area, nm2
    "via3.1": 200,        # via3 size
    "via3.2": 200,        # via3 spacing
    "via3.4": 60,         # met3 enclosure of via3
    "via3.5": 90,         # met3 enclosure of via3, one direction
    "met4.1": 300,        # met4 width
    "met4.2": 300,        # met4 spacing
    "met4.3": 65,         # met4 enclosure of via3
    "met4.5b": 400,       # met4 spacing to met4 wider than 3 um
    "capm.2b": 1200,      # bottom plate spacing, from the capm grown by capm.3
    "capm.3": 140,        # met3 enclosure of capm
    "capm.4": 140,        # capm enclosure of via3
    "capm.5": 140,        # capm spacing to via3
    "capm.11": 500,       # capm spacing to met3 off its bottom plate
    "nsd.5a": 125,        # nsdm enclosure of diffusion
    "psd.5a": 125,        # psdm enclosure of diffusion
    "psd.5b": 125,        # psdm enclosure of tap
    "lvtn.4b": 180,       # lvtn enclosure of gate
    "urpm.1a": 1270,      # urpm width
    "nwell.2a": 1270,     # nwell spacing
    "hvi.2a": 700,        # hvi spacing, also hvi to nwell
}

# layout choices, most of them the least that the rules allow
TAP_WIDTH = RULES["licon.1"] + 2 * RULES["licon.7"]
STRAP_WIDTH = max(RULES["ct.1"] + 2 * RULES["met1.5"], RULES["via.1a"] + 2 * RULES["via.4a"])
NPC_ENCLOSURE = 100        # npc around poly licons
PSDM_RESISTOR = 110        # psdm around a precision resistor, as Magic writes it
NPC_RESISTOR = 95          # npc around a precision resistor, as Magic writes it
URPM_RESISTOR = 200        # urpm around a precision resistor, as Magic writes it
HVNTM_ENCLOSURE = 185      # hvntm around thick-oxide n diffusion, as Magic writes it
RESISTOR_WIDTH = 350       # res_xhigh_po_0p35
RESISTOR_HEAD = RULES["licon.1c"] + 2 * RULES["licon.8a"]
RESISTOR_SPACING = 480     # between resistor bars, as the kit's generator draws them
STUB_WIDTH = max(RULES["via2.1a"] + 2 * RULES["via2.4"], RULES["via.1a"] + 2 * RULES["met2.4"])
STUB_PITCH = STUB_WIDTH + RULES["met2.2"]
TRACK_WIDTH = max(RULES["via2.1a"] + 2 * RULES["met3.4"], RULES["via3.1"] + 2 * RULES["via3.4"], RULES["met3.1"])
TRACK_PITCH = TRACK_WIDTH + RULES["met3.2"]
TRACK_MINIMUM = -(-RULES["met3.6"] // TRACK_WIDTH // GRID) * GRID

# block outlines hold each block's wells and implants, so the widest rule across the gap is a well spacing
BLOCK_SPACING = max(RULES["nwell.2a"], RULES["hvi.2a"])
DEFAULT_SPACING = 1500
DUMMY_REACH = 1000         # the check's farthest gap from an array's end to its dummy
VIA1_LANDING = RULES["via.1a"] // 2 + RULES["via.5a"]   # stub center to strap end

# mim capacitors over the rows, their straps on met4
CAP_STRAP_WIDTH = max(RULES["via3.1"] + 2 * RULES["met4.3"], RULES["met4.1"])
CAP_STRAP_PITCH = CAP_STRAP_WIDTH + RULES["met4.5b"]
CAP_SPACING = RULES["capm.2b"]
CAP_VIA_GAP = max(RULES["capm.5"], RULES["met4.5b"] + RULES["met4.3"])   # capm edge to the bottom plate's via3
CAP_TAB = CAP_VIA_GAP + RULES["via3.1"] + RULES["via3.5"]                 # bottom plate's reach past the capm
# the capm keeps capm.3 + capm.2b from the channel, more than capm.11 asks, because Magic checks capm.11 as
# 1.34 um and KLayout holds other met3 to capm.2b from the capm grown by capm.3
CAP_CLEARANCE = max(RULES["capm.3"] + RULES["capm.2b"], RULES["capm.11"], CAP_TAB + RULES["met3.3d"])

# implants and wells per device kind
KINDS = {
    "nfet_03v3_nvt": {"select": NSDM, "marks": [LVTN, HVI, LVNATIVE, HVNTM], "well": None, "thick": True},
    "nfet_01v8": {"select": NSDM, "marks": [], "well": None, "thick": False},
    "nfet_01v8_lvt": {"select": NSDM, "marks": [LVTN], "well": None, "thick": False},
    "pfet_01v8": {"select": PSDM, "marks": [], "well": NWELL, "thick": False},
    "pfet_01v8_lvt": {"select": PSDM, "marks": [LVTN], "well": NWELL, "thick": False},
}

# marker enclosure of the diffusion
MARKS = {LVTN: RULES["lvtn.4b"], HVI: RULES["difftap.22"], LVNATIVE: RULES["lvtn.4b"], HVNTM: HVNTM_ENCLOSURE}


def snap(value):
    return value // GRID * GRID


def nm(microns):
    return int(round(microns * 1000 / GRID)) * GRID
