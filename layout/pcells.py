import os
import sys

import pya

# bent resistors from the kit's KLayout PCells: Magic's rhigh snake ends in a 0.3 um head
# that fails Rhi.a, so every bent resistor comes from them
BENT = [
    ("rhigh", "0.5u", "180u", 1),
    ("rhigh", "0.5u", "128.4u", 1),
    ("rppd", "0.5u", "43.6u", 1),
    ("rppd", "0.5u", "26.52u", 11),
    ("rhigh", "0.5u", "40.74u", 0),
]

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [base, os.path.join(base, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401

out = "build/layout"
layout = pya.Layout()
metal1 = layout.layer(8, 0)
lines = []
for kind, w, l, bends in BENT:
    name = f"bent_{kind}_{l[:-1].replace('.', 'p')}_b{bends}"
    variant = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "b": bends})
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
    box = cell.dbbox()
    pads = sorted((s.dbbox() for s in cell.shapes(metal1).each()), key=lambda b: b.left)
    ends = " ".join(f"R{k + 1} {{{p.center().x:.3f} {p.center().y:.3f}}}" for k, p in enumerate(pads))
    lines.append(f"dict set pcells {{{kind} {w[:-1]} {l[:-1]} {bends}}} "
                 f"[dict create cell {name} bbox {{{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}}} labels {{{ends}}}]")
top = layout.create_cell("pcells")
for cell in list(layout.each_cell()):
    if cell.name.startswith("bent_"):
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
layout.write(os.path.join(out, "pcells.gds"))
with open(os.path.join(out, "pcells.tcl"), "w") as f:
    f.write("\n".join(lines) + "\n")
