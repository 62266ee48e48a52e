"""Picture of the delay line core layout"""

import sys

import klayout.db as kdb
import klayout.lay as klay

LAYERS = {
    (64, 20): ("nwell", 0xc8c890),
    (65, 20): ("diffusion", 0x2f8f2f),
    (65, 44): ("tap", 0x7fbf7f),
    (66, 20): ("poly", 0xc0392b),
    (68, 20): ("metal1", 0x2e6fd1),
    (69, 20): ("metal2", 0xb060d0),
    (70, 20): ("metal3", 0xe0a030),
}
WIDTH = 1200
SLICES = 3


def render(view, box, height):
    view.zoom_box(box)
    return view.get_pixels_with_options(WIDTH, height, 0, 1, 0, box)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    layout = kdb.Layout()
    layout.read(sys.argv[1])
    cell = layout.cell("rakto_core")
    if cell is None:
        sys.exit(f"plot_layout: no cell rakto_core in {sys.argv[1]}")
    whole = cell.dbbox()
    print(f"plot_layout: core is {whole.width():.1f} x {whole.height():.1f} um")

    # show only the drawn layers, each in its own colour
    view = klay.LayoutView()
    view.load_layout(sys.argv[1], True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    found = set()
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in LAYERS
        if key in LAYERS:
            found.add(key)
            node.fill_color = LAYERS[key][1]
            node.frame_color = LAYERS[key][1]
            node.dither_pattern = 5
    missing = [LAYERS[key][0] for key in LAYERS if key not in found]
    if missing:
        sys.exit(f"plot_layout: no shapes on {', '.join(missing)}")

    # find the slice origins, so that the close-up starts at slice 4
    origins = sorted(instance.dtrans.disp.x for instance in cell.each_inst()
                     if instance.cell.name == "rakto_slice")
    if len(origins) < 5 + SLICES:
        sys.exit(f"plot_layout: {len(origins)} rakto_slice instances, expected 18")
    pitch = origins[5] - origins[4]
    print(f"plot_layout: slice pitch {pitch:.2f} um")

    # render the whole core and three slices, one above the other
    zoom = kdb.DBox(origins[4], whole.bottom, origins[4] + SLICES * pitch, whole.top)
    top = render(view, whole, int(WIDTH * whole.height() / whole.width()) + 1)
    bottom = render(view, zoom, int(WIDTH * zoom.height() / zoom.width()) + 1)
    gap = 12
    picture = klay.PixelBuffer(WIDTH, top.height() + gap + bottom.height())
    picture.fill(0xffffffff)
    for row in range(top.height()):
        for column in range(WIDTH):
            picture.set_pixel(column, row, top.pixel(column, row))
    for row in range(bottom.height()):
        for column in range(WIDTH):
            picture.set_pixel(column, row + top.height() + gap, bottom.pixel(column, row))
    picture.write_png(sys.argv[2])
    print(f"plot_layout: wrote {sys.argv[2]} ({WIDTH} x {picture.height()} pixels, "
          f"whole core above, slices 4 to 6 below)")


if __name__ == "__main__":
    main()
