import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

NAME_PATTERN = re.compile(r"^\s*([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\s*-\s*(\d+)/(\d+)\s*$")


class LayerMapError(RuntimeError):
    pass


def pdk_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayerMapError("PDK_ROOT is not set, so the kit file %s cannot be found" % relative)
    return Path(root) / os.environ.get("PDK", "sky130A") / relative


def default_lyp():
    return pdk_path("libs.tech/klayout/tech/sky130A.lyp")


def read_lyp(path):
    """Map "layer.purpose" to (gds layer, datatype) from a KLayout layer properties file."""
    path = Path(path)
    if not path.is_file():
        raise LayerMapError("layer properties file %s does not exist" % path)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LayerMapError("layer properties file %s cannot be parsed: %s" % (path, error)) from None
    layers = {}
    for name in root.iter("name"):
        match = NAME_PATTERN.match(name.text or "")
        if match:
            layer, purpose, number, datatype = match.groups()
            layers["%s.%s" % (layer, purpose)] = (int(number), int(datatype))
    if not layers:
        raise LayerMapError("layer properties file %s names no layer of the form 'met1.drawing - 68/20'" % path)
    return layers


class LayerMap:
    def __init__(self, path=None):
        self.path = Path(path) if path else default_lyp()
        self.table = read_lyp(self.path)

    def __getitem__(self, name):
        if "." not in name:
            name += ".drawing"
        try:
            return self.table[name]
        except KeyError:
            raise LayerMapError("layer %s is not in %s" % (name, self.path)) from None

    def __contains__(self, name):
        return (name if "." in name else name + ".drawing") in self.table


# LAYERS WE DRAW
DRAWN = [
    "nwell.drawing", "nwell.pin", "nwell.label",
    "pwell.pin", "pwell.label",
    "diff.drawing", "poly.drawing", "licon1.drawing", "npc.drawing",
    "nsdm.drawing", "psdm.drawing", "hvtp.drawing",
    "li1.drawing", "li1.pin", "li1.label",
    "mcon.drawing", "met1.drawing", "met1.pin", "met1.label",
    "areaid.standardc",
]
