import atexit
import os
import shutil
import sys
import tempfile

kit_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit_python, os.path.join(kit_python, "pycell4klayout-api/source/python")]

# The kit's PCell library writes its pre-processed modules under fixed names into the
# temporary folder and deletes them again, so two runs at once (the fault copies of the
# sign-off) delete each other's files. Each run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="elaramp_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def nm(value):
    return int(round(value * 1000))


class Drawing:
    """A top cell of plain shapes and the kit's PCells, in um on a 1 nm grid."""

    def __init__(self, name, layers):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = layers
        self.pcells = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.top.shapes(self.layout.layer(*self.layers[layer])).insert(box)

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.square("via1", x, y, 0.095)

    def via2(self, x, y):
        self.square("via2", x, y, 0.095)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params).cell_index()
        return self.pcells[key]

    def write(self, gds, png=None, png_size=(1000, 480)):
        """The GDS, its picture if asked for, and the drawn size on stdout."""
        os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
        self.layout.write(gds)
        if png:
            view = pya.LayoutView()
            view.load_layout(gds)
            view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
            view.set_config("background-color", "#ffffff")
            view.set_config("grid-visible", "false")
            view.max_hier()
            view.zoom_fit()
            view.save_image(png, *png_size)
        box = self.top.dbbox()
        print("%s: %.2f um by %.2f um, %.0f um2" % (self.top.name, box.width(), box.height(),
                                                   box.width() * box.height()))
