import argparse
import sys

from drawing import Drawing, nm, pya

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "metal1.pin": (8, 2), "metal2.pin": (10, 2), "metal1.text": (8, 25), "metal2.text": (10, 25),
}

# unit stacks: width, unit and cascode length, column pitch, and offsets from the
# stack's source end for the gate lines, the dummy gate contacts and the first track
N_STACK = dict(kind="nmos", width=1.0, unit=70.0, cascode=20.0, pitch=1.6,
               unit_line=35.0, cascode_line=75.0, dummy_unit=20.0, dummy_cascode=87.0, track=80.0)
P_STACK = dict(kind="pmos", width=2.5, unit=22.0, cascode=15.0, pitch=3.1,
               unit_line=11.0, cascode_line=24.5, dummy_unit=5.5, dummy_cascode=35.5, track=28.5)
TRACK_PITCH = 0.6
SPARE_TRACK = 6

# floorplan, um
N_COLUMN0 = 2.0
N_BOTTOM = 2.0
# substrate-tie strips in the N row, between columns t and t + 1 for each t, keep every
# part of an N stack within 20 um of a tie (latch-up rule LU.b). They stand symmetric
# about the centre column, so no bit's centroid moves. The 1.2 um gap holds the tie's
# 0.36 um Activ in 0.42 um of pSD, which stays 0.39 um from the gates (0.3 um at least).
N_TIES_AFTER = (-25, -8, 7, 24)
N_TIE_GAP = 1.2
N_TIE_EXTRA = N_TIE_GAP - (N_STACK["pitch"] - N_STACK["width"])
# the N row ends at its right dummy's gate stubs, 0.6 um beyond its Activ, and all that
# stands right of the row is placed from there
N_ROW_END = (N_COLUMN0 + N_STACK["pitch"] * 66 + N_TIE_EXTRA * len(N_TIES_AFTER)
             + N_STACK["width"] / 2 + 0.6)
N_NODE_X = [N_ROW_END + 0.6 + TRACK_PITCH * j for j in range(7)]
SUM_X, VDUMP_X = N_ROW_END + 5.0, N_ROW_END + 5.6
SWITCH_X = N_ROW_END + 7.3
VSS_X, VDDA_X = N_ROW_END + 27.5, N_ROW_END + 28.1
P_NODE_X = [N_ROW_END + 28.9 + TRACK_PITCH * j for j in range(7)]
P_CENTRE = N_ROW_END + 68.75
# a row holds a stack, its drain strip and the well-tie band under the next row
P_ROW_PITCH = P_STACK["unit"] + P_STACK["cascode"] + 3.4
P_ROWS = {row: 2.3 + P_ROW_PITCH * (row + 1) for row in (-1, 0, 1)}
VBP_X, VBPC_X = N_ROW_END + 105.3, N_ROW_END + 105.9
N_SWITCH_BOTTOM, N_SWITCH_PITCH = 2.8, 5.0
P_SWITCH_BOTTOM, P_SWITCH_PITCH = 52.0, 5.3

drawing = Drawing("elaramp_cells", LAYERS)
layout, core = drawing.layout, drawing.top
rect, square, via1, via2, pcell = drawing.rect, drawing.square, drawing.via1, drawing.via2, drawing.pcell


def poly_contact(x, y):
    square("cont", x, y, 0.08)
    square("metal1", x, y, 0.155)


def port(layer, name, x, y):
    # magic takes a text on the pin purpose as a port, the kit's klayout lvs the text purpose
    pin = layout.layer(*LAYERS[layer + ".pin"])
    core.shapes(pin).insert(pya.Box(nm(x) - 50, nm(y) - 50, nm(x) + 50, nm(y) + 50))
    for purpose in (".pin", ".text"):
        core.shapes(layout.layer(*LAYERS[layer + purpose])).insert(pya.Text(name, pya.Trans(nm(x), nm(y))))


def place(cell, trans):
    core.insert(pya.CellInstArray(cell, trans))


def ruler_bit(k):
    # bit 5 on odd k, bit 4 on odd multiples of 2 and so on: every bit spreads evenly
    return 5 - ((k & -k).bit_length() - 1)


def n_roles():
    roles = {0: 0, -32: "spare", -33: "dummy", 32: "dummy", 33: "dummy"}
    for k in range(1, 32):
        roles[k] = roles[-k] = ruler_bit(k)
    return roles


