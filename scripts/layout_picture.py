"""Pictures of the drawn blocks, shared by the drawing scripts"""

import argparse
from pathlib import Path


def arguments(description, cell):
    """Parse a drawing script's command line: the GDS to write and, with --png, a picture of it."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("output", type=Path, nargs="?", default=Path(f"build/gds/{cell}.gds"))
    parser.add_argument("--png", type=Path, help="also render the layout to this picture")
    return parser.parse_args()


def render(layout, cell, styles, path, width, height):
    """Write a picture of cell with every hierarchy level shown, on white, without grid or text.

    styles lists ((layer, datatype), colour, dither pattern), drawn in that order; other layers are not shown.
    """
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    for layer, colour, pattern in styles:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer[0]}/{layer[1]}@{index + 1}"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(path), width, height)
