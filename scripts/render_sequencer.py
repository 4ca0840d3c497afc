"""Generates doc/sequencer_layout.png from the routed wake sequencer.

Run as: klayout -zz -r scripts/render_sequencer.py -rd gds=build/flow/.../6_final.gds -rd png=doc/sequencer_layout.png
"""

import os

import pya

# diffusion, poly, li1 and met1 to met5
SHOWN = [(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)]


def main():
    source = globals().get("gds")
    target = globals().get("png", "doc/sequencer_layout.png")
    if not source or not os.path.isfile(source):
        raise SystemExit(f"render_sequencer: no GDS at {source!r}; pass -rd gds=PATH")

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 700, 700)


main()