def p_roles():
    roles = {(0, 0): 0, (-1, -11): "spare"}
    half = [cell for j in range(1, 11) for cell in ((0, j), (1, j), (1, -j))] + [(1, 0)]
    for k, (row, column) in enumerate(half, 1):
        roles[(row, column)] = roles[(-row, -column)] = ruler_bit(k)
    for row in P_ROWS:
        for column in (-11, 11):
            roles.setdefault((row, column), "dummy")
    return roles


def track_of(role):
    return SPARE_TRACK if role == "spare" else role


# unit stacks

def stack(spec, x, y):
    """unit and cascode share the middle diffusion, with the source at y"""
    kind, width, unit, cascode = spec["kind"], spec["width"], spec["unit"], spec["cascode"]
    w = "%gu" % width
    place(pcell(kind, w=w, l="%gu" % unit, ng=1), pya.Trans(pya.Trans.R90, nm(x + width / 2), nm(y)))
    place(pcell(kind, w=w, l="%gu" % cascode, ng=1),
          pya.Trans(pya.Trans.R90, nm(x + width / 2), nm(y + unit + 0.38)))


def drain_top(spec, y):
    return y + spec["unit"] + spec["cascode"] + 0.83


def gate_bridge(spec, x_left, x_right, y, contact):
    """poly across the gap between two stacks, contacted under the gate line"""
    half = spec["width"] / 2
    rect("gatpoly", x_left + half, y - 0.2, x_right - half, y + 0.2)
    if contact:
        poly_contact((x_left + x_right) / 2, y)


def active_unit(spec, x, y, track_y):
    stack(spec, x, y)
    top_strip = drain_top(spec, y)
    rect("metal1", x - 0.3, top_strip, x + 0.3, top_strip + 0.62)
    via1(x, top_strip + 0.425)
    rect("metal2", x - 0.15, track_y - 0.15, x + 0.15, top_strip + 0.57)
    via2(x, track_y)


def dummy_unit(spec, x, y, side, strap_bottom, strap_top):
    """gates and drain go to the outer strap, which runs from rail to rail on Metal2"""
    stack(spec, x, y)
    half = spec["width"] / 2
    outer = x + side * (half + 0.3)
    for offset in (spec["dummy_unit"], spec["dummy_cascode"]):
        rect("gatpoly", x + side * half, y + offset - 0.2, x + side * (half + 0.6), y + offset + 0.2)
        poly_contact(outer, y + offset)
        via1(outer, y + offset)
    rect("metal2", outer - 0.15, strap_bottom, outer + 0.15, strap_top)
    via1(outer, strap_bottom + 0.3)
    via1(outer, strap_top - 0.3)
    return outer


# n row: one row of 67 columns, sources on vss at the bottom

n_spec = N_STACK
n_columns = {p: N_COLUMN0 + n_spec["pitch"] * (p + 33) + N_TIE_EXTRA * sum(t < p for t in N_TIES_AFTER)
             for p in range(-33, 34)}
n_role = n_roles()
n_track_y = [N_BOTTOM + n_spec["track"] + TRACK_PITCH * j for j in range(7)]
n_drain = drain_top(n_spec, N_BOTTOM)
track_users = {j: [] for j in range(7)}

for p, x in n_columns.items():
    role = n_role[p]
    if role == "dummy":
        continue
    track = track_of(role)
    active_unit(n_spec, x, N_BOTTOM, n_track_y[track])
    track_users[track].append(x)

# dummies: the left one alone, the right pair share one strap
left = dummy_unit(n_spec, n_columns[-33], N_BOTTOM, -1, N_BOTTOM - 1.15, n_drain + 0.72)
right = dummy_unit(n_spec, n_columns[33], N_BOTTOM, 1, N_BOTTOM - 1.15, n_drain + 0.72)
stack(n_spec, n_columns[32], N_BOTTOM)
for offset in (n_spec["dummy_unit"], n_spec["dummy_cascode"]):
    gate_bridge(n_spec, n_columns[32], n_columns[33], N_BOTTOM + offset, False)
rect("metal1", left - 0.155, n_drain, n_columns[-33] + 0.3, n_drain + 0.62)
rect("metal1", n_columns[32] - 0.3, n_drain, right + 0.155, n_drain + 0.62)

