import argparse

from drawing import Drawing, nm, pya

LAYERS = {
    "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal5": (67, 0), "topmetal1": (126, 0),
    "nwell": (31, 0), "metal3.pin": (30, 2), "metal3.text": (30, 25),
}

GAP = 0.8
TRACK_PITCH = 0.8
ROW_SPACE = 1.0
X_CENTRE = 42.0
PTAP_WIDTH = 0.78
NTAP_WIDTH = 1.0
RING_SPACE = 1.0
WELL_SPACE = 2.0
CHANNEL = ["vss", "vdda", "ibias", "tail", "inp", "inn", "mirror", "first", "out"]

# the miller capacitor and the nulling resistor, as sized in the schematic
CC_SIDE = 43.95
RZ_WIDTH, RZ_LENGTH = 0.5, 58.0

drawing = Drawing("elaramp_opamp", LAYERS)
layout, top = drawing.layout, drawing.top
rect, square, via1, via2, pcell = drawing.rect, drawing.square, drawing.via1, drawing.via2, drawing.pcell


def port(name, x, y):
    # magic takes a text on the pin purpose as a port, the kit's klayout lvs the text purpose
    top.shapes(layout.layer(*LAYERS["metal3.pin"])).insert(pya.Box(nm(x) - 150, nm(y) - 150, nm(x) + 150, nm(y) + 150))
    for purpose in ("metal3.pin", "metal3.text"):
        top.shapes(layout.layer(*LAYERS[purpose])).insert(pya.Text(name, pya.Trans(nm(x), nm(y))))


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell, pya.Trans(nm(x), nm(y))))


def device(kind, width, length, source, gate, drain):
    return dict(kind=kind, width=width, length=length, source=source, gate=gate, drain=drain)


# device rows
# Every device is its own PCell with the source strip on the left. Source and drain
# tracks run on Metal2 across the row, gate tracks above it, and each terminal takes
# a via where it crosses its own net's track.

tracks = {net: [] for net in CHANNEL}
row_spans = []


def row(devices, bottom):
    widths = [d["length"] + 0.68 for d in devices]
    total = sum(widths) + GAP * (len(devices) - 1)
    x = round(X_CENTRE - total / 2, 2)
    diffusion_nets = []
    gate_nets = []
    for d in devices:
        for net in (d["source"], d["drain"]):
            if net not in diffusion_nets:
                diffusion_nets.append(net)
        if d["gate"] not in gate_nets:
            gate_nets.append(d["gate"])
    diffusion_y = {net: bottom + 0.6 + TRACK_PITCH * k for k, net in enumerate(diffusion_nets)}
    gate_base = bottom + max(d["width"] for d in devices) + 0.8
    gate_y = {net: gate_base + TRACK_PITCH * k for k, net in enumerate(gate_nets)}
    assert max(diffusion_y.values()) + 0.4 < bottom + min(d["width"] for d in devices)

    left = x
    for d, width in zip(devices, widths):
        place(pcell(d["kind"], w="%gu" % d["width"], l="%gu" % d["length"], ng=1), x, bottom)
        for strip_x, net in ((x + 0.15, d["source"]), (x + d["length"] + 0.53, d["drain"])):
            y = diffusion_y[net]
            rect("metal1", strip_x - 0.145, y - 0.2, strip_x + 0.145, y + 0.2)
            via1(strip_x, y)
        y = gate_y[d["gate"]]
        gate_x = x + 0.34 + d["length"] / 2
        rect("gatpoly", x + 0.34, bottom + d["width"], x + 0.34 + d["length"], y + 0.25)
        square("cont", gate_x, y, 0.08)
        rect("metal1", gate_x - 0.145, y - 0.2, gate_x + 0.145, y + 0.2)
        via1(gate_x, y)
        x += width + GAP
    right = x - GAP

    for net, y in list(diffusion_y.items()) + list(gate_y.items()):
        tracks[net].append((left - 0.3, y))
    row_spans.append((left, right))
    return max(gate_y.values())


# nmos rows, bottom to top: two rows of the bias mirror, then the input pair
# The six sink units sit point-symmetric about the centre of the two bias rows, with
# the tail and the diode on the diagonal between them.

def bias_unit(source, gate, drain, width=6.0):
    return device("nmos", width, 12.0, source, gate, drain)


sink = bias_unit("vss", "ibias", "out")
n_dummy = bias_unit("vss", "vss", "vss")
tail = bias_unit("vss", "ibias", "tail")
diode = bias_unit("vss", "ibias", "ibias", width=6.5)

ptap_bottom = 0.0
y = ptap_bottom + PTAP_WIDTH + RING_SPACE
y = row([n_dummy, sink, sink, diode, sink, n_dummy], y) + ROW_SPACE
y = row([n_dummy, sink, tail, sink, sink, n_dummy], y) + ROW_SPACE

# input pair ABBA, each side in two 10 um halves
pair_a = device("nmos", 10.0, 6.0, "tail", "inp", "first")
pair_b = device("nmos", 10.0, 6.0, "tail", "inn", "mirror")
pair_dummy = device("nmos", 10.0, 6.0, "vss", "vss", "vss")
y = row([pair_dummy, pair_a, pair_b, pair_b, pair_a, pair_dummy], y)
ptap_top = y + 0.25 + RING_SPACE

