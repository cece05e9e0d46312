import datetime
import pathlib
import sys

import gdstk

GRID = 0.005  # um; every coordinate is snapped to it

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
LABEL = {METAL2: (10, 25), METAL3: (30, 25)}

ROWS = 16
COLUMNS = 16
TIE_EVERY = 8     # LU.b: N+ Activ within 20 um of a substrate tie; 4 cells = 16.7 um

W = 4.18          # cell width: the Activ columns below with their end caps and well spacings
H = 1.50          # cell height: Y_B + 0.39, row B Metal1 pads 0.18 below the edge pads (M1.b)
T = 0.90          # substrate-tie column width: its VSS line 0.24 clear of the cells' WWL stubs
R = 1.00          # n-well tie row height

# Rows of the cell (y)
Y_A = 0.37        # PMOS gate (L 0.30) 0.07 from the Activ around the edge contact (Gat.d)
Y_M = Y_A + 0.37  # QB poly contact 0.14 from PR Activ (Cnt.e)
Y_B = Y_M + 0.37  # Q poly contact 0.14 from PL Activ (Cnt.e)
Y_WWL = 0.55      # Metal3 word lines, 0.2 wide and at least 0.21 apart (Mn.a, Mn.b)
Y_RWL = 1.00

# Contact columns of the cell (x)
X_NL = 0.42       # centre of the NL Activ column
X_R = 1.26
X_PL = 2.18
X_PR = 2.69
X_NR = 3.61       # centre of the NR Activ column
X_RWL = 1.63      # RWL poly contact, 0.14 from R Activ (Cnt.e)
X_RWL_VIA = 1.67  # its via stack, 0.21 clear of the RBL line (Mn.b)

CONT_SIZE = 0.16  # Cnt.a
VIA_SIZE = 0.19   # V1.a, Vn.a


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cont(cell, x, y):
    square(cell, CONT, x, y, CONT_SIZE)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA_SIZE)


def via2(cell, x, y):
    square(cell, VIA2, x, y, VIA_SIZE)


# CELL PLAN
# Activ columns from the left: NL (pull-down and write access), R (read stack),
# PL and PR (pull-ups, in the n-well), NR (pull-down and write access). Row A
# carries gate QB, row M the storage-node contacts, row B gate Q. The WWL poly of
# NL runs on row B and that of NR on row A, so both reach a pad shared with the
# neighbour. Metal2 runs WBL, RBL, WBLB and VDD up the column, Metal3 runs WWL,
# RWL and VSS along the row.