# gate lines over the units and cascodes, contacted in every gap
for offset, name in ((n_spec["unit_line"], "vbn"), (n_spec["cascode_line"], "vbnc")):
    y = N_BOTTOM + offset
    for p in range(-32, 31):
        if p not in N_TIES_AFTER:
            gate_bridge(n_spec, n_columns[p], n_columns[p + 1], y, True)
    rect("metal1", n_columns[-32] - 0.5, y - 0.15, n_columns[31] + 0.5, y + 0.15)
    port("metal1", name, n_columns[-32], y)

# substrate tie and vss bar under the sources
n_tap_left = left - 0.5
rect("metal1", n_tap_left, N_BOTTOM - 1.3, VSS_X + 0.155, N_BOTTOM + 0.23)
tap_length = n_columns[33] + 1.2 - n_tap_left
place(pcell("ptap1", w="%gu" % tap_length, l="0.78u"), pya.Trans(nm(n_tap_left), nm(N_BOTTOM - 1.2)))
via1(VSS_X, N_BOTTOM - 0.5)

# tie strips from the tie above up to the stacks' top, cut where the gate lines cross;
# the lowest part meets the vss bar, and a Metal2 strap carries vss to the others
n_stack_top = N_BOTTOM + n_spec["unit"] + n_spec["cascode"] + 1.06
n_tie_cuts = [N_BOTTOM - 0.42] + [N_BOTTOM + n_spec[line] + sign * 0.6
                                   for line in ("unit_line", "cascode_line") for sign in (-1, 1)] + [n_stack_top]
for t in N_TIES_AFTER:
    x = (n_columns[t] + n_columns[t + 1]) / 2
    vias = []
    for bottom, top in zip(n_tie_cuts[::2], n_tie_cuts[1::2]):
        place(pcell("ptap1", w="0.36u", l="%gu" % round(top - bottom, 3)), pya.Trans(nm(x - 0.18), nm(bottom)))
        vias.append(round((bottom + top) / 2, 3))
        rect("metal1", x - 0.145, vias[-1] - 0.3, x + 0.145, vias[-1] + 0.3)
        via1(x, vias[-1])
    rect("metal2", x - 0.15, vias[0] - 0.3, x + 0.15, vias[-1] + 0.3)

# n node tracks to their verticals at the array's side
for j, users in track_users.items():
    rect("metal3", min(users) - 0.15, n_track_y[j] - 0.15, N_NODE_X[j] + 0.15, n_track_y[j] + 0.15)
    via2(N_NODE_X[j], n_track_y[j])


# p array: three rows of 23 columns, point symmetric about the centre cell

p_spec = P_STACK
p_role = p_roles()
p_columns = {c: P_CENTRE + p_spec["pitch"] * c for c in range(-11, 12)}
p_track_span = {j: [] for j in range(7)}
p_outer = (p_columns[-11] - 1.9, p_columns[11] + 1.9)

for row, y in P_ROWS.items():
    row_tracks = [y + p_spec["track"] + TRACK_PITCH * j for j in range(7)]
    row_users = {j: [] for j in range(7)}
    actives = []
    for c, x in p_columns.items():
        role = p_role[(row, c)]
        if role == "dummy":
            # dummies of neighbouring rows share a band, so their strap vias stay 0.31 um apart
            dummy_unit(p_spec, x, y, 1 if c > 0 else -1, y - 1.2, drain_top(p_spec, y) + 1.47)
            rect("metal1", x - 0.3, drain_top(p_spec, y), x + 0.3, drain_top(p_spec, y) + 0.97)
            continue
        track = track_of(role)
        active_unit(p_spec, x, y, row_tracks[track])
        row_users[track].append(x)
        actives.append(c)

    for offset, x_end in ((p_spec["unit_line"], VBP_X), (p_spec["cascode_line"], VBPC_X)):
        line_y = y + offset
        for c in actives[:-1]:
            gate_bridge(p_spec, p_columns[c], p_columns[c + 1], line_y, True)
        rect("metal1", p_columns[actives[0]] - 1.25, line_y - 0.15, x_end + 0.155, line_y + 0.15)
        via1(x_end, line_y)

    for j, users in row_users.items():
        if users:
            rect("metal3", P_NODE_X[j] - 0.15, row_tracks[j] - 0.15, max(users) + 0.15, row_tracks[j] + 0.15)
            via2(P_NODE_X[j], row_tracks[j])
            p_track_span[j].append(row_tracks[j])