# pmos row: the mirror load ABBA in 4 um halves between six output units on each side
load_mirror = device("pmos", 4.0, 2.0, "vdda", "mirror", "mirror")
load_first = device("pmos", 4.0, 2.0, "vdda", "mirror", "first")
output = device("pmos", 8.0, 2.0, "vdda", "first", "out")
p_dummy = device("pmos", 8.0, 2.0, "vdda", "vdda", "vdda")
ntap_bottom = ptap_top + PTAP_WIDTH + WELL_SPACE
y = ntap_bottom + NTAP_WIDTH + RING_SPACE + 0.2
p_row = [p_dummy] + [output] * 6 + [load_mirror, load_first, load_first, load_mirror] + [output] * 6 + [p_dummy]
y = row(p_row, y)
ntap_top = y + 0.25 + RING_SPACE + 0.2

ring_left = min(span[0] for span in row_spans) - RING_SPACE
ring_right = max(span[1] for span in row_spans) + RING_SPACE


# guard rings: ptap around the nmos rows, ntap around the pmos row in its well

def ring(kind, width, x1, y1, x2, y2):
    """four tap strips, the sides between the top and bottom strips"""
    outer = (x1 - width, y1, x2 + width, y2 + width)
    strips = [(outer[0], y1, outer[2], y1 + width), (outer[0], y2, outer[2], y2 + width),
              (outer[0], y1 + width, x1, y2), (x2, y1 + width, outer[2], y2)]
    for sx1, sy1, sx2, sy2 in strips:
        place(pcell(kind, w="%gu" % round(sx2 - sx1, 3), l="%gu" % round(sy2 - sy1, 3)), sx1, sy1)
        rect("metal1", sx1, sy1, sx2, sy2)
    return outer


ptap_outer = ring("ptap1", PTAP_WIDTH, ring_left, ptap_bottom, ring_right, ptap_top)
ntap_outer = ring("ntap1", NTAP_WIDTH, ring_left, ntap_bottom, ring_right, ntap_top)
rect("nwell", ntap_outer[0] - 0.3, ntap_outer[1] - 0.3, ntap_outer[2] + 0.3, ntap_outer[3] + 0.3)

# rails tied to their ring where their tracks cross its right side
for net, width in (("vss", PTAP_WIDTH), ("vdda", NTAP_WIDTH)):
    for _, track_y in tracks[net]:
        via1(ring_right + width / 2, track_y)


# channel: one Metal3 vertical a net, right of the rings

channel_x = {net: round(ptap_outer[2] + 1.0 + TRACK_PITCH * k, 3) for k, net in enumerate(CHANNEL)}
reach = {net: [track_y for _, track_y in tracks[net]] for net in CHANNEL}


# nulling resistor and miller capacitor, right of the channel
# The resistor's lower head takes the miller net up to the capacitor's top plate, so the
# cap's plate and its stack sit just below the resistor.

rz_x = channel_x["out"] + 2.0
cap_x = rz_x + RZ_WIDTH + 3.0
cap_y = ptap_bottom + 0.6
rz_y = cap_y + 4.0
place(pcell("rppd", w="%gu" % RZ_WIDTH, l="%gu" % RZ_LENGTH, b=0), rz_x, rz_y)
place(pcell("cmim", w="%gu" % CC_SIDE, l="%gu" % CC_SIDE), cap_x, cap_y)

# upper head to first on Metal2
head_x = rz_x + RZ_WIDTH / 2
head_y = rz_y + RZ_LENGTH + 0.28
rect("metal1", head_x - 0.23, head_y - 0.2, head_x + 0.23, head_y + 0.2)
via1(head_x, head_y)
rect("metal2", channel_x["first"] - 0.15, head_y - 0.15, head_x + 0.15, head_y + 0.15)
via2(channel_x["first"], head_y)
reach["first"].append(head_y)

# lower head down to a stack onto the top plate
stack_y = rz_y - 2.2
rect("metal1", head_x - 0.23, stack_y, head_x + 0.23, rz_y - 0.13)
place(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2), head_x, stack_y)
rect("topmetal1", head_x - 0.82, stack_y - 0.82, cap_x + 3.0, stack_y + 0.82)

# out from the channel on Metal3 to a stack onto the bottom plate
out_y = cap_y + CC_SIDE / 2
out_stack_x = cap_x - 1.6
rect("metal3", channel_x["out"] - 0.15, out_y - 0.3, out_stack_x, out_y + 0.3)
place(pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2), out_stack_x, out_y)
rect("metal5", out_stack_x - 0.35, out_y - 0.5, cap_x, out_y + 0.5)
reach["out"].append(out_y)


# channel verticals, tracks out to them, and the ports

for net, x in channel_x.items():
    ys = reach[net]
    rect("metal3", x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)
    for start, track_y in tracks[net]:
        rect("metal2", start, track_y - 0.15, x + 0.15, track_y + 0.15)
        via2(x, track_y)
    if net in ("vdda", "vss", "inp", "inn", "out", "ibias"):
        port(net, x, min(ys))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png")
    arguments = parser.parse_args()
    drawing.write(arguments.gds, arguments.png, (900, 420))
