# Device cells from the kit's PCells

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"

# KLayout sets variants and output from its -rd options.
# one flat cell a variant line
with open(variants) as listing:
    for line in listing:
        name, device, *pairs = line.split()
        pcell = layout.create_cell(device, "SG13_dev", dict(pair.split("=") for pair in pairs))
        if pcell is None:
            raise SystemExit(f"PCell {device} not found")
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
        cell.flatten(True)
        print(f"pcells: {name}", flush=True)

layout.write(output)
