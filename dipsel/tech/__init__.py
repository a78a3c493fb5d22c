from dipsel.tech.layers import DRAWN, LayerMap, LayerMapError

LAYERS = LayerMap()

for _name in DRAWN:
    LAYERS[_name]
