#!/usr/bin/env python3
"""Rhovell core layout"""

import os
import pathlib
import sys

KLAYOUT_PYTHON = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/rhovell_core.gds"

ROWS = 16
COLUMNS = 16

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "pSD": (14, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}

# rule values (um), from the SG13G2 layout rules
GATE = 0.13                  # Gat.a, the drawn gate length
CONT = 0.16                  # Cnt.a
POLY_ENCLOSURE = 0.07        # Cnt.d
VIA = 0.19                   # V1.a, Vn.a
TOP_VIA = 0.42               # TV1.a
TOP_VIA_ENCLOSURE = 0.42     # TV1.d
TOP_METAL_WIDTH = 1.64       # TM1.a
NWELL_ENCLOSURE = 0.31       # NW.c
PSD_ENCLOSURE = 0.18         # as the pMOS PCell draws it, so the rows' pSD merge (pSD.b)
PSD_ENCLOSURE_Y = 0.225
TAP_LENGTH = 0.55            # ntap1 nBuLay at least 1 um both ways, NBL.a
PTAP_SIZE = (0.42, 0.48)     # pSD.k area, pSD.j 0.3 from the PD gates

# drawn widths (um)
POLY_PAD = CONT + 2 * POLY_ENCLOSURE
OVERLAP = 0.05               # of a drawn wire onto a PCell's own shape
INVERTER_GATE = 0.20         # poly from PD to PU, as wide as the PU gate
M1_CONT_PAD = (0.35, 0.26)   # poly contact with Via1 above, M1.c1 and M1.d
M1_VIA_PAD = (0.29, 0.32)    # Via1 on a diffusion contact, V1.c1 and M1.d
MN_VIA_PAD = (0.44, 0.33)    # Metal2 to Metal4 via landing, Mn.d area 0.144
RAIL = 0.30
M2_LINE = 0.20
M3_LINE = 0.24
STRIPE = 0.50
STRIPE_X = 1.15              # supply stripes, outside the array

# bitcell frame (um)
CELL_WIDTH = 5.40
CELL_HEIGHT = 2.60
NMOS_Y = 0.45                # bottom of the nMOS row
WWL_Y = 1.09                 # pass-gate contacts and WWL
RWL_Y = 1.55                 # read-gate and Q contacts and RWL
PMOS_Y = 1.95                # bottom of the pull-up row
AXIS = 3.27                  # mirror line of the two inverters
ACTIV_SPACE = 0.21           # Act.b
Q_STRIP_OFFSET = 0.20        # storage node strap, clear of the inverter gate pad
TAP_X = 0.30                 # n-well tap on the VDD rail

# column foot (um), y below the array
FOOT_STRAP_Y = -0.55         # K straps and stacks between the VSS rail and the nMOS row
FOOT_NMOS_TOP = -0.95        # 0.3 um below the row 0 taps (pSD.j)
FOOT_NK_Y = -2.25            # middle node of the K1 stack
FOOT_PDP_Y = -2.65
FOOT_WA0_Y = -3.11
FOOT_WA1_Y = -3.57
FOOT_PMOS_TOP = -3.90        # top of the driver pMOS row, Cnt.e from the WA1 contacts
FOOT_SUPPLY_Y = -5.20        # VDD rail between the driver and header rows
FOOT_HEADER_TOP = -5.70
FOOT_HDR_Y = -7.05
FOOT_PRE_Y = -7.51
FOOT_VDD_Y = -8.05
FOOT_NWELL_BOTTOM = -8.65
FOOT_BOTTOM = -16.50
FOOT_TAP_X = 1.25
FOOT_TIE_X = 1.70            # joins the two VDD rails between the precharge and the header
FOOT_DRIVER_X = (0.10, 1.12, 2.20, 3.73)   # K0A and PK0A, K0B and PK0B, K1B and PK1B, K1A and PK1A
K0_X = 0.915                 # K stacks, clear of the Metal3 column tracks
K1_X = 4.07
K_PMOS_Y = -4.10             # K stacks in the pMOS row, clear of the WA1 line
K_LINE = 0.29                # Metal4 K lines, Via3 and Via4 with endcap enclosure
K1_VIA_DEPTH = 0.70          # of the K1 line's Via4 below the top of its plate
SHIELD_MARGIN = 0.20         # of the Metal4 shield over each bit line track
SHIELD_VDDC_GAP = 0.60       # VDDC is left open to the K plates
SHIELD_BAR_Y = -14.50
SHIELD_BAR = 0.40