def bitcell(load=False):
    # With load set, the cell of the cut that sits off the critical row and column:
    # the same shapes, less the pull-ups, the pull-downs and the read drive. Where a
    # gate is taken away its diffusion joins the nodes it separated, so Q lies on
    # VSS, QB on VDD and the read stack's middle on VSS, and only the devices on
    # the live lines stay: both write access devices and the read access device.
    # The data it holds, Q = 0, loads the lines worst: WBL leaks into Q, and the
    # read stack that QB = 1 turns on leaks from RBL.
    cell = gdstk.Cell("bitcell8t_load" if load else "bitcell8t")
    whole = not load
    # Shapes on an edge are drawn whole; the mirrored neighbour draws the same ones.

    # ACTIV
    # Edge contacts sit on y = 0 and y = H, with 0.07 of Activ around them (Cnt.c).
    # The NMOS channels are narrower than the 0.30 that a contact needs (Cnt.c),
    # so each column widens to 0.30 only around its contacts, 0.10 or more from a gate.
    box(cell, ACTIV, 0.27, -0.15, 0.57, 0.15)       # NL; 0.27 from the edge for both end caps and Gat.b
    box(cell, ACTIV, 0.295, 0.15, 0.545, Y_M - 0.15)  # NL pull-down channel, W 0.25
    box(cell, ACTIV, 0.27, Y_M - 0.15, 0.57, Y_M + 0.15)
    box(cell, ACTIV, 0.345, Y_M + 0.15, 0.495, H - 0.15)  # NL write access channel, W 0.15
    box(cell, ACTIV, 0.27, H - 0.15, 0.57, H + 0.15)
    box(cell, ACTIV, 1.11, -0.15, 1.41, 0.15)       # read stack; 0.54 from NL for the WWL and RWL end caps (Gat.c, Gat.b)
    box(cell, ACTIV, 1.16, 0.15, 1.36, H - 0.15)    # read stack channels, W 0.20
    box(cell, ACTIV, 1.11, H - 0.15, 1.41, H + 0.15)
    if whole:  # PL goes from a load, whose Q would otherwise reach VDD
        box(cell, ACTIV, 2.03, -0.15, 2.33, 0.15)       # PL: 0.62 from N+ Activ (NW.c 0.31 + NW.d 0.31)
        box(cell, ACTIV, 2.105, 0.15, 2.255, Y_M - 0.15)  # PL channel, W 0.15
        box(cell, ACTIV, 2.03, Y_M - 0.15, 2.33, Y_M + 0.15)
    box(cell, ACTIV, 2.54, Y_M - 0.15, 2.84, Y_M + 0.15)  # PR: 0.21 from PL (Act.b)
    box(cell, ACTIV, 2.615, Y_M + 0.15, 2.765, H - 0.15)  # PR channel, W 0.15
    box(cell, ACTIV, 2.54, H - 0.15, 2.84, H + 0.15)
    box(cell, ACTIV, 3.46, -0.15, 3.76, 0.15)       # NR
    box(cell, ACTIV, 3.535, 0.15, 3.685, Y_M - 0.15)  # NR write access channel, W 0.15
    box(cell, ACTIV, 3.46, Y_M - 0.15, 3.76, Y_M + 0.15)
    if whole:  # the NR pull-down goes from a load, whose QB would otherwise reach VSS
        box(cell, ACTIV, 3.485, Y_M + 0.15, 3.735, H - 0.15)  # NR pull-down channel, W 0.25
        box(cell, ACTIV, 3.46, H - 0.15, 3.76, H + 0.15)

    # GATPOLY
    # Row A, gate QB: 0.13 on the NMOS, 0.20 on PL, ending in a contact pad over the
    # PR column, where PR's Activ starts only above row M.
    # A load has neither gate, so NL, R and PR conduct as wires.
    if whole:
        box(cell, GATPOLY, 0.09, Y_A - 0.065, 1.925, Y_A + 0.065)  # 0.18 end cap (Gat.c), 0.18 to the mirrored one (Gat.b)
        box(cell, GATPOLY, 1.925, Y_A - 0.15, 2.54, Y_A + 0.15)    # PL, L 0.30, 0.18 beyond its Activ on the left
        box(cell, GATPOLY, 2.54, Y_A - 0.15, 2.84, Y_A + 0.15)     # pad: 0.07 around the contact (Cnt.d)
        # Row B, gate Q: the same, turned half a turn.
        box(cell, GATPOLY, 2.03, Y_B - 0.15, 2.33, Y_B + 0.15)     # pad over the PL column
        box(cell, GATPOLY, 2.33, Y_B - 0.15, 2.945, Y_B + 0.15)    # PR, L 0.30, 0.18 end cap
        box(cell, GATPOLY, 2.945, Y_B - 0.065, 4.09, Y_B + 0.065)  # NR pull-down, 0.18 end cap
    # Word lines in poly, each with its contact pad
    box(cell, GATPOLY, -0.15, Y_B - 0.15, 0.15, Y_B + 0.15)    # WWL pad, shared with the left neighbour
    box(cell, GATPOLY, 0.15, Y_B - 0.065, 0.75, Y_B + 0.065)   # NL write access, 0.18 end cap
    box(cell, GATPOLY, 0.93, Y_B - 0.065, X_RWL - 0.15, Y_B + 0.065)  # read access, 0.18 end cap
    box(cell, GATPOLY, X_RWL - 0.15, Y_B - 0.15, X_RWL + 0.15, Y_B + 0.15)  # RWL pad, 0.25 from the Q pad (Gat.b)
    box(cell, GATPOLY, 3.28, Y_A - 0.065, W - 0.15, Y_A + 0.065)   # NR write access, 0.18 end cap
    box(cell, GATPOLY, W - 0.15, Y_A - 0.15, W + 0.15, Y_A + 0.15)  # WWL pad, shared with the right neighbour

    # CONT
    contacts = [(X_NL, 0), (X_NL, Y_M), (X_NL, H), (X_R, 0), (X_R, H),
                (X_PR, Y_M), (X_PR, H), (X_NR, 0), (X_NR, Y_M),
                (0, Y_B), (X_RWL, Y_B), (W, Y_A)]
    if whole:  # on the Activ and poly that a load has not
        contacts += [(X_PL, 0), (X_PL, Y_M), (X_NR, H), (X_PL, Y_B), (X_PR, Y_A)]
    for x, y in contacts:
        cont(cell, x, y)

    # WELL AND IMPLANT
    box(cell, NWELL, 1.72, 0, 3.15, H)    # 0.31 around P+ Activ (NW.c), 0.31 from N+ Activ (NW.d)
    box(cell, PSD, 1.785, 0, 3.085, H)    # 0.32 around the PMOS gates (pSD.i 0.30), 0.375 from NMOS (pSD.j 0.30)

    # METAL1
    # Pads under a via are 0.21 x 0.43 or 0.45 x 0.21: 0.09 um2 (M1.d), 0.01 on the
    # narrow sides and 0.05 at the ends (V1.c, V1.c1). Pads on row B are 0.18 below
    # the pads on y = H (M1.b), which sets H.
    box(cell, METAL1, 0.29, -0.105, 1.39, 0.105)            # VSS of NL and R
    box(cell, METAL1, X_PL - 0.105, -0.215, X_PL + 0.105, 0.215)  # VDD
    box(cell, METAL1, X_NR - 0.105, -0.215, X_NR + 0.105, 0.215)  # WBLB
    box(cell, METAL1, X_NL - 0.225, H - 0.105, X_NL + 0.225, H + 0.105)  # WBL
    box(cell, METAL1, X_R - 0.225, H - 0.105, X_R + 0.225, H + 0.105)    # RBL
    box(cell, METAL1, X_PR - 0.225, H - 0.105, X_PR + 0.225, H + 0.105)  # VDD
    box(cell, METAL1, X_NR - 0.13, H - 0.105, 2 * W - X_NR + 0.13, H + 0.105)  # VSS of NR and its mirror
    # Q: NL and PL drains to the row B gate; QB: PR and NR drains to the row A gate.
    # Contacts at line ends get 0.05 of end cap (M1.c1).
    box(cell, METAL1, X_NL - 0.13, Y_M - 0.08, X_PL + 0.08, Y_M + 0.08)
    box(cell, METAL1, X_PL - 0.08, Y_M - 0.13, X_PL + 0.08, Y_B + 0.13)
    box(cell, METAL1, X_PR - 0.08, Y_A - 0.13, X_PR + 0.08, Y_M + 0.13)
    box(cell, METAL1, X_PR - 0.08, Y_M - 0.08, X_NR + 0.13, Y_M + 0.08)
    # Word-line pads
    box(cell, METAL1, -0.215, Y_B - 0.105, 0.215, Y_B + 0.105)
    box(cell, METAL1, X_RWL - 0.215, Y_B - 0.105, X_RWL + 0.215, Y_B + 0.105)
    box(cell, METAL1, W - 0.215, Y_A - 0.105, W + 0.215, Y_A + 0.105)

    # VIA1
    for x, y in [(X_NL, H), (X_R, H), (X_PL, 0), (X_PR, H), (X_NR, 0),
                 (0.84, 0), (W, H), (0, Y_B), (X_RWL_VIA, Y_B), (W, Y_A)]:
        via1(cell, x, y)

    # METAL2
    # Lines 0.20 wide (Mn.a); stubs under a Via2 hold 0.144 um2 (M2.d) with 0.05
    # beyond each via at their ends (M2.c1, V2.c1).
    box(cell, METAL2, X_NL - 0.10, -0.15, X_NL + 0.10, H + 0.15)  # WBL
    box(cell, METAL2, X_R - 0.10, -0.15, X_R + 0.10, H + 0.15)    # RBL
    box(cell, METAL2, X_NR - 0.10, -0.15, X_NR + 0.10, H + 0.15)  # WBLB
    box(cell, METAL2, X_PL - 0.10, -0.15, X_PL + 0.10, Y_M + 0.10)  # VDD, stepping from PL to PR
    box(cell, METAL2, X_PL - 0.10, Y_M - 0.10, X_PR + 0.10, Y_M + 0.10)
    box(cell, METAL2, X_PR - 0.10, Y_M - 0.10, X_PR + 0.10, H + 0.15)
    box(cell, METAL2, 0.74, -0.37, 0.94, 0.37)                    # VSS stub, 0.21 from WBL and RBL
    box(cell, METAL2, W - 0.26, H - 0.14, W + 0.26, H + 0.14)     # VSS stub, 0.21 from both WBLB lines
    box(cell, METAL2, -0.11, Y_WWL - 0.145, 0.11, Y_B + 0.145)    # WWL stub, 0.21 from both WBL lines
    box(cell, METAL2, W - 0.14, Y_A - 0.145, W + 0.14, Y_WWL + 0.20)   # WWL stub, 0.05 past the via for M2.d
    box(cell, METAL2, X_RWL_VIA - 0.10, 0.465, X_RWL_VIA + 0.10, Y_B + 0.145)  # RWL stub

    # VIA2
    for x, y in [(0.84, 0), (W, H), (0, Y_WWL), (W, Y_WWL), (X_RWL_VIA, Y_RWL)]:
        via2(cell, x, y)

    # METAL3
    box(cell, METAL3, 0, -0.12, W, 0.12)                  # VSS, shared with the row below
    box(cell, METAL3, 0, Y_WWL - 0.10, W, Y_WWL + 0.10)   # WWL
    box(cell, METAL3, 0, Y_RWL - 0.10, W, Y_RWL + 0.10)   # RWL
    box(cell, METAL3, 0, H - 0.12, W, H + 0.12)           # VSS, shared with the row above
    return cell