# well ties: a band under each row, touching its sources, and one over the top row
p_top = drain_top(p_spec, P_ROWS[1]) + 2.07
bands = [(y - 1.7, y + 0.23) for y in P_ROWS.values()] + [(p_top - 1.2, p_top)]
for bottom, band_top in bands:
    place(pcell("ntap1", w="%gu" % round(p_outer[1] - p_outer[0], 3), l="1u"),
          pya.Trans(nm(p_outer[0]), nm(bottom + 0.1)))
    rect("metal1", VDDA_X - 0.155, bottom, p_outer[1], band_top)
    via1(VDDA_X, bottom + 0.6)
rect("nwell", p_columns[-11] - 2.2, P_ROWS[-1] - 2.0, p_columns[11] + 2.2, p_top + 0.2)

for x, name, offset in ((VBP_X, "vbp", p_spec["unit_line"]), (VBPC_X, "vbpc", p_spec["cascode_line"])):
    rect("metal2", x - 0.15, P_ROWS[-1] + offset - 0.3, x + 0.15, P_ROWS[1] + offset + 0.3)
    port("metal2", name, x, P_ROWS[0] + offset)


# steering switches

def switch_pair(kind, fingers, x, y, pad_side):
    """dump device below, sum device mirrored above, sharing the node bar between them"""
    cell = pcell(kind, w="%gu" % round(0.15 * fingers, 2), l="0.13u", ng=fingers)
    place(cell, pya.Trans(nm(x), nm(y + 0.6)))
    place(cell, pya.Trans(pya.Trans.M0, nm(x), nm(y + 2.7)))
    columns = [x + 0.07 + 0.57 * k for k in range(fingers + 1)]
    for k, column in enumerate(columns):
        if k % 2:
            rect("metal1", column, y, column + 0.16, y + 0.88)
            rect("metal1", column, y + 2.42, column + 0.16, y + 3.3)
        else:
            rect("metal1", column, y + 0.62, column + 0.16, y + 2.68)

    activ_end = x + 0.57 * fingers + 0.3
    pads = {}
    for name, poly_y in (("dump", y + 1.09), ("sum", y + 2.21)):
        near, far = (activ_end, activ_end + 0.64) if pad_side > 0 else (x, x - 0.64)
        rect("gatpoly", min(x + 0.37, far), poly_y - 0.11, max(x + 0.57 * fingers - 0.07, far), poly_y + 0.11)
        rect("gatpoly", near + pad_side * 0.2, poly_y - 0.15, far, poly_y + 0.15)
        contact_x = near + pad_side * 0.42
        square("cont", contact_x, poly_y, 0.08)
        rect("metal1", near + pad_side * 0.27, poly_y - 0.15, near + pad_side * 1.0, poly_y + 0.15)
        pads[name] = (near + pad_side * 0.7, poly_y)
    return columns, pads


def switch_bars(columns, y, node_x, left_end):
    drains = columns[1::2]
    sources = columns[0::2]
    rect("metal1", min(left_end, drains[0]), y, drains[-1] + 0.16, y + 0.3)
    rect("metal1", min(left_end, drains[0]), y + 3.0, drains[-1] + 0.16, y + 3.3)
    rect("metal1", min(node_x - 0.155, sources[0]), y + 1.5, max(node_x + 0.155, sources[-1] + 0.16), y + 1.8)
    via1(VDUMP_X, y + 0.15)
    via1(SUM_X, y + 3.15)
    via1(node_x, y + 1.65)


bits = [0, 1, 2, 3, 4, 5, "spare"]

for i, bit in enumerate(bits):
    y = N_SWITCH_BOTTOM + N_SWITCH_PITCH * i
    fingers = 1 if bit == "spare" else 2 ** bit
    track = track_of(bit)
    columns, pads = switch_pair("nmos", fingers, SWITCH_X, y, 1)
    switch_bars(columns, y, N_NODE_X[track], SUM_X - 0.155)
    rect("metal2", N_NODE_X[track] - 0.15, y + 1.5, N_NODE_X[track] + 0.15, n_track_y[track] + 0.15)
    if bit == "spare":
        # the spare's sum switch is held off by vss
        rect("metal1", pads["sum"][0], pads["sum"][1] - 0.15, VSS_X + 0.155, pads["sum"][1] + 0.15)
        via1(VSS_X, pads["sum"][1])
        port("metal1", "nswitch_on", *pads["dump"])
    else:
        port("metal1", "n_sum_gate%d" % bit, *pads["sum"])
        port("metal1", "n_dump_gate%d" % bit, *pads["dump"])
    tap_y = y + 3.75
    place(pcell("ptap1", w="%gu" % round(VSS_X - SWITCH_X - 1.2, 3), l="0.78u"),
          pya.Trans(nm(SWITCH_X - 0.5), nm(tap_y)))
    rect("metal1", SWITCH_X - 0.5, tap_y + 0.09, VSS_X + 0.155, tap_y + 0.69)
    via1(VSS_X, tap_y + 0.39)
