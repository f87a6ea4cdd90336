# LEF abstract of a drawn macro

import sys

import klayout.db as db

# routing layers of the kit: GDS layer, LEF name
LAYERS = [(67, "li1"), (68, "met1"), (69, "met2"), (70, "met3"), (71, "met4"), (72, "met5")]
LABEL, PIN, DRAWING = 5, 16, 20
POWER = {"vdda", "vddd", "vdd"}
GROUND = {"vss"}
# Keep obstructions this far from a pin, so that a router can reach it.
CLEARANCE = 0.4


def pins_of(layout, top):
    """Return {name: [(layer name, box)]} from the pin shapes under the port labels."""
    pins = {}
    for number, name in LAYERS:
        label_layer = layout.find_layer(number, LABEL)
        pin_layer = layout.find_layer(number, PIN)
        if label_layer is None or pin_layer is None:
            continue
        boxes = [shape.dbox for shape in top.shapes(pin_layer).each() if shape.is_box()]
        for shape in top.shapes(label_layer).each():
            if not shape.is_text():
                continue
            text = shape.dtext
            point = db.DPoint(text.x, text.y)
            for box in boxes:
                if box.contains(point):
                    pins.setdefault(text.string, []).append((name, box))
    return pins


def obstructions(layout, top, pins):
    """Cover each layer that the macro uses, less a clearance around its pins."""
    area = top.dbbox()
    result = []
    for number, name in LAYERS:
        drawing = layout.find_layer(number, DRAWING)
        if drawing is None or db.Region(top.begin_shapes_rec(drawing)).is_empty():
            continue
        region = db.Region(area.to_itype(layout.dbu))
        for shapes in pins.values():
            for layer, box in shapes:
                if layer == name:
                    region -= db.Region(box.enlarged(CLEARANCE, CLEARANCE).to_itype(layout.dbu))
        for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            result.append((name, polygon.bbox().to_dtype(layout.dbu)))
    return result


def ports_of(netlist, cell):
    """Return the port order of a subcircuit in a SPICE netlist."""
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
                return fields[2:]
    sys.exit(f"{netlist} has no subcircuit {cell}")


def main(gds, lef, netlist):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    order = ports_of(netlist, top.name)
    area = top.dbbox()
    if area.left != 0 or area.bottom != 0:
        sys.exit(f"{top.name} has its origin at {area.left}, {area.bottom}, not at its corner")
    pins = pins_of(layout, top)
    missing = [name for name in order if name not in pins]
    if missing:
        sys.exit(f"{top.name} has no pin shape for {', '.join(missing)}")

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {top.name}",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {top.name} 0 0 ;",
             f"  SIZE {area.width():.3f} BY {area.height():.3f} ;", "  SYMMETRY X Y ;"]
    for name in order:
        direction = "INOUT" if name in POWER | GROUND else ("OUTPUT" if name == "bit" else "INPUT")
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;"]
        if name in POWER:
            lines.append("    USE POWER ;")
        elif name in GROUND:
            lines.append("    USE GROUND ;")
        else:
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        for layer, box in pins[name]:
            lines += [f"      LAYER {layer} ;",
                      f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer, box in obstructions(layout, top, pins):
        lines += [f"    LAYER {layer} ;", f"      RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"]
    lines += ["  END", f"END {top.name}", "END LIBRARY", ""]
    with open(lef, "w") as handle:
        handle.write("\n".join(lines))
    print(f"wrote {lef}: {len(order)} pins, {area.width():.2f} x {area.height():.2f} um")


if __name__ == "__main__":
    main(*sys.argv[1:4])