# TIES
# A substrate-tie column sits between the NL sides of two cells, and an n-well
# tie row below the bottom row and above the top one.

def tie_column():
    cell = gdstk.Cell("tie_column")
    middle = T / 2
    box(cell, ACTIV, 0.22, -0.15, T - 0.22, H + 0.15)   # 0.07 from the cells' WWL pads (Gat.d)
    box(cell, PSD, 0.17, -0.20, T - 0.17, H + 0.20)     # 0.05 around the tie (pSD.c1 0.03)
    cont(cell, middle, 0)                               # a contact each 2.9 um (LU.d1: at most 6.0 beyond one)
    box(cell, METAL1, middle - 0.25, -0.105, middle + 0.25, 0.105)  # 0.105 um2 (M1.d)
    via1(cell, middle, 0)
    box(cell, METAL2, middle - 0.10, -0.15, middle + 0.10, H + 0.15)  # VSS, 0.24 from the cells' WWL stubs
    via2(cell, middle, 0)
    via2(cell, middle, H)
    box(cell, METAL3, 0, -0.12, T, 0.12)
    box(cell, METAL3, 0, Y_WWL - 0.10, T, Y_WWL + 0.10)
    box(cell, METAL3, 0, Y_RWL - 0.10, T, Y_RWL + 0.10)
    box(cell, METAL3, 0, H - 0.12, T, H + 0.12)
    return cell


