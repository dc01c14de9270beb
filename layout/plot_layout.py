import klayout.db as db
import klayout.lay as lay

# Run as "klayout -zz -r layout/plot_layout.py -rd gds=IN -rd cell=CELL -rd png=OUT", which defines the three.
GDS = globals()["gds"]
CELL = globals()["cell"]
PNG = globals()["png"]
LONGEST_SIDE = 1000  # pixels

# GDS layer, fill colour and stipple (index into KLayout's own patterns)
LAYERS = [
    ((64, 20), 0x9090ff, 5),   # nwell
    ((65, 20), 0x40c040, 5),   # diffusion
    ((66, 20), 0xe04040, 5),   # poly
    ((86, 20), 0xff00ff, 2),   # high-resistance poly
    ((67, 20), 0xd0a060, 9),   # li
    ((68, 20), 0x4070ff, 9),   # metal 1
    ((69, 20), 0xff70a0, 10),  # metal 2
    ((70, 20), 0x40d0d0, 11),  # metal 3
    ((89, 44), 0xffd000, 3),   # MIM top plate
    ((71, 20), 0xa060ff, 12),  # metal 4
]
LABEL_LAYERS = [(68, 5), (69, 5), (70, 5), (71, 5)]


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    index = view.load_layout(GDS, True)
    layout = view.cellview(index).layout()
    view.cellview(index).cell = layout.cell(CELL)

    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    for layer, datatype in LABEL_LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.frame_color = 0x000000
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    box = layout.cell(CELL).dbbox()
    scale = LONGEST_SIDE / max(box.width(), box.height())
    view.save_image(PNG, round(scale * box.width()), round(scale * box.height()))


main()