n_switch_top = tap_y + 0.69

p_tap_x = SWITCH_X - 1.6
p_tap_length = VSS_X - 0.5 - p_tap_x
for i, bit in enumerate(bits):
    y = P_SWITCH_BOTTOM + P_SWITCH_PITCH * i
    fingers = 1 if bit == "spare" else 2 ** bit
    track = track_of(bit)
    columns, pads = switch_pair("pmos", fingers, SWITCH_X, y, -1)
    switch_bars(columns, y, P_NODE_X[track], SUM_X - 0.155)
    p_track_span[track].append(y + 1.65)
    if bit == "spare":
        # sum switch held off by vdda, brought over on Metal2
        via1(pads["sum"][0] - 0.1, pads["sum"][1])
        rect("metal2", pads["sum"][0] - 0.3, pads["sum"][1] - 0.15, VDDA_X, pads["sum"][1] + 0.15)
        port("metal1", "pswitch_on", *pads["dump"])
    else:
        port("metal1", "p_sum_gate%d" % bit, *pads["sum"])
        port("metal1", "p_dump_gate%d" % bit, *pads["dump"])
    for tap_y in ([y - 1.5] if i == 0 else []) + [y + 3.8]:
        place(pcell("ntap1", w="%gu" % round(p_tap_length, 3), l="1u"), pya.Trans(nm(p_tap_x), nm(tap_y)))
        rect("metal1", p_tap_x, tap_y + 0.05, VDDA_X + 0.155, tap_y + 0.95)
        via1(VDDA_X, tap_y + 0.5)
rect("nwell", p_tap_x - 0.3, P_SWITCH_BOTTOM - 1.8, p_tap_x + p_tap_length + 0.3, tap_y + 1.3)

# verticals: switch terminals, nodes and rails
for j, spans in p_track_span.items():
    rect("metal2", P_NODE_X[j] - 0.15, min(spans) - 0.15, P_NODE_X[j] + 0.15, max(spans) + 0.15)
for x, name in ((SUM_X, "sum"), (VDUMP_X, "vdump")):
    rect("metal2", x - 0.15, N_SWITCH_BOTTOM, x + 0.15, P_SWITCH_BOTTOM + P_SWITCH_PITCH * 6 + 3.3)
    port("metal2", name, x, N_SWITCH_BOTTOM + 1.0)
rect("metal2", VSS_X - 0.15, N_BOTTOM - 1.3, VSS_X + 0.15, n_switch_top)
port("metal2", "vss", VSS_X, N_BOTTOM - 0.8)
rect("metal2", VDDA_X - 0.15, P_ROWS[-1] - 1.7, VDDA_X + 0.15, p_top)
port("metal2", "vdda", VDDA_X, P_ROWS[-1] - 1.0)


def centroid_offsets():
    """each bit's distance from the centre of its array, um"""
    offsets = {}
    for bit in range(6):
        xs = [n_columns[p] for p, role in n_role.items() if role == bit]
        offsets["n%d" % bit] = abs(sum(xs) / len(xs) - n_columns[0])
        cells = [(p_columns[c], P_ROWS[row]) for (row, c), role in p_role.items() if role == bit]
        x = sum(cell[0] for cell in cells) / len(cells) - p_columns[0]
        y = sum(cell[1] for cell in cells) / len(cells) - P_ROWS[0]
        offsets["p%d" % bit] = (x * x + y * y) ** 0.5
    return offsets


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png")
    parser.add_argument("--check-centroids", action="store_true")
    arguments = parser.parse_args()
    if arguments.check_centroids:
        offsets = centroid_offsets()
        for name, offset in offsets.items():
            print("%s centroid off centre by %.4f um" % (name, offset))
        off = [name for name, offset in offsets.items() if offset > 0.001]
        if off:
            sys.exit("centroid of %s not on the array centre" % ", ".join(off))
    drawing.write(arguments.gds, arguments.png, (1000, 480))
