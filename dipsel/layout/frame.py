from dipsel.tech import LAYERS

SITE_WIDTH = 0.46
HEIGHT = 2.72

# EDGES SHARED WITH SKY130_FD_SC_HD
RAIL_HALF = 0.24                      # met1 rails 0.48 um, centred on y = 0 and y = HEIGHT
NWELL_BOTTOM = 1.305
NWELL_TOP = 2.91
NWELL_OVERHANG = 0.19                 # n-well reaches past both side edges
NSDM_BOTTOM = -0.19
NSDM_TOP = 1.015
PSDM_BOTTOM = 1.355
PSDM_TOP = 2.91
HVTP_BOTTOM = 1.25
HVTP_TOP = 2.72
LI_RAIL_HALF = 0.085
KIT_RAIL_MCON_HALF = 0.085            # kit cells centre 0.17 um mcons on the rail line


def rect(component, layer, x0, y0, x1, y1):
    component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=LAYERS[layer])


def draw(component, sites):
    """Outline, rails, wells, implants and areaid of a cell that is `sites` sites wide."""
    width = round(sites * SITE_WIDTH, 3)
    rect(component, "nwell.drawing", -NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, NWELL_TOP)
    rect(component, "nsdm.drawing", 0, NSDM_BOTTOM, width, NSDM_TOP)
    rect(component, "psdm.drawing", 0, PSDM_BOTTOM, width, PSDM_TOP)
    rect(component, "hvtp.drawing", 0, HVTP_BOTTOM, width, HVTP_TOP)
    rect(component, "areaid.standardc", 0, 0, width, HEIGHT)

    for y in (0.0, HEIGHT):
        rect(component, "met1.drawing", 0, y - RAIL_HALF, width, y + RAIL_HALF)
        rect(component, "met1.pin", 0, y - RAIL_HALF, width, y + RAIL_HALF)

        # The li1 rail keeps the kit's shape, because the mirrored row starts signal li1 0.17 um from it.
        # It carries no mcon: a 0.17 um rail cannot enclose one by the relaxed ct.4, so supplies reach
        # the met1 rail through tabs inside the cell.
        rect(component, "li1.drawing", 0, y - LI_RAIL_HALF, width, y + LI_RAIL_HALF)

    label_x = SITE_WIDTH / 2
    component.add_label("VGND", position=(label_x, 0.0), layer=LAYERS["met1.label"])
    component.add_label("VPWR", position=(label_x, HEIGHT), layer=LAYERS["met1.label"])
    component.add_label("VNB", position=(label_x, 0.0), layer=LAYERS["pwell.label"])
    component.add_label("VPB", position=(label_x, HEIGHT), layer=LAYERS["nwell.label"])
    return width
