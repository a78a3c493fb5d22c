from dipsel.tech.layers import DRAWN, LayerMap, LayerMapError

__all__ = ["DRAWN", "LAYERS", "LayerMap", "LayerMapError"]

LAYERS = LayerMap()

for _name in DRAWN:
    LAYERS[_name]
