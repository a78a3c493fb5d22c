from functools import partial

import gdsfactory as gf
from gdsfactory.technology import LayerMap
from gdsfactory.typings import Layer

from dipsel.tech import DRAWN, LAYERS

WIRE_WIDTH = {"li1": 0.19, "met1": 0.25}


def layer_map():
    names = {name.replace(".", "_").upper(): LAYERS[name] for name in DRAWN}
    return type("DipselLayers", (LayerMap,), {"__annotations__": {key: Layer for key in names}, **names})


def cross_sections():
    return {
        layer: partial(gf.cross_section.cross_section, width=width, layer=LAYERS[layer + ".drawing"])
        for layer, width in WIRE_WIDTH.items()
    }


# gdsfactory looks for a PDK module named by $PDK, which here names the kit folder, so ours is activated first.
PDK = gf.Pdk(name="dipsel", layers=layer_map(), cross_sections=cross_sections())
PDK.activate()
