"""Copy of a sky130 GDS with pin shapes also drawn as metal, so that the kit's DRC deck checks them."""
import sys

import klayout.db as db

# (layer, pin datatype, drawing datatype): li1, met1 to met5
PINS = [(67, 16, 20), (68, 16, 20), (69, 16, 20), (70, 16, 20), (71, 16, 20), (72, 16, 20)]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: pins_as_metal.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(sys.argv[1])
    if layout.top_cells() is None or len(layout.top_cells()) != 1:
        sys.exit(f"pins_as_metal.py: {sys.argv[1]} has no single top cell")
    copied = 0
    for layer, pin, drawing in PINS:
        source = layout.find_layer(layer, pin)
        if source is None:
            continue
        target = layout.layer(layer, drawing)
        for cell in layout.each_cell():
            shapes = cell.shapes(source)
            copied += shapes.size()
            cell.shapes(target).insert(shapes)
    layout.write(sys.argv[2])
    print(f"pin shapes drawn as metal = {copied}")


if __name__ == "__main__":
    main()