# column tracks on Metal3, x within a column
RBL_X = 0.15
WBL_X = 1.68
VDDC_X = AXIS
WBLB_X = 2 * AXIS - WBL_X

# MIM capacitors (um)
MIM_SIDE = 8.0
MIM_M5_MARGIN = 0.6
ISLAND = 1.2
ISLAND_GAP = 0.6
CAP_ROW_Y = (2.80, 14.00)    # bottom of each row's Metal5 plate
STRAP = 1.0
COUPLING_SIDE = 3.70
COUPLING_TOP = -0.90         # top of the K0 capacitor, TM1.b from the even columns' tabs
COUPLING_PITCH = 5.43        # TopMetal1 3.78 um wide, TM1.b 1.64 apart
MIM_SPACE = 0.60             # MIM.b
PLATE_SPACE = 0.30           # Metal5 between the K0 and K1 plates, M5.e
COUPLING_TM1_MARGIN = 0.04   # as the cmim PCell draws its TopMetal1

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
devices = {}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def centred(cell, name, x, y, width, height=None):
    height = width if height is None else height
    box(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(cell, name, x1, y1, x2, y2, width):
    if x1 == x2:
        box(cell, name, x1 - width / 2, y1, x2 + width / 2, y2)
    else:
        box(cell, name, x1, y1 - width / 2, x2, y2 + width / 2)


def device(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in devices:
        devices[key] = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    return devices[key]


def extent(pcell, name):
    result = db.DBox()
    for shape in pcell.each_shape(layer[name]):
        result += shape.dbbox()
    return result


def contact_columns(pcell):
    return sorted({round(shape.dbbox().center().x, 3) for shape in pcell.each_shape(layer["Cont"])})


class Placed:
    """A PCell placed at x, y (its diffusion's lower left), mirrored in x if asked."""

    def __init__(self, parent, pcell, x, y, mirror=False):
        active = extent(pcell, "Activ")
        if mirror:
            trans = db.DTrans(db.DTrans.M90, x + active.right, y)
        else:
            trans = db.DTrans(x, y)
        parent.insert(db.DCellInstArray(pcell.cell_index(), trans))
        gates = {round(shape.dbbox().center().x, 3) for shape in pcell.each_shape(layer["GatPoly"])}
        self.columns = sorted(round((trans * db.DPoint(c, 0)).x, 3) for c in contact_columns(pcell))
        self.gates = sorted(round((trans * db.DPoint(g, 0)).x, 3) for g in gates)
        active = trans * active
        self.bottom, self.top = active.bottom, active.top
        self.left, self.right = active.left, active.right
        poly = trans * extent(pcell, "GatPoly")
        self.poly_bottom, self.poly_top = poly.bottom, poly.top


def poly_contact(cell, x, y, via=False):
    """A contacted poly pad centred at x, y, with Via1 onto Metal2 if asked."""
    centred(cell, "GatPoly", x, y, POLY_PAD)
    centred(cell, "Cont", x, y, CONT)
    centred(cell, "Metal1", x, y, *M1_CONT_PAD)
    if via:
        centred(cell, "Via1", x, y, VIA)


def via_up(cell, x, y, top):
    """Vias from a Metal1 contact column at x, y up to Metal2 or Metal3."""
    centred(cell, "Metal1", x, y, *M1_VIA_PAD)
    centred(cell, "Via1", x, y, VIA)
    centred(cell, "Metal2", x, y, *MN_VIA_PAD)
    if top == "Metal3":
        centred(cell, "Via2", x, y, VIA)


def stack(cell, x, y, low, high):
    """A via stack between two metals at x, y, each metal with a landing pad."""
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    for index in range(order.index(low), order.index(high)):
        centred(cell, vias[index], x, y, VIA)
        for metal in order[index:index + 2]:
            pad = M1_VIA_PAD if metal == "Metal1" else MN_VIA_PAD
            centred(cell, metal, x, y, *pad)


def draw_bitcell():
    cell = layout.create_cell("rhovell_bitcell")
    read_cell = device("nmos", w="0.8u", l="0.13u", ng=2)
    pg_cell = device("nmos", w="0.22u", l="0.13u", ng=1)
    pd_cell = device("nmos", w="0.6u", l="0.13u", ng=2)
    pu_cell = device("pmos", w="0.3u", l="0.2u", ng=2)

    # place the read stack, PG0, the PD pair and PG1 about the axis
    # The two PD and the two PU share their middle diffusion, each pair
    # one two-finger PCell, so both halves are exact mirror images.
    read = Placed(cell, read_cell, 0.0, NMOS_Y)
    pg0 = Placed(cell, pg_cell, read.right + ACTIV_SPACE, NMOS_Y)
    pd_width = extent(pd_cell, "Activ").width()
    pd = Placed(cell, pd_cell, AXIS - pd_width / 2, NMOS_Y)
    pg1 = Placed(cell, pg_cell, 2 * AXIS - pg0.right, NMOS_Y, mirror=True)
    pu_width = extent(pu_cell, "Activ").width()
    pu = Placed(cell, pu_cell, AXIS - pu_width / 2, PMOS_Y)
    assert pd.left - pg0.right >= ACTIV_SPACE - 1e-9

    contact_y = NMOS_Y + 0.15
    pmos_contact_y = PMOS_Y + 0.15
    half = CONT / 2

    # draw the rails, wells and n-well tap
    wire(cell, "Metal1", 0, 0, CELL_WIDTH, 0, RAIL)
    wire(cell, "Metal1", 0, CELL_HEIGHT, CELL_WIDTH, CELL_HEIGHT, RAIL)
    box(cell, "NWell", 0, PMOS_Y - NWELL_ENCLOSURE, CELL_WIDTH, CELL_HEIGHT)
    box(cell, "pSD", pu.left - PSD_ENCLOSURE, PMOS_Y - PSD_ENCLOSURE_Y, pu.right + PSD_ENCLOSURE, CELL_HEIGHT)
    tap_n = device("ntap1", w="1u", l=f"{TAP_LENGTH}u")
    cell.insert(db.DCellInstArray(tap_n.cell_index(), db.DTrans(TAP_X, CELL_HEIGHT - TAP_LENGTH / 2)))

    # tap the substrate between PG1 and the next cell's read stack
    # pSD must stay 0.3 um from every nMOS gate (pSD.j), which only this gap allows.
    tap_p = device("ptap1", w=f"{PTAP_SIZE[0]}u", l=f"{PTAP_SIZE[1]}u")
    tap_x = (pg1.gates[0] + CELL_WIDTH + read.gates[0]) / 2
    cell.insert(db.DCellInstArray(tap_p.cell_index(),
                                  db.DTrans(tap_x - PTAP_SIZE[0] / 2, -PTAP_SIZE[1] / 2)))

    # run the word lines
    wire(cell, "Metal2", 0, WWL_Y, CELL_WIDTH, WWL_Y, M2_LINE)
    wire(cell, "Metal2", 0, RWL_Y, CELL_WIDTH, RWL_Y, M2_LINE)

    # widen the read stack's middle node for M1.d
    centred(cell, "Metal1", read.columns[1], (read.bottom + read.top) / 2, 0.24, read.top - read.bottom)

    # tie the sources to VSS
    for x in (read.columns[2], pd.columns[1]):
        wire(cell, "Metal1", x, 0, x, contact_y, CONT)

    # take the bit lines and the read bit line to Metal3
    for x in (read.columns[0], pg0.columns[0], pg1.columns[1]):
        via_up(cell, x, contact_y, "Metal3")

    # contact the pass gates to WWL
    for placed in (pg0, pg1):
        x = placed.gates[0]
        wire(cell, "GatPoly", x, placed.poly_top - OVERLAP, x, WWL_Y, GATE)
        poly_contact(cell, x, WWL_Y, via=True)

    # contact the read gate to RWL, its pad shifted clear of the RPD pad
    x = read.gates[0]
    wire(cell, "GatPoly", x, read.poly_top - OVERLAP, x, RWL_Y, GATE)
    poly_contact(cell, x + GATE / 2 - POLY_PAD / 2, RWL_Y, via=True)

    # join Q: PG0, PD and PU drains, RPD gate, the other inverter's gate
    q_x = pg0.columns[1] + Q_STRIP_OFFSET
    box(cell, "Metal1", pg0.columns[1] - half, NMOS_Y, pd.columns[0] + half, NMOS_Y + 0.30)
    wire(cell, "Metal1", q_x, contact_y, q_x, pmos_contact_y, CONT)
    box(cell, "Metal1", q_x - half, PMOS_Y + 0.02, pu.columns[0] + half, PMOS_Y + 0.28)
    x = read.gates[1]
    wire(cell, "GatPoly", x, read.poly_top - OVERLAP, x, RWL_Y, GATE)
    rpd_pad = x - GATE / 2 + POLY_PAD / 2
    poly_contact(cell, rpd_pad, RWL_Y)
    gate_pad(cell, pd.gates[1], pu.gates[1], RWL_Y, pd.poly_top, pu.poly_bottom)
    wire(cell, "Metal1", rpd_pad, RWL_Y, pd.gates[1], RWL_Y, M1_CONT_PAD[1])

    # join QB, the mirror image
    qb_x = 2 * AXIS - q_x
    box(cell, "Metal1", pd.columns[2] - half, NMOS_Y, pg1.columns[0] + half, NMOS_Y + 0.30)
    wire(cell, "Metal1", qb_x, contact_y, qb_x, pmos_contact_y, CONT)
    box(cell, "Metal1", pu.columns[2] - half, PMOS_Y + 0.02, qb_x + half, PMOS_Y + 0.28)
    gate_pad(cell, pd.gates[0], pu.gates[0], WWL_Y, pd.poly_top, pu.poly_bottom)
    wire(cell, "Metal1", pd.gates[0], WWL_Y, qb_x, WWL_Y, M1_CONT_PAD[1])

    # take the column supply VDDC to Metal3
    via_up(cell, pu.columns[1], pmos_contact_y, "Metal3")

    # run the column lines
    for x in (RBL_X, WBL_X, VDDC_X, WBLB_X):
        wire(cell, "Metal3", x, 0, x, CELL_HEIGHT, M3_LINE)
    return cell


def gate_pad(cell, pd_x, pu_x, y, pd_top, pu_bottom):
    """An inverter gate from the PD finger at pd_x to the PU finger at pu_x, contacted at y."""
    wire(cell, "GatPoly", pd_x, pd_top - OVERLAP, pd_x, y, INVERTER_GATE)
    wire(cell, "GatPoly", pu_x, y, pu_x, pu_bottom + OVERLAP, INVERTER_GATE)
    left = min(pd_x - POLY_PAD / 2, pu_x - INVERTER_GATE / 2)
    right = max(pd_x + POLY_PAD / 2, pu_x + INVERTER_GATE / 2)
    box(cell, "GatPoly", left, y - POLY_PAD / 2, right, y + POLY_PAD / 2)
    poly_contact(cell, pd_x, y)


def coupling_rows():
    """The bottom of the K0, K1A and K1B capacitors, and the y of the VDDC island below them."""
    k0 = COUPLING_TOP - COUPLING_SIDE
    k1a = k0 - MIM_M5_MARGIN - PLATE_SPACE - MIM_M5_MARGIN - COUPLING_SIDE
    k1b = k1a - MIM_SPACE - COUPLING_SIDE
    island_y = k1b - MIM_M5_MARGIN - PLATE_SPACE - ISLAND / 2
    return (k0, k1a, k1b), island_y


def draw_foot():
    cell = layout.create_cell("rhovell_foot")
    nand_k0_cell = device("nmos", w="1.0u", l="0.13u", ng=1)
    nand_k1_cell = device("nmos", w="2.0u", l="0.13u", ng=2)
    pull_k0_cell = device("pmos", w="0.8u", l="0.13u", ng=1)
    pull_k1_cell = device("pmos", w="1.6u", l="0.13u", ng=2)
    pull_data_cell = device("pmos", w="0.3u", l="0.13u", ng=1)
    header_cell = device("pmos", w="2u", l="0.13u", ng=2)
    precharge_cell = device("pmos", w="0.8u", l="0.13u", ng=1)
    (k0_bottom, k1a_bottom, k1b_bottom), island_y = coupling_rows()
    k0_plate_bottom = k0_bottom - MIM_M5_MARGIN
    k1_plate_top = k0_plate_bottom - PLATE_SPACE
    k1_plate_bottom = k1b_bottom - MIM_M5_MARGIN
    k1_via_y = k1_plate_top - K1_VIA_DEPTH

    # draw the rails, well and tap
    wire(cell, "Metal1", 0, 0, CELL_WIDTH, 0, RAIL)
    wire(cell, "Metal1", 0, FOOT_SUPPLY_Y, CELL_WIDTH, FOOT_SUPPLY_Y, RAIL)
    wire(cell, "Metal1", 0, FOOT_VDD_Y, CELL_WIDTH, FOOT_VDD_Y, RAIL)
    wire(cell, "Metal1", FOOT_TIE_X, FOOT_VDD_Y, FOOT_TIE_X, FOOT_SUPPLY_Y, CONT)
    box(cell, "NWell", -NWELL_ENCLOSURE, FOOT_PMOS_TOP + NWELL_ENCLOSURE, CELL_WIDTH, FOOT_NWELL_BOTTOM)
    tap_n = device("ntap1", w="1u", l=f"{TAP_LENGTH}u")
    cell.insert(db.DCellInstArray(tap_n.cell_index(), db.DTrans(FOOT_TAP_X, FOOT_VDD_Y - TAP_LENGTH / 2)))

    # run the control lines
    for y in (FOOT_PDP_Y, FOOT_WA0_Y, FOOT_WA1_Y, FOOT_HDR_Y, FOOT_PRE_Y):
        wire(cell, "Metal2", 0, y, CELL_WIDTH, y, M2_LINE)

    # place the NAND2 drivers, each pMOS under the nMOS of the same input
    # K0A and K1A take PDP, K0B takes WA0 and K1B takes WA1.
    nmos_cells = (nand_k0_cell, nand_k0_cell, nand_k1_cell, nand_k1_cell)
    pmos_cells = (pull_k0_cell, pull_data_cell, pull_data_cell, pull_k1_cell)
    nmos, pmos = [], []
    for x, n_cell, p_cell in zip(FOOT_DRIVER_X, nmos_cells, pmos_cells):
        n_height = extent(n_cell, "Activ").height()
        p_height = extent(p_cell, "Activ").height()
        nmos.append(Placed(cell, n_cell, x, FOOT_NMOS_TOP - n_height))
        pmos.append(Placed(cell, p_cell, x, FOOT_PMOS_TOP - p_height))
    k0a, k0b, k1b, k1a = nmos
    pk0a, pk0b, pk1b, pk1a = pmos
    nmos_y = (k0a.bottom + k0a.top) / 2
    box(cell, "pSD", 0, pk0a.bottom - 0.30, CELL_WIDTH, pk0a.top + 0.30)

    # tie the nMOS sources to VSS
    for x in (k0b.columns[1], k1b.columns[1]):
        wire(cell, "Metal1", x, nmos_y, x, 0, CONT)

    # join the stacks' middle nodes, NK0 within the row and NK1 below it
    half = CONT / 2
    box(cell, "Metal1", k0a.columns[1] - half, nmos_y - 0.15, k0b.columns[0] + half, nmos_y + 0.15)
    nk1_columns = (k1b.columns[0], k1b.columns[2], k1a.columns[0], k1a.columns[2])
    for x in nk1_columns:
        wire(cell, "Metal1", x, FOOT_NK_Y, x, nmos_y, CONT)
    wire(cell, "Metal1", nk1_columns[0] - half, FOOT_NK_Y, nk1_columns[-1] + half, FOOT_NK_Y, CONT)

    # take the nMOS drains of K0 and K1 above the row, to their stacks
    # K1 is the middle finger of K1A, so that the finger under WBLB is NK1,
    # which does not move while PDP is high.
    for x in (k0a.columns[0], k1a.columns[1]):
        wire(cell, "Metal1", x, FOOT_STRAP_Y, x, k0a.top, CONT)
    wire(cell, "Metal1", k0a.columns[0] - half, FOOT_STRAP_Y, K0_X, FOOT_STRAP_Y, CONT)
    box(cell, "Metal1", K1_X, FOOT_STRAP_Y - M1_VIA_PAD[1] / 2, k1a.columns[1] + half, FOOT_STRAP_Y + M1_VIA_PAD[1] / 2)

    # run each input's gate from its nMOS to its pMOS, contacted on its line
    for n_gate, p_gate in ((k0a.gates[0], pk0a.gates[0]), (k0b.gates[0], pk0b.gates[0]),
                           (k1b.gates[0], pk1b.gates[0]), (k1a.gates[0], pk1a.gates[0]),
                           (k1a.gates[1], pk1a.gates[1])):
        assert abs(n_gate - p_gate) < 1e-6
        wire(cell, "GatPoly", n_gate, pk0a.poly_top - OVERLAP, n_gate, k0a.poly_bottom + OVERLAP, GATE)
    wire(cell, "GatPoly", k1b.gates[1], FOOT_WA1_Y, k1b.gates[1], k1b.poly_bottom + OVERLAP, GATE)
    poly_contact(cell, k0a.gates[0], FOOT_PDP_Y, via=True)
    poly_contact(cell, k0b.gates[0], FOOT_WA0_Y, via=True)
    for placed, y in ((k1b, FOOT_WA1_Y), (k1a, FOOT_PDP_Y)):
        wire(cell, "GatPoly", placed.gates[0] - GATE / 2, y, placed.gates[1] + GATE / 2, y, POLY_PAD)
        poly_contact(cell, placed.columns[1], y, via=True)

    # join the pMOS drains, K0 on Metal1 and K1 over a VDD finger on Metal2
    box(cell, "Metal1", pk0a.columns[1] - half, K_PMOS_Y - M1_VIA_PAD[1] / 2, pk0b.columns[0] + half, pk0b.top - 0.02)
    for x in (pk1b.columns[1], pk1a.columns[1]):
        centred(cell, "Metal1", x, K_PMOS_Y, *M1_VIA_PAD)
        centred(cell, "Via1", x, K_PMOS_Y, VIA)
    box(cell, "Metal2", pk1b.columns[1] - MN_VIA_PAD[0] / 2, K_PMOS_Y - MN_VIA_PAD[1] / 2,
        pk1a.columns[1] + MN_VIA_PAD[0] / 2, K_PMOS_Y + MN_VIA_PAD[1] / 2)

    # tie the pMOS sources to the middle VDD rail
    for placed, x in ((pk0a, pk0a.columns[0]), (pk0b, pk0b.columns[1]), (pk1b, pk1b.columns[0]),
                      (pk1a, pk1a.columns[0]), (pk1a, pk1a.columns[2])):
        wire(cell, "Metal1", x, FOOT_SUPPLY_Y, x, (placed.bottom + placed.top) / 2, CONT)

    # take K0 and K1 up to Metal4, K0 into its plate and K1 down to its own
    # Both K lines run on Metal4 between the column tracks, clear of the bit
    # lines, because K swings the full supply.
    stack(cell, K0_X, FOOT_STRAP_Y, "Metal1", "Metal5")
    stack(cell, K0_X, K_PMOS_Y, "Metal1", "Metal5")
    wire(cell, "Metal4", K0_X, K_PMOS_Y, K0_X, FOOT_STRAP_Y, K_LINE)
    stack(cell, K1_X, FOOT_STRAP_Y, "Metal1", "Metal4")
    stack(cell, K1_X, K_PMOS_Y, "Metal2", "Metal4")
    stack(cell, K1_X, k1_via_y, "Metal4", "Metal5")
    wire(cell, "Metal4", K1_X, k1_via_y, K1_X, FOOT_STRAP_Y, K_LINE)

    # shield the bit line tracks under the K plates with Metal4 on VSS
    # The WBL strip widens on the side away from the K0 line, and the WBLB
    # strip reaches the next column's RBL strip, so the two merge.
    reach = M3_LINE / 2 + SHIELD_MARGIN
    shield_top = COUPLING_TOP + MIM_M5_MARGIN
    for left, right in ((RBL_X - reach, RBL_X + reach), (WBL_X - reach, VDDC_X - SHIELD_VDDC_GAP),
                        (WBLB_X - reach, CELL_WIDTH + RBL_X - reach)):
        box(cell, "Metal4", left, shield_top, right, k1_plate_bottom)
    wire(cell, "Metal4", 0, SHIELD_BAR_Y, CELL_WIDTH, SHIELD_BAR_Y, SHIELD_BAR)

    # place the header and the RBL precharge below the middle rail
    header_size = extent(header_cell, "Activ")
    header = Placed(cell, header_cell, VDDC_X - header_size.center().x, FOOT_HEADER_TOP - header_size.height())
    precharge_size = extent(precharge_cell, "Activ")
    precharge = Placed(cell, precharge_cell, 0, FOOT_HEADER_TOP - precharge_size.height())

    # take the header's drain to VDDC, its sources up to the rail, both gates on HDR
    header_y = (header.bottom + header.top) / 2
    via_up(cell, header.columns[1], header_y, "Metal3")
    for x in (header.columns[0], header.columns[2]):
        wire(cell, "Metal1", x, header_y, x, FOOT_SUPPLY_Y, CONT)
    for x in header.gates:
        wire(cell, "GatPoly", x, header.poly_bottom + OVERLAP, x, FOOT_HDR_Y, GATE)
    wire(cell, "GatPoly", header.gates[0] - GATE / 2, FOOT_HDR_Y, header.gates[1] + GATE / 2, FOOT_HDR_Y, POLY_PAD)
    poly_contact(cell, header.columns[1], FOOT_HDR_Y, via=True)

    # take the precharge's drain to RBL, its gate pad beside the drain
    precharge_y = (precharge.bottom + precharge.top) / 2
    via_up(cell, precharge.columns[0], precharge_y, "Metal3")
    x = precharge.columns[1]
    wire(cell, "Metal1", x, precharge_y, x, FOOT_SUPPLY_Y, CONT)
    x = precharge.gates[0]
    wire(cell, "GatPoly", x, precharge.poly_bottom + OVERLAP, x, FOOT_PRE_Y, GATE)
    wire(cell, "GatPoly", precharge.columns[0], FOOT_PRE_Y, x + GATE / 2, FOOT_PRE_Y, POLY_PAD)
    poly_contact(cell, precharge.columns[0], FOOT_PRE_Y, via=True)

    # tie VDDC up to the island under the coupling capacitors' top plates
    stack(cell, VDDC_X, island_y, "Metal3", "Metal5")
    centred(cell, "Metal5", VDDC_X, island_y, ISLAND)
    centred(cell, "TopVia1", VDDC_X, island_y, TOP_VIA)

    # continue the column lines to the foot's edge
    for x in (RBL_X, WBL_X, VDDC_X, WBLB_X):
        wire(cell, "Metal3", x, FOOT_BOTTOM, x, 0, M3_LINE)
    return cell


def label(cell, name, text, x, y, width, height):
    centred(cell, name, x, y, width, height)
    cell.shapes(layer[name]).insert(db.DText(text, db.DTrans(x, y)))


def row_y(row, offset):
    """The y of a line at offset within the bitcell, in the array frame."""
    if row % 2:
        return (row + 1) * CELL_HEIGHT - offset
    return row * CELL_HEIGHT + offset


def draw_capacitors(top):
    """The reservoirs over the array, even columns below and odd above, and the coupling capacitors in the feet."""
    mim = device("cmim", w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u")
    plate = MIM_SIDE + 2 * MIM_M5_MARGIN
    for column in range(COLUMNS):
        x = column * CELL_WIDTH + VDDC_X
        bottom = CAP_ROW_Y[column % 2]
        top.insert(db.DCellInstArray(mim.cell_index(), db.DTrans(x - MIM_SIDE / 2, bottom + MIM_M5_MARGIN)))
        if column % 2:
            island_y = bottom + plate + ISLAND_GAP + ISLAND / 2
        else:
            island_y = bottom - ISLAND_GAP - ISLAND / 2
        mim_centre = bottom + plate / 2

        # tie the top plate to this column's VDDC
        reach = TOP_VIA / 2 + TOP_VIA_ENCLOSURE
        tab_end = island_y + reach if column % 2 else island_y - reach
        wire(top, "TopMetal1", x, min(tab_end, mim_centre), x, max(tab_end, mim_centre), TOP_METAL_WIDTH)
        centred(top, "Metal5", x, island_y, ISLAND)
        centred(top, "TopVia1", x, island_y, TOP_VIA)
        centred(top, "Via4", x, island_y, VIA)
        centred(top, "Metal4", x, island_y, *MN_VIA_PAD)
        centred(top, "Via3", x, island_y, VIA)

    # tie the bottom plates to VSS
    left = -STRIPE_X
    for index, bottom in enumerate(CAP_ROW_Y):
        y = bottom + (MIM_SIDE + 2 * MIM_M5_MARGIN) / 2
        last = (COLUMNS - 2 + index) * CELL_WIDTH + VDDC_X
        wire(top, "Metal5", left - MN_VIA_PAD[0] / 2, y, last, y, STRAP)
        stack(top, left, y, "Metal3", "Metal5")

    # place the K0, K1A and K1B capacitors of each column in one row across the feet
    # A 3.70 um capacitor's TopMetal1 is 3.78 um wide, 0.02 um too wide for
    # TM1.b at the 5.40 um column pitch, so the capacitors are spread to a
    # 5.43 um pitch about the core's centre and sit up to 0.23 um off their
    # columns' centres, still over their own K stacks and VDDC islands.
    coupling = device("cmim", w=f"{COUPLING_SIDE}u", l=f"{COUPLING_SIDE}u")
    bottoms, island_y = coupling_rows()
    tm1_half = COUPLING_SIDE / 2 + COUPLING_TM1_MARGIN
    tm1_bottom = island_y - TOP_VIA / 2 - TOP_VIA_ENCLOSURE
    for column in range(COLUMNS):
        x = COLUMNS * CELL_WIDTH / 2 + (column - (COLUMNS - 1) / 2) * COUPLING_PITCH
        for bottom in bottoms:
            top.insert(db.DCellInstArray(coupling.cell_index(), db.DTrans(x - COUPLING_SIDE / 2, bottom)))
        box(top, "TopMetal1", x - tm1_half, COUPLING_TOP + COUPLING_TM1_MARGIN, x + tm1_half, tm1_bottom)

    # tie the bit line shields to VSS
    wire(top, "Metal4", left - MN_VIA_PAD[0] / 2, SHIELD_BAR_Y, 0, SHIELD_BAR_Y, SHIELD_BAR)
    stack(top, left, SHIELD_BAR_Y, "Metal3", "Metal4")


def main():
    bitcell = draw_bitcell()
    foot = draw_foot()
    top = layout.create_cell("rhovell_core")
    width = COLUMNS * CELL_WIDTH
    height = ROWS * CELL_HEIGHT

    # place the array, odd rows mirrored in y
    for row in range(ROWS):
        for column in range(COLUMNS):
            x = column * CELL_WIDTH
            if row % 2:
                trans = db.DTrans(db.DTrans.M0, x, (row + 1) * CELL_HEIGHT)
            else:
                trans = db.DTrans(x, row * CELL_HEIGHT)
            top.insert(db.DCellInstArray(bitcell.cell_index(), trans))

    # place the column feet
    for column in range(COLUMNS):
        top.insert(db.DCellInstArray(foot.cell_index(), db.DTrans(column * CELL_WIDTH, 0)))

    # join the rails on Metal3 stripes, VSS left and VDD right
    vss_x, vdd_x = -STRIPE_X, width + STRIPE_X
    wire(top, "Metal3", vss_x, FOOT_BOTTOM, vss_x, height, STRIPE)
    wire(top, "Metal3", vdd_x, FOOT_BOTTOM, vdd_x, height, STRIPE)
    for y in [2 * k * CELL_HEIGHT for k in range(ROWS // 2 + 1)]:
        wire(top, "Metal1", vss_x - M1_VIA_PAD[0] / 2, y, 0, y, RAIL)
        stack(top, vss_x, y, "Metal1", "Metal3")
    for y in [(2 * k + 1) * CELL_HEIGHT for k in range(ROWS // 2)] + [FOOT_SUPPLY_Y, FOOT_VDD_Y]:
        wire(top, "Metal1", width, y, vdd_x + M1_VIA_PAD[0] / 2, y, RAIL)
        stack(top, vdd_x, y, "Metal1", "Metal3")

    draw_capacitors(top)

    # label the ports
    for row in range(ROWS):
        label(top, "Metal2.pin", f"WWL{row}", 0.3, row_y(row, WWL_Y), 0.4, M2_LINE)
        label(top, "Metal2.pin", f"RWL{row}", 0.3, row_y(row, RWL_Y), 0.4, M2_LINE)
    for column in range(COLUMNS):
        x = column * CELL_WIDTH
        for name, offset in (("WBL", WBL_X), ("WBLB", WBLB_X), ("RBL", RBL_X)):
            label(top, "Metal3.pin", f"{name}{column}", x + offset, FOOT_BOTTOM + 0.25, M3_LINE, 0.4)
    for name, y in (("PDP", FOOT_PDP_Y), ("WA0", FOOT_WA0_Y), ("WA1", FOOT_WA1_Y),
                    ("HDR", FOOT_HDR_Y), ("PRE_N", FOOT_PRE_Y)):
        label(top, "Metal2.pin", name, 0.3, y, 0.4, M2_LINE)
    label(top, "Metal3.pin", "VSS", vss_x, FOOT_BOTTOM + 0.25, STRIPE, 0.4)
    label(top, "Metal3.pin", "VDD", vdd_x, FOOT_BOTTOM + 0.25, STRIPE, 0.4)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
