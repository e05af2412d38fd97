import os
import sys

import pya

_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(_TECH, "python"))
sys.path.append(os.path.join(_TECH, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "ThickGateOx": (44, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
}


def new_layout(top_name):
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(top_name)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def device(layout, pcell, **params):
    """A variant of one of the kit's SG13_dev PCells."""
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise ValueError(f"SG13_dev has no PCell {pcell}")
    return cell


def place(parent, cell, x, y, rotation=0, mirror=False):
    """An instance at (x, y) um, rotated by a multiple of 90 degrees."""
    trans = pya.DTrans(rotation // 90, mirror, x, y)
    return parent.insert(pya.DCellInstArray(cell.cell_index(), trans))


def rect(cell, layer_name, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layer(layout, layer_name)).insert(pya.DBox(x1, y1, x2, y2))


def label(cell, metal, text, x, y):
    """A port's label on its metal's text layer, in the top cell."""
    layout = cell.layout()
    cell.shapes(layer(layout, metal + ".text")).insert(pya.DText(text, x, y))


# LU.b: the farthest that any part of N+ diffusion outside NWell may lie from a p+ substrate tie, um
TIE_REACH = 20.0


def far_from_ties(layout):
    """Parts of N+ diffusion outside NWell that lie more than TIE_REACH from every p+ substrate tie.

    LU.b asks this of every part of the diffusion; the kit's deck only asks it of each whole shape,
    so a long row with a tie at one end passes there, and the drawing is held to the rule here.
    """
    top = layout.top_cell()

    def region(name):
        return pya.Region(top.begin_shapes_rec(layer(layout, name)))

    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    ties = (activ & psd) - nwell
    return ((activ - psd) - nwell) - ties.sized(round(TIE_REACH / layout.dbu))


def write(layout, path):
    far = far_from_ties(layout)
    if not far.is_empty():
        box = far.bbox().to_dtype(layout.dbu)
        raise ValueError(f"{far.count()} parts of N+ diffusion lie over {TIE_REACH:g} um from a substrate tie, "
                         f"within {box}")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