def tie_row():
    cell = gdstk.Cell("tie_row")
    box(cell, NWELL, 1.72, -0.95, 3.15, 0)        # 0.25 below the tie (NW.e 0.24)
    box(cell, PSD, 1.785, -0.33, 3.085, 0)        # 0.18 below PL's Activ (pSD.c)
    box(cell, ACTIV, 2.03, -0.70, 2.84, -0.40)    # 0.07 from pSD (pSD.d1 0.03), 0.25 from PL (Act.b)
    cont(cell, X_PL, -0.55)                       # 0.14 from pSD (Cnt.g1 0.09)
    cont(cell, X_PR, -0.55)
    box(cell, METAL1, X_PL - 0.105, -0.68, X_PL + 0.105, 0)  # joins the cell's VDD pad
    box(cell, METAL1, X_PL - 0.105, -0.68, X_PR + 0.13, -0.42)
    for x in (X_NL, X_R, X_NR, X_PL):             # bit lines and VDD run on to the edge
        box(cell, METAL2, x - 0.10, -R, x + 0.10, 0)
    via2(cell, X_PL, -0.75)
    box(cell, METAL3, 0, -0.95, W, -0.55)         # VDD strap, 0.43 from the VSS line (Mn.e 0.24)
    return cell


def tie_corner():
    cell = gdstk.Cell("tie_corner")
    box(cell, METAL3, 0, -0.95, T, -0.55)
    return cell


