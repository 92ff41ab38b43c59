"""The project's own measurement of LU.b and the wide-metal spacing rules on a GDS.

usage: python3 layout/rules.py FILE.gds [TOP]

LU.b: every part of an N+ active area outside an NWell lies within 20 um of a substrate tie
      (p+ Activ outside an NWell, with a contact).
Wide metal: space of at least
      0.22 um beside Metal1 wider than 0.3 um, over a parallel run above 1 um;
      0.24 um beside Metal2 to Metal5 wider than 0.39 um, over a parallel run above 1 um;
      0.6 um beside Metal1 to Metal5 wider than 10 um, over a parallel run above 10 um;
      5 um beside TopMetal2 wider than 5 um, over a parallel run above 50 um.
Layer numbers come from the kit's layer map (the KLayout layer properties of IHP SG13G2).
Exits 0 when clean, 1 on a violation, 2 on a GDS that is missing or can't be read; says why.
"""
import os
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
LU_B_UM = 20.0
# (layers, wider than um, space um, parallel run above um)
WIDE = [(["Metal1"], 0.3, 0.22, 1.0),
        (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 0.24, 1.0),
        (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 0.6, 10.0),
        (["TopMetal2"], 5.0, 5.0, 50.0)]


def layer_map(path=KIT):
    """{name: (layer, datatype)} of the drawing layers in the kit's layer properties."""
    found = {}
    for node in ET.parse(path).getroot().iter("properties"):
        name, source = node.findtext("name") or "", node.findtext("source") or ""
        if name.endswith(".drawing") and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            found[name[:-len(".drawing")]] = (int(layer), int(datatype))
    return found


class Shapes:
    def __init__(self, layout, cell, layers):
        self.layout, self.cell, self.layers = layout, cell, layers

    def __call__(self, name):
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()


def lu_b(get, dbu):
    """Parts of N+ Activ outside an NWell more than 20 um from a substrate tie."""
    activ, psd, nwell, cont = get("Activ"), get("pSD"), get("NWell"), get("Cont")
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(cont)
    reach = ties.sized(int(round(LU_B_UM / dbu)))
    return [f"LU.b: N+ Activ at ({p.bbox().center().x * dbu:.3f}, {p.bbox().center().y * dbu:.3f}) um, "
            f"{p.bbox().width() * dbu:.3f} x {p.bbox().height() * dbu:.3f} um of it, lies more than {LU_B_UM:g} um "
            f"from a substrate tie" for p in (nplus - reach).merged().each()]


def wide_spacing(get, dbu):
    found = []
    for names, wider, space, run in WIDE:
        for name in names:
            metal = get(name)
            if metal.is_empty():
                continue
            half = int(round(wider / dbu / 2)) + 1  # an opening that keeps only what is wider than `wider`
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            near = wide.sized(1)
            pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                                      int(round(run / dbu)) + 1, None)
            for pair in pairs.each():
                if (db.Edges([pair.first]) & near).is_empty() and (db.Edges([pair.second]) & near).is_empty():
                    continue
                box = pair.bbox()
                found.append(f"{name} wide space: {pair.distance() * dbu:.3f} um at ({box.center().x * dbu:.3f}, "
                             f"{box.center().y * dbu:.3f}) um beside {name} wider than {wider:g} um over a run "
                             f"above {run:g} um; {space:g} um needed")
    return found


def check(path, top=None, layers=None):
    """The violations in a GDS, as lines. Raises OSError or RuntimeError on a file that can't be read."""
    if not os.path.isfile(path):
        raise OSError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuntimeError(f"{path}: can't be read as GDS: {error}") from None
    tops = [cell for cell in layout.top_cells() if top is None or cell.name == top]
    if len(tops) != 1:
        raise RuntimeError(f"{path}: no single top cell{' ' + top if top else ''}: "
                           f"{[c.name for c in layout.top_cells()]}")
    get = Shapes(layout, tops[0], layers or layer_map())
    return lu_b(get, layout.dbu) + wide_spacing(get, layout.dbu)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        found = check(*argv[1:])
    except (OSError, RuntimeError) as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    print(f"rules: {argv[1]}: {len(found)} violations of LU.b and the wide-metal spacing rules")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
