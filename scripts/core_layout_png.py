"""Draws doc/core_layout.png from build/layout/pa_core.gds (run with $PYTHON_EXE after make core-layout)."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "pa_core.gds")
PNG = os.path.join(ROOT, "doc", "core_layout.png")
# Drawn layers and their colours; implants and markers are left out
SHOWN = [
    ((64, 18), "#c8c8c8"),  # deep n-well
    ((64, 20), "#b4d7ff"),  # n-well
    ((65, 20), "#2e9e3e"),  # diffusion
    ((66, 20), "#d62728"),  # poly
    ((67, 20), "#9467bd"),  # li
    ((68, 20), "#1f77b4"),  # met1
    ((69, 20), "#e377c2"),  # met2
    ((70, 20), "#17becf"),  # met3
    ((89, 44), "#ff7f0e"),  # MIM
    ((71, 20), "#8c564b"),  # met4
]


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make core-layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0 if layer in (64, 65, 66) else 9
        props.width = 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1100, 540)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} KiB)")


if __name__ == "__main__":
    main()
