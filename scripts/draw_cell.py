"""PNG drawing of one cell's GDS in the kit's layer colours. Run as
klayout -zz -r scripts/draw_cell.py -rd gds=CELL.gds -rd png=CELL.png -rd lyp=sky130A.lyp
and, for a slice or a block, -rd wiring=1 to show met2 and met3 as well and -rd scale=N pixels an um."""

import sys

import klayout.lay as lay

# Layers drawn, by the kit's names; the rest stay hidden
SHOWN = {"nwell.drawing", "diff.drawing", "poly.drawing", "licon1.drawing", "li1.drawing", "li1.label",
         "mcon.drawing", "met1.drawing", "met1.label"}
WIRING = {"via.drawing", "met2.drawing", "met2.label", "via2.drawing", "met3.drawing"}
PIXELS_PER_UM = 160


def fail(message):
    print(f"draw_cell: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    for name in ("gds", "png", "lyp"):
        if name not in globals():
            fail(f"missing -rd {name}=...")
    wanted = SHOWN | (WIRING if globals().get("wiring") == "1" else set())
    try:
        pixels = int(globals().get("scale", PIXELS_PER_UM))
    except ValueError:
        fail(f"scale {globals()['scale']} is not a whole number of pixels")
    if not 10 <= pixels <= 400:
        fail(f"scale {pixels} is outside 10 to 400 pixels an um")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    top = view.active_cellview().layout().top_cell()
    if top is None:
        fail(f"{gds} holds no cell")
    shown = set()
    for layer in view.each_layer():
        name = layer.name.split(" - ")[0]
        layer.visible = name in wanted
        if layer.visible:
            shown.add(name)
    if shown != wanted:
        fail(f"{lyp} names no layer {sorted(wanted - shown)}")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(png, int(box.width() * pixels) + 40, int(box.height() * pixels) + 40)


main()