# ARRAY
# Odd columns are mirrored in x and odd rows in y.

def column_left(column):
    return T + column * W + T * (column // TIE_EVERY)


def tie_lefts():
    return [0.0] + [column_left(c - 1) + W for c in range(TIE_EVERY, COLUMNS + 1, TIE_EVERY)]


def place(top, cell, x_left, width, y_bottom, height, mirror_x, mirror_y):
    x = x_left + width if mirror_x else x_left
    y = y_bottom + height if mirror_y else y_bottom
    if mirror_x and mirror_y:
        reference = gdstk.Reference(cell, (snap(x), snap(y)), rotation=3.141592653589793)
    elif mirror_x:
        reference = gdstk.Reference(cell, (snap(x), snap(y)), rotation=3.141592653589793, x_reflection=True)
    elif mirror_y:
        reference = gdstk.Reference(cell, (snap(x), snap(y)), x_reflection=True)
    else:
        reference = gdstk.Reference(cell, (snap(x), snap(y)))
    top.add(reference)


def label(top, layer, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def cell_y(row, y):
    bottom = R + row * H
    return bottom + H - y if row % 2 else bottom + y


def cell_x(column, x):
    left = column_left(column)
    return left + W - x if column % 2 else left + x


def array(library, name="array16x16", whole=lambda row, column: True):
    # whole(row, column) says which places take the whole cell; the others take
    # the load cell of the cut. Both tops draw every line and tie the same way.
    cells = {True: bitcell(), False: bitcell(load=True)}
    tie = tie_column()
    ring = tie_row()
    corner = tie_corner()
    top = gdstk.Cell(name)
    used = set()
    for row in range(ROWS):
        for column in range(COLUMNS):
            kind = bool(whole(row, column))
            used.add(kind)
            place(top, cells[kind], column_left(column), W, R + row * H, H, column % 2, row % 2)
        for left in tie_lefts():
            place(top, tie, left, T, R + row * H, H, False, row % 2)
    # Tie rows share the frames of the bottom row (row 0) and the top row (mirrored).
    for row in (0, ROWS - 1):
        for column in range(COLUMNS):
            place(top, ring, column_left(column), W, R + row * H, H, column % 2, row % 2)
        for left in tie_lefts():
            place(top, corner, left, T, R + row * H, H, False, row % 2)

    # PORTS
    middle = T / 2
    for row in range(ROWS):
        label(top, METAL3, f"wwl{row}", middle, cell_y(row, Y_WWL))
        label(top, METAL3, f"rwl{row}", middle, cell_y(row, Y_RWL))
    for column in range(COLUMNS):
        edge = cell_y(0, -0.9)
        label(top, METAL2, f"wbl{column}", cell_x(column, X_NL), edge)
        label(top, METAL2, f"wblb{column}", cell_x(column, X_NR), edge)
        label(top, METAL2, f"rbl{column}", cell_x(column, X_R), edge)
    label(top, METAL3, "vdd", middle, cell_y(0, -0.75))
    label(top, METAL3, "vss", middle, cell_y(0, 0))
    for each in [cells[kind] for kind in sorted(used)] + [tie, ring, corner, top]:
        library.add(each)
    return top


# THE CUTS
# The critical row and column (row 15, column 15, the far ends of the bit and
# word lines) keep whole cells in array_cut, and the critical row alone in
# array_row, as in cells/array_cut.spice and cells/array_row.spice; every other
# place holds the load cell, so each live line runs its full length past the
# same shapes as in the array.

CRITICAL_ROW = 15
CRITICAL_COLUMN = 15


def cut(library):
    return array(library, "array_cut",
                 lambda row, column: row == CRITICAL_ROW or column == CRITICAL_COLUMN)


def row_cut(library):
    return array(library, "array_row", lambda row, column: row == CRITICAL_ROW)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: array.py OUTPUT_FOLDER")
    folder = pathlib.Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in (("array16x16", array), ("array_cut", cut), ("array_row", row_cut)):
        library = gdstk.Library("fossa_array", unit=1e-6, precision=1e-9)
        draw(library)
        # A fixed time stamp keeps the file the same from run to run.
        library.write_gds(str(folder / f"{name}.gds"), timestamp=datetime.datetime(2000, 1, 1))


if __name__ == "__main__":
    main(sys.argv)
