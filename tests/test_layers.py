import re

import pytest

from dipsel.tech import DRAWN, LAYERS
from dipsel.tech.layers import LayerMap, LayerMapError, pdk_path

# Magic's names for the layers we draw, in the gdsii style of its cifoutput section
MAGIC_NAMES = {
    "nwell.drawing": "NWELL", "nwell.pin": "WELLPIN", "nwell.label": "WELLTXT",
    "pwell.pin": "SUBPIN", "pwell.label": "SUBTXT",
    "diff.drawing": "DIFF", "poly.drawing": "POLY", "licon1.drawing": "CONT", "npc.drawing": "NPC",
    "nsdm.drawing": "NSDM", "psdm.drawing": "PSDM", "hvtp.drawing": "HVTP",
    "li1.drawing": "LI", "li1.pin": "LIPIN", "li1.label": "LITXT",
    "mcon.drawing": "MCON", "met1.drawing": "MET1", "met1.pin": "MET1PIN", "met1.label": "MET1TXT",
    "areaid.standardc": "STDCELL",
}


def magic_gds_layers():
    text = pdk_path("libs.tech/magic/sky130A.tech").read_text()
    start = text.index("\ncifoutput")
    section = text[start:text.index("\nstyle ", text.index("\nstyle gdsii", start) + 1)]
    layers, current = {}, None
    for line in section.splitlines():
        words = line.split()
        if words[:1] == ["layer"]:
            current = words[1]
        elif words[:1] == ["calma"] and current:
            layers.setdefault(current, (int(words[1]), int(words[2])))
    return layers


def test_every_drawn_layer_matches_magic():
    magic = magic_gds_layers()
    assert set(MAGIC_NAMES) == set(DRAWN)
    for name in DRAWN:
        assert LAYERS[name] == magic[MAGIC_NAMES[name]], name


def test_metal_layers_match_klayout_map():
    pairs = set()
    for line in pdk_path("libs.tech/klayout/tech/sky130A.map").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and re.fullmatch(r"\d+", words[2]):
            pairs.add((words[0], words[1], int(words[2]), int(words[3])))
    assert ("li1", "NET,SPNET,VIA", *LAYERS["li1.drawing"]) in pairs
    assert ("met1", "LEFPIN,NET,SPNET,PIN,VIA", *LAYERS["met1.drawing"]) in pairs
    assert ("mcon", "VIA,LEFPIN,PIN", *LAYERS["mcon.drawing"]) in pairs
    assert ("met1", "LEFPIN,PIN", *LAYERS["met1.pin"]) in pairs


def test_short_name_means_drawing():
    assert LAYERS["li1"] == LAYERS["li1.drawing"]


def test_missing_lyp_fails(tmp_path):
    with pytest.raises(LayerMapError, match="does not exist"):
        LayerMap(tmp_path / "absent.lyp")


def test_garbled_lyp_fails(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_text("<layer-properties><properties><name>li1.drawing - 67/20</name>")
    with pytest.raises(LayerMapError, match="cannot be parsed"):
        LayerMap(path)


def test_lyp_without_layer_names_fails(tmp_path):
    path = tmp_path / "empty.lyp"
    path.write_text("<layer-properties><properties><name>li1</name></properties></layer-properties>")
    with pytest.raises(LayerMapError, match="names no layer"):
        LayerMap(path)


def test_missing_layer_names_layer_and_file(tmp_path):
    path = tmp_path / "short.lyp"
    path.write_text("<layer-properties><properties><name>li1.drawing - 67/20</name></properties></layer-properties>")
    layers = LayerMap(path)
    assert layers["li1"] == (67, 20)
    with pytest.raises(LayerMapError, match=r"met1\.drawing is not in .*short\.lyp"):
        layers["met1"]


def test_wrong_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(LayerMapError, match="does not exist"):
        LayerMap()
