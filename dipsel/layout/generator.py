import math
import re
from dataclasses import dataclass

import gdsfactory as gf
import klayout.db as db

from dipsel.checks import contacts
from dipsel.layout import frame
from dipsel.tech import LAYERS
from dipsel.tech.limits import LayoutLimitsError, limit
from dipsel.tech.rules import WIDTHS, relaxed

GRID = 0.005
DBU = 0.001
RAILS = {"p": "VPWR", "n": "VGND"}
SPACING = {"poly": "poly.2", "li1": "li.3", "met1": "m1.2"}
ROUNDS = 400                          # compaction passes before a placement is refused
SPREAD = 1.0                          # um between the new shapes of second cuts added in one pass


class PlacementError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 3)


# PLACEMENT DESCRIPTION
@dataclass
class Placement:
    name: str
    p: str                            # "VPWR [D] D_B [PULSE_B] S ...", "|" splits a strip
    n: str
    pads: str                         # one of L, U or - per column
    routes: list
    pins: dict
    directions: dict
    internal: tuple = ()              # strips left without contacts (series nodes)
    bridges: tuple = ()               # (first column, last column, row N, P or M) joined in poly
    wn: float = 0.42
    wp: float = 0.63
    widths: dict = None               # column -> (wn, wp) for devices wider than the rows
    lengths: dict = None              # column -> gate length for long-channel devices
    break_pads: tuple = ()            # (bN, net, L or U) gate contacts in the break of slot N
    storage: tuple = ()               # storage nodes of each DICE latch, in ring order X0 to X3
    labels: dict = None               # inner net -> point, labelled on li1 but not a pin


@dataclass
class Route:
    layer: str                        # li1 or met1
    net: str
    points: str                       # "s1R.n s1R.L s2.L s2.p", a * marks an mcon


def li1(net, points):
    return Route("li1", net, points)


def met1(net, points):
    return Route("met1", net, points)


TOKEN = re.compile(r"\[([^\]]+)\]|\||[^\s\[\]|]+")
EMPTY = "-"                           # a column with no device in this row, the strips beside it end
THROUGH = "="                         # a column with no device in this row, one strip passes it


def parse_row(text):
    """Row text to gate nets (None where the row has no device) and, per slot, a list of no net, one net or
    two nets (a break)."""
    gates, slots, current = [], [], []
    for match in TOKEN.finditer(text):
        token = match.group(0)
        if match.group(1):
            gate = match.group(1).strip()
            if gate in (EMPTY, THROUGH):
                if len(current) > 1 or None in current:
                    raise PlacementError("row '%s': a column without a device takes no break beside it" % text)
                slots.append(current)
                gates.append(None if gate == EMPTY else THROUGH)
            else:
                if len(current) not in (1, 2) or None in current:
                    raise PlacementError("row '%s': a gate needs a strip before it, found %s" % (text, current or "none"))
                slots.append(current)
                gates.append(gate)
            current = []
        elif token == "|":
            if len(current) != 1:
                raise PlacementError("row '%s': '|' must stand between two nets" % text)
            current.append(None)
        else:
            if current and current[-1] is not None:
                raise PlacementError("row '%s': two nets %s and %s without a gate between" % (text, current[-1], token))
            if current:
                current[-1] = token
            else:
                current.append(token)
    if None in current or (gates and gates[-1] is not None and len(current) not in (1, 2)) or len(current) > 2:
        raise PlacementError("row '%s' must end with a strip" % text)
    if gates and gates[-1] in (None, THROUGH) and len(current) > 1:
        raise PlacementError("row '%s': a column without a device takes no break beside it" % text)
    slots.append(current)
    if not any(gate not in (None, THROUGH) for gate in gates):
        raise PlacementError("row '%s' has no gate" % text)
    for index, gate in enumerate(gates):
        if gate == THROUGH and not (len(slots[index]) == 1 and slots[index] == slots[index + 1]):
            raise PlacementError("row '%s': a strip passing column %d needs its net on both sides" % (text, index))
    # a strip needs a device beside it, and a device a strip on each side
    for index, slot in enumerate(slots):
        left = index > 0 and gates[index - 1] not in (None, THROUGH)
        right = index < len(gates) and gates[index] not in (None, THROUGH)
        if slot and not (left or right):
            raise PlacementError("row '%s': strip %s has no device beside it" % (text, "/".join(slot)))
        if (left or right) and not slot:
            raise PlacementError("row '%s': a gate needs a strip on each side" % text)
    return gates, slots


# VERTICAL STACK
class Stack:
    """Every y coordinate of a cell, from its device widths and the relaxed rules."""

    def __init__(self, wn, wp):
        licon = WIDTHS["licon1"]
        self.wn, self.wp = wn, wp
        end_cap = relaxed("poly.8")
        self.n_bottom = snap_up(end_cap + relaxed("poly.2") / 2)
        self.n_top = round(self.n_bottom + wn, 3)
        # straps of signal strips keep li.3 to the li1 rails
        self.strap_low = round(frame.LI_RAIL_HALF + relaxed("li.3"), 3)
        self.strap_high = round(frame.HEIGHT - self.strap_low, 3)
        # the top licon sits at the strip edge, so the strip stops where its strap keeps li.3 to the VPWR rail
        self.p_top = round(min(frame.HEIGHT - self.n_bottom, self.strap_high - relaxed("li.5") + relaxed("licon.5a")), 3)
        self.p_bottom = round(self.p_top - wp, 3)

        self.rows = {
            "L": round(self.n_top + relaxed("licon.14") + licon / 2, 3),
            "U": round(self.p_bottom - relaxed("licon.9+psd.5a") - licon / 2, 3),
        }
        self.n_licons = self.licons("n", wn)
        self.p_licons = self.licons("p", wp)
        bridge = relaxed("poly.4") + WIDTHS["poly"] / 2
        self.bridges = {"N": round(self.n_top + bridge, 3), "P": round(self.p_bottom - bridge, 3)}
        pad_gap = (self.rows["U"] - self.rows["L"]) - licon - 2 * relaxed("licon.8a")
        if pad_gap < 0:
            raise PlacementError("wn %.3f and wp %.3f leave no room for two gate contact rows (licon.14, licon.9+psd.5a, licon.8a)" % (wn, wp))

        self.n_strap = self.strap(self.n_licons)
        self.p_strap = self.strap(self.p_licons)

        # Supply tabs: the mcon keeps the relaxed ct.2 to the rail mcons of the mirrored kit row, and its
        # met1 hangs from the rail past it by m1.5, because its sides hold only m1.4.
        mcon_half = WIDTHS["mcon"] / 2
        reach = frame.KIT_RAIL_MCON_HALF + relaxed("ct.2") + mcon_half
        self.tab_y = {"VGND": round(reach, 3), "VPWR": round(frame.HEIGHT - reach, 3)}
        self.tab_end = {"VGND": round(reach + mcon_half + relaxed("m1.5"), 3),
                        "VPWR": round(frame.HEIGHT - reach - mcon_half - relaxed("m1.5"), 3)}

        # The upper lane runs below the VPWR tabs. The lower lane cannot clear the VGND tabs, because its
        # mcons land on n straps, so VGND tabs go only where no route runs along it.
        wire_half = WIRE["met1"] / 2
        low = frame.RAIL_HALF + relaxed("m1.2") + wire_half
        high = self.tab_end["VPWR"] - relaxed("m1.2") - wire_half
        self.y = {
            "n": round(sum(self.n_strap) / 2, 3),
            "p": round(sum(self.p_strap) / 2, 3),
            "L": self.rows["L"],
            "U": self.rows["U"],
            "M0": max(snap_up(low), round(self.n_strap[0] + mcon_half + relaxed("ct.4"), 3)),
            "MA": self.rows["L"],
            "MB": self.rows["U"],
            "M3": min(snap(high), round(self.p_strap[1] - mcon_half - relaxed("ct.4"), 3)),
            "G": 0.0,                 # the VGND rail line, for a met1 route that ties a gate to it
            "R": frame.HEIGHT,        # the VPWR rail line
        }
        if self.y["M0"] + mcon_half + relaxed("ct.4") > self.n_strap[1] + 1e-9:
            raise PlacementError("n strips of %.3f um hold no mcon clear of the met1 rail (m1.2)" % wn)
        if self.y["M3"] - mcon_half - relaxed("ct.4") < self.p_strap[0] - 1e-9:
            raise PlacementError("p strips of %.3f um hold no mcon clear of the VPWR tabs (m1.2)" % wp)

    def diffusion(self, row, width):
        """(bottom, top) of a device of this width in row n or p, inside the frame's implants and well."""
        if row == "n":
            bottom, top = self.n_bottom, round(self.n_bottom + width, 3)
            limit = min(frame.NSDM_TOP - relaxed("nsd.5a"), frame.NWELL_BOTTOM - relaxed("difftap.9"))
            if top > limit + 1e-9:
                raise PlacementError("an n device of %.3f um reaches %.3f um, past %.3f um (nsd.5a, difftap.9)"
                                     % (width, top, limit))
            return bottom, top
        # wider p devices give up the top licon row and reach the end-cap limit, as n devices do at the bottom
        top = self.p_top if width <= self.wp + 1e-9 else round(frame.HEIGHT - self.n_bottom, 3)
        bottom = round(top - width, 3)
        limit = max(frame.PSDM_BOTTOM + relaxed("psd.5a"), frame.NWELL_BOTTOM + relaxed("difftap.8"))
        if bottom < limit - 1e-9:
            raise PlacementError("a p device of %.3f um reaches %.3f um, past %.3f um (psd.5a, difftap.8)"
                                 % (width, bottom, limit))
        return bottom, top

    def licons(self, row, width):
        """Licon bottoms of a strip of this width, centred in the diffusion and clear of the rails."""
        if (row == "n" and width < self.wn - 1e-9) or (row == "p" and width < self.wp - 1e-9):
            raise PlacementError("a %.3f um device is narrower than its row" % width)
        licon, space, margin = WIDTHS["licon1"], relaxed("licon.2"), relaxed("licon.5a")
        bottom, top = self.diffusion(row, width)
        # diffusion licons also keep licon.4 to the npc band around the gate contact rows
        npc = licon / 2 + relaxed("licon.9") + relaxed("licon.4")
        low = max(bottom + margin, self.strap_low + relaxed("li.5"))
        high = min(top - margin, self.strap_high - relaxed("li.5"))
        if row == "p":
            low = max(low, self.rows["U"] + npc)
        else:
            high = min(high, self.rows["L"] - npc)
        count = int((high - low + space) // (licon + space) + 1e-9)
        if count < 1:
            raise PlacementError("a %.3f um strip holds no licon (licon.5a, li.5, li.3)" % width)
        height = count * licon + (count - 1) * space
        first = snap((bottom + top - height) / 2)
        first = min(max(first, snap_up(low)), round(high - height, 3))
        return [round(first + index * (licon + space), 3) for index in range(count)]

    @staticmethod
    def strap(licons):
        return (round(licons[0] - relaxed("li.5"), 3), round(licons[-1] + WIDTHS["licon1"] + relaxed("li.5"), 3))


WIRE = {"li1": WIDTHS["li1_under_mcon"], "met1": WIDTHS["mcon"] + 2 * relaxed("m1.4")}
MET1_END = WIDTHS["mcon"] / 2 + relaxed("m1.5")


# HORIZONTAL PLACE
def base_gaps(rows, internal, lengths):
    """Least gate pitch of each gap, from what each row holds there: rows are (devices present, slots) pairs."""
    licon = WIDTHS["licon1"]
    gaps = []
    for index in range(len(lengths) - 1):
        gate = (lengths[index] + lengths[index + 1]) / 2
        contacted = gate + 2 * relaxed("licon.11") + licon
        plain = gate + relaxed("poly.2")
        broken = gate + 2 * END + relaxed("difftap.3")
        need = 0
        for present, slots in rows:
            slot = slots[index + 1]
            if len(slot) == 2:
                need = max(need, broken)
            elif not slot:
                need = max(need, plain)
            elif slot[0] in internal and present[index] and present[index + 1]:
                need = max(need, plain)
            else:
                need = max(need, contacted)
        gaps.append(snap_up(need))
    return gaps


END = relaxed("licon.11") + WIDTHS["licon1"] + relaxed("licon.5c")   # gate edge to the end of a contacted strip
EDGE = relaxed("difftap.3") / 2                                          # diffusion to the cell edge


class Cell:
    def __init__(self, placement, widen=None, extras=None):
        self.placement = placement
        self.stack = Stack(placement.wn, placement.wp)
        p_gates, self.p_slots = parse_row(placement.p)
        n_gates, self.n_slots = parse_row(placement.n)
        self.present = {"p": [gate not in (None, THROUGH) for gate in p_gates],
                        "n": [gate not in (None, THROUGH) for gate in n_gates]}
        self.through = {"p": [gate == THROUGH for gate in p_gates], "n": [gate == THROUGH for gate in n_gates]}
        if len(p_gates) != len(n_gates) or any(self.present["p"][index] and self.present["n"][index]
                                               and p_gates[index] != n_gates[index] for index in range(len(p_gates))):
            raise PlacementError("%s: p gates %s and n gates %s differ; split columns are not drawn yet"
                                 % (placement.name, p_gates, n_gates))
        if not all(p or n for p, n in zip(self.present["p"], self.present["n"])):
            raise PlacementError("%s: a column has a device in neither row" % placement.name)
        self.gates = [p_gates[index] if self.present["p"][index] else n_gates[index] for index in range(len(p_gates))]
        pads = placement.pads.split()
        if len(pads) != len(self.gates) or any(pad not in ("L", "U", "-") for pad in pads):
            raise PlacementError("%s: pads '%s' must give L, U or - for each of %d columns"
                                 % (placement.name, placement.pads, len(self.gates)))
        self.pads = pads
        # a device in one row only ends its poly at its own gate contact
        for index, pad in enumerate(pads):
            if pad == "-" and not (self.present["p"][index] and self.present["n"][index]):
                raise PlacementError("%s: column %d has a device in one row only and needs a gate contact"
                                     % (placement.name, index))
        for row, slots in (("p", self.p_slots), ("n", self.n_slots)):
            for index, slot in enumerate(slots):
                inner = 0 < index < len(self.gates) and self.present[row][index - 1] and self.present[row][index]
                if len(slot) == 1 and not inner and slot[0] in placement.internal:
                    raise PlacementError("%s: a row must end in a contacted strip" % placement.name)

        # DEVICE WIDTHS
        widths = dict(placement.widths or {})
        if any(not isinstance(index, int) or not 0 <= index < len(self.gates) for index in widths):
            raise PlacementError("%s: widths name columns %s of %d" % (placement.name, sorted(widths), len(self.gates)))
        self.widths = {"n": [widths.get(index, (placement.wn, placement.wp))[0] for index in range(len(self.gates))],
                       "p": [widths.get(index, (placement.wn, placement.wp))[1] for index in range(len(self.gates))]}
        for index in widths:
            if pads[index] != "-":
                raise PlacementError("%s: column %d is wider than its rows and has no room for a gate contact"
                                     % (placement.name, index))
        # a strip keeps one width, so wide devices sit between breaks or at the row ends
        for row, slots in (("n", self.n_slots), ("p", self.p_slots)):
            for index in range(1, len(self.gates)):
                left = self.neighbour(row, index, -1)
                if left is not None and self.widths[row][left] != self.widths[row][index] and self.present[row][index]:
                    raise PlacementError("%s: the %s row changes width at slot s%d without a break"
                                         % (placement.name, row, index))
        self.break_pads = {}
        for reference, net, pad in placement.break_pads:
            match = re.fullmatch(r"b(\d+)", reference)
            if not match or not 0 < int(match.group(1)) < len(self.gates) or pad not in ("L", "U"):
                raise PlacementError("%s: break pad %s at %s must name a slot between columns as bN, row L or U"
                                     % (placement.name, reference, pad))
            self.break_pads[reference] = (int(match.group(1)), net, pad)

        # GATE LENGTHS
        lengths = dict(placement.lengths or {})
        if any(not isinstance(index, int) or not 0 <= index < len(self.gates) for index in lengths):
            raise PlacementError("%s: lengths name columns %s of %d" % (placement.name, sorted(lengths), len(self.gates)))
        for index, length in lengths.items():
            if length < WIDTHS["poly"] - 1e-9 or abs(length - snap(length)) > 1e-9:
                raise PlacementError("%s: gate length %r of column %d is under %.3f um or off the %.3f um grid"
                                     % (placement.name, length, index, WIDTHS["poly"], GRID))
        self.lengths = [round(lengths.get(index, WIDTHS["poly"]), 3) for index in range(len(self.gates))]

        # extras push an end or break contact away from its own gate; widen opens a gap as a whole
        self.base = base_gaps(((self.present["p"], self.p_slots), (self.present["n"], self.n_slots)),
                              placement.internal, self.lengths)
        self.widen = list(widen or [0.0] * len(self.base))
        self.extras = dict(extras or {})
        last = len(self.base) + 1
        self.broken = {index for index in range(1, last)
                       if len(self.p_slots[index]) == 2 or len(self.n_slots[index]) == 2}
        self.gaps = [round(base + widen + self.extra("s%dL" % (index + 1)) + self.extra("s%dR" % (index + 1)), 3)
                     for index, (base, widen) in enumerate(zip(self.base, self.widen))]
        self.columns = [round(snap_up(self.side(0)) + self.extra("s0"), 3)]
        for gap in self.gaps:
            self.columns.append(round(self.columns[-1] + gap, 3))
        self.width = round(self.columns[-1] + snap_up(self.side(-1)) + self.extra("s%d" % last), 3)
        self.sites = math.ceil(round(self.width / frame.SITE_WIDTH, 6))
        self.shapes = {}                  # layer -> list of (net, box)
        self.mcon_points = []
        self.rail_strips = []             # (net, x) of each supply strip, where tabs may go

    def neighbour(self, row, index, step):
        """The device column that the strip in slot index reaches in direction step (-1 left, +1 right), or None
        where the strip ends there. A strip passes a column that the row marks as passed (THROUGH)."""
        slots = self.n_slots if row == "n" else self.p_slots
        slot = slots[index]
        if len(slot) != 1:
            return None
        column = index - 1 if step < 0 else index
        if not 0 <= column < len(self.gates):
            return None
        if self.present[row][column]:
            return column
        if self.through[row][column]:
            return self.neighbour(row, index - 1 if step < 0 else index + 1, step)
        return None

    def extra(self, reference):
        return self.extras.get(reference, 0.0)

    def half(self, index):
        """Half the gate length of a column."""
        return self.lengths[index] / 2

    def pad_licons(self, index):
        """Gate contacts of a column: two where its gate is long enough to enclose them by licon.8."""
        licon = WIDTHS["licon1"]
        two = 2 * licon + relaxed("licon.2") + 2 * relaxed("licon.8")
        return 2 if self.lengths[index] >= two - 1e-9 else 1

    def side(self, index):
        """Outer gate centre to the cell edge."""
        return self.half(index) + END + EDGE

    # REFERENCES
    def slot_x(self, reference, routed=True):
        match = re.fullmatch(r"s(\d+)([LR]?)", reference)
        if not match:
            raise PlacementError("%s: '%s' is not a slot reference" % (self.placement.name, reference))
        index, side = int(match.group(1)), match.group(2)
        last = len(self.columns)
        if index > last:
            raise PlacementError("%s: slot %s does not exist" % (self.placement.name, reference))
        if side and index not in self.broken:
            raise PlacementError("%s: slot s%d has no break, so %s names nothing" % (self.placement.name, index, reference))
        if routed and not side and 0 < index < last and index in self.broken:
            raise PlacementError("%s: slot s%d is broken, name its side as s%dL or s%dR" % (self.placement.name, index, index, index))
        inner = relaxed("licon.11") + WIDTHS["licon1"] / 2
        if index == 0:
            return round(self.columns[0] - self.half(0) - inner - self.extra("s0"), 3)
        if index == last:
            return round(self.columns[-1] + self.half(-1) + inner + self.extra(reference), 3)
        if side == "L":
            return round(self.columns[index - 1] + self.half(index - 1) + inner + self.extra(reference), 3)
        if side == "R":
            return round(self.columns[index] - self.half(index) - inner - self.extra(reference), 3)
        # the middle between the gate edges, which is off the middle of the centres beside a long gate
        return snap((self.columns[index - 1] + self.columns[index]) / 2 + (self.half(index - 1) - self.half(index)) / 2)

    def x_of(self, reference):
        match = re.fullmatch(r"c(\d+)", reference)
        if match:
            index = int(match.group(1))
            if index >= len(self.columns):
                raise PlacementError("%s: column %s does not exist" % (self.placement.name, reference))
            return self.columns[index]
        if reference in self.break_pads:
            return self.break_pad_x(reference)
        return self.slot_x(reference)

    def break_pad_x(self, reference):
        """A break pad keeps li.3 to the strap of the strip right of the break."""
        index = self.break_pads[reference][0]
        if index not in self.broken:
            raise PlacementError("%s: slot s%d has no break for pad %s" % (self.placement.name, index, reference))
        clearance = WIRE["li1"] / 2 + relaxed("li.3") + WIDTHS["licon1"] / 2 + relaxed("li.5")
        return round(self.slot_x("s%dR" % index) - clearance, 3)

    def point(self, text):
        parts = text.lstrip("*").split(".")
        if len(parts) != 2 or parts[1] not in self.stack.y:
            raise PlacementError("%s: point '%s' is not SLOT.ROW or COLUMN.ROW" % (self.placement.name, text))
        return self.x_of(parts[0]), self.stack.y[parts[1]]

    # DRAWING
    def add(self, layer, net, x0, y0, x1, y1):
        box = db.Box(round(min(x0, x1) / DBU), round(min(y0, y1) / DBU), round(max(x0, x1) / DBU), round(max(y0, y1) / DBU))
        self.shapes.setdefault(layer, []).append((net, box))

    def slot_width(self, row, index, side=""):
        """Device width of the strip a slot belongs to."""
        widths, present = self.widths[row], self.present[row]
        if index == 0 or side == "R" or not present[index - 1]:
            return widths[index]
        return widths[index - 1]

    def strip_ends(self, row, index):
        """(left, right) x of the diffusion of the device in column index."""
        slots = self.n_slots if row == "n" else self.p_slots
        licon_end = WIDTHS["licon1"] / 2 + relaxed("licon.5c")
        last = len(self.gates)
        ends = []
        for slot, step in ((index, -1), (index + 1, +1)):
            edge = self.columns[index] + step * self.half(index)
            reach = self.neighbour(row, slot, step)
            if reach is not None:
                ends.append(self.columns[reach])
            elif slot == 0:
                ends.append(edge - END - self.extra("s0"))
            elif slot == last:
                ends.append(edge + END + self.extra("s%d" % last))
            elif len(slots[slot]) == 2:
                side = "L" if step > 0 else "R"
                ends.append(edge + step * (END + self.extra("s%d%s" % (slot, side))))
            else:
                # the strip ends beside a column without a device in this row, past its contact and by END
                contact = self.slot_x("s%d" % slot, routed=False)
                if step > 0:
                    ends.append(max(edge + END, contact + licon_end))
                else:
                    ends.append(min(edge - END, contact - licon_end))
        return round(ends[0], 3), round(ends[1], 3)

    def draw_diffusion(self, row, slots):
        """One diffusion box per device, reaching its neighbours along an unbroken strip."""
        for index in range(len(self.gates)):
            if not self.present[row][index]:
                continue
            left, right = self.strip_ends(row, index)
            bottom, top = self.stack.diffusion(row, self.widths[row][index])
            self.add("diff", None, left, bottom, right, top)

    def draw_rows(self):
        licon = WIDTHS["licon1"]
        for row, slots in (("p", self.p_slots), ("n", self.n_slots)):
            self.draw_diffusion(row, slots)
            for index, slot in enumerate(slots):
                if not slot:
                    continue
                if len(slot) == 2:
                    pieces = [(slot[0], "s%dL" % index, "L"), (slot[1], "s%dR" % index, "R")]
                else:
                    pieces = [(slot[0], "s%d" % index, "")]
                for net, reference, side in pieces:
                    if net in self.placement.internal:
                        continue
                    # a row left whole across the other row's break keeps its contact in the middle
                    x = self.slot_x(reference, routed=False)
                    licons = self.stack.licons(row, self.slot_width(row, index, side))
                    for y in licons:
                        self.add("licon1", net, x - licon / 2, y, x + licon / 2, y + licon)
                    low, high = self.stack.strap(licons)
                    if net == RAILS[row]:
                        low, high = (low, frame.HEIGHT) if row == "p" else (0.0, high)
                        self.rail_strips.append((net, x))
                    elif net in RAILS.values():
                        raise PlacementError("%s: %s strip in the %s row" % (self.placement.name, net, row))
                    half = WIRE["li1"] / 2
                    self.add("li1", net, x - half, low, x + half, high)

    def draw_gates(self):
        stack = self.stack
        half = WIDTHS["poly"] / 2
        cap = relaxed("poly.8")
        licon = WIDTHS["licon1"]
        pads = []
        spans = [self.poly_span(index) for index in range(len(self.gates))]
        for index, (x, net, pad) in enumerate(zip(self.columns, self.gates, self.pads)):
            bottom, top = spans[index]
            self.add("poly", net, x - self.half(index), bottom, x + self.half(index), top)
            if pad != "-":
                pads.append((net, x, pad, self.pad_licons(index)))
        pads += [(net, self.break_pad_x(reference), pad, 1)
                 for reference, (index, net, pad) in self.break_pads.items()]
        for net, x, pad, count in pads:
            y = stack.rows[pad]
            # a long gate holds its contacts side by side along its length
            span = count * licon + (count - 1) * relaxed("licon.2")
            self.add("poly", net, x - span / 2 - relaxed("licon.8"), y - licon / 2 - relaxed("licon.8a"),
                     x + span / 2 + relaxed("licon.8"), y + licon / 2 + relaxed("licon.8a"))
            for number in range(count):
                left = x - span / 2 + number * (licon + relaxed("licon.2"))
                self.add("licon1", net, left, y - licon / 2, left + licon, y + licon / 2)
            self.add("li1", net, x - span / 2 - relaxed("li.5"), y - WIRE["li1"] / 2,
                     x + span / 2 + relaxed("li.5"), y + WIRE["li1"] / 2)

        for first, last, row in self.placement.bridges:
            ends = []
            for end in (first, last):
                if isinstance(end, int) and 0 <= end < len(self.gates):
                    ends.append((self.columns[end], end, self.gates[end]))
                elif end in self.break_pads:
                    index, net, pad = self.break_pads[end]
                    ends.append((self.break_pad_x(end), index, net))
                else:
                    raise PlacementError("%s: bridge end %r is neither a column nor a break pad" % (self.placement.name, end))
            # a bridge may be given from either end
            (x0, first_column, net), (x1, last_column, last_net) = sorted(ends)
            if row == "M":
                y = self.middle_bridge()
            elif row in stack.bridges:
                y = stack.bridges[row]
            else:
                raise PlacementError("%s: bridge row %s is not N, P or M" % (self.placement.name, row))
            # a bridge passes a gate of another net only where that gate's poly stops short of its row
            covered = [index for index, x in enumerate(self.columns) if x0 - 1e-9 <= x <= x1 + 1e-9]
            crossed = [index for index in covered if self.gates[index] != net
                       and spans[index][0] < y + half + 1e-9 and spans[index][1] > y - half - 1e-9]
            if last_net != net or crossed:
                raise PlacementError("%s: bridge %s-%s joins gates of other nets" % (self.placement.name, first, last))
            self.add("poly", net, x0 - half, y - half, x1 + half, y + half)

        rows = [stack.rows[pad] for net, x, pad, count in pads]
        if rows:
            margin = relaxed("licon.9")
            self.add("npc", None, 0, min(rows) - licon / 2 - margin, self.sites * frame.SITE_WIDTH,
                     max(rows) + licon / 2 + margin)

    def poly_span(self, index):
        """(bottom, top) of a column's gate poly: past the diffusion by the end cap, or to its gate contact in a
        row without a device."""
        stack, pad = self.stack, self.pads[index]
        cap, reach = relaxed("poly.8"), WIDTHS["licon1"] / 2 + relaxed("licon.8a")
        if self.present["n"][index]:
            bottom = stack.diffusion("n", self.widths["n"][index])[0] - cap
        else:
            bottom = stack.rows[pad] - reach
        if self.present["p"][index]:
            top = stack.diffusion("p", self.widths["p"][index])[1] + cap
        else:
            top = stack.rows[pad] + reach
        return round(bottom, 3), round(top, 3)

    def middle_bridge(self):
        """y of a poly bridge between the widest n and p devices, keeping poly.4 to both."""
        n_top = max(self.stack.diffusion("n", width)[1] for width in self.widths["n"])
        p_bottom = min(self.stack.diffusion("p", width)[0] for width in self.widths["p"])
        if p_bottom - n_top < WIDTHS["poly"] + 2 * relaxed("poly.4") - 1e-9:
            raise PlacementError("%s: no room for a poly bridge between %.3f and %.3f um (poly.4)"
                                 % (self.placement.name, n_top, p_bottom))
        return snap((n_top + p_bottom) / 2)

    def draw_routes(self):
        for route in self.placement.routes:
            if route.layer not in WIRE:
                raise PlacementError("%s: routes are drawn on li1 or met1, not %s" % (self.placement.name, route.layer))
            texts = route.points.split()
            points = [self.point(text) for text in texts]
            half = WIRE[route.layer] / 2
            tip = MET1_END if route.layer == "met1" else half
            segments = list(zip(points, points[1:])) or [(points[0], points[0])]
            for index, ((x0, y0), (x1, y1)) in enumerate(segments):
                if x0 != x1 and y0 != y1:
                    raise PlacementError("%s: route %s bends between %s and %s" % (self.placement.name, route.net, (x0, y0), (x1, y1)))
                # a route's own ends reach past their mcons by m1.5, its corners only by half a width
                head = tip if index == 0 else half
                tail = tip if index == len(segments) - 1 else half
                if (x1, y1) < (x0, y0):
                    (x0, y0), (x1, y1), head, tail = (x1, y1), (x0, y0), tail, head
                if y0 == y1:
                    self.add(route.layer, route.net, x0 - head, y0 - half, x1 + tail, y0 + half)
                else:
                    self.add(route.layer, route.net, x0 - half, y0 - head, x0 + half, y1 + tail)
            for text, (x, y) in zip(texts, points):
                if text.startswith("*"):
                    if route.layer != "met1":
                        raise PlacementError("%s: an mcon belongs to a met1 route" % self.placement.name)
                    mcon = WIDTHS["mcon"] / 2
                    self.add("mcon", route.net, x - mcon, y - mcon, x + mcon, y + mcon)
                    self.mcon_points.append((route.net, x, y))

    def draw_rails(self):
        width = self.sites * frame.SITE_WIDTH
        for net, y in (("VGND", 0.0), ("VPWR", frame.HEIGHT)):
            self.add("li1", net, 0, y - frame.LI_RAIL_HALF, width, y + frame.LI_RAIL_HALF)
            self.add("met1", net, 0, y - frame.RAIL_HALF, width, y + frame.RAIL_HALF)

    def draw_tabs(self):
        """A met1 tab with one mcon on each supply strip that no route of another net comes near."""
        half, mcon = WIRE["met1"] / 2, WIDTHS["mcon"] / 2
        space = round(relaxed("m1.2") / DBU)
        routes = [(net, box) for net, box in self.shapes.get("met1", []) if net not in RAILS.values()]
        for rail in RAILS.values():
            placed = 0
            for net, x in self.rail_strips:
                if net != rail:
                    continue
                y, end = self.stack.tab_y[rail], self.stack.tab_end[rail]
                line = frame.HEIGHT if rail == "VPWR" else 0.0
                tab = db.Box(round((x - half) / DBU), round(min(end, line) / DBU),
                             round((x + half) / DBU), round(max(end, line) / DBU))
                if any(not (tab.enlarged(space - 1, space - 1) & box).empty() for other, box in routes):
                    continue
                self.add("met1", rail, x - half, min(end, line), x + half, max(end, line))
                self.add("mcon", rail, x - mcon, y - mcon, x + mcon, y + mcon)
                self.mcon_points.append((rail, x, y))
                placed += 1
            if placed < 2:
                raise PlacementError("%s: %s has %d supply tabs clear of the routes, at least two are needed"
                                     % (self.placement.name, rail, placed))

    def build(self):
        self.shapes = {}
        self.mcon_points = []
        self.rail_strips = []
        self.draw_rails()
        self.draw_rows()
        self.draw_gates()
        self.draw_routes()
        self.draw_tabs()
        return self

    # RELAXED CHECK
    def region(self, layer, net=...):
        region = db.Region()
        for shape_net, box in self.shapes.get(layer, []):
            if net is ... or shape_net == net:
                region.insert(box)
        return region.merged()

    def markers(self):
        """Relaxed spacing markers and shorts, as (rule, x, shortfall) in um."""
        found = []

        def space(rule, region):
            limit = round(relaxed(rule) / DBU)
            for pair in region.space_check(limit, False, db.Metrics.Euclidian).each():
                found.append((rule, pair.bbox().center().x * DBU, (limit - pair.distance()) * DBU))

        def separation(rule, first, second):
            limit = round(relaxed(rule) / DBU)
            for pair in first.separation_check(second, limit, False, db.Metrics.Euclidian).each():
                found.append((rule, pair.bbox().center().x * DBU, (limit - pair.distance()) * DBU))

        poly, diff, licon = self.region("poly"), self.region("diff"), self.region("licon1")
        gate = poly & diff
        pdiff = diff & db.Region(db.Box(0, round(frame.NWELL_BOTTOM / DBU), 10 ** 7, round(frame.HEIGHT / DBU)))
        poly_licon = licon - diff
        diff_licon = licon & diff
        space("poly.2", poly)
        # Magic checks poly.4 with corner_ok at transistors, so corners are left to the kit decks here.
        limit = round(relaxed("poly.4") / DBU)
        for pair in (poly - diff).separation_check(diff - poly, limit, False, db.Metrics.Projection).each():
            found.append(("poly.4", pair.bbox().center().x * DBU, (limit - pair.distance()) * DBU))
        space("difftap.3", diff)
        space("licon.2", licon)
        separation("licon.11", diff_licon, gate)
        # a separation check never sees a licon that overlaps the gate
        for overlap in (diff_licon & gate).each():
            found.append(("licon.11", overlap.bbox().center().x * DBU, relaxed("licon.11") + overlap.bbox().width() * DBU))
        separation("licon.14", poly_licon, diff)
        separation("licon.9+psd.5a", poly_licon, pdiff)
        space("li.3", self.region("li1"))
        space("ct.2", self.region("mcon"))
        space("m1.2", self.region("met1"))

        for layer in ("poly", "li1", "met1"):
            shapes = [(net, box) for net, box in self.shapes.get(layer, []) if net is not None]
            for index, (net, box) in enumerate(shapes):
                for other, other_box in shapes[index + 1:]:
                    if other != net and box.touches(other_box):
                        overlap = box.enlarged(1, 1) & other_box.enlarged(1, 1)
                        width = min(overlap.width(), overlap.height()) * DBU
                        found.append(("short %s %s/%s" % (layer, net, other), overlap.center().x * DBU,
                                      width + relaxed(SPACING[layer])))
        for net, x, y in self.mcon_points:
            point = db.Region(db.Box(round(x / DBU) - 1, round(y / DBU) - 1, round(x / DBU) + 1, round(y / DBU) + 1))
            if (self.region("li1", net) & point).is_empty():
                raise PlacementError("%s: mcon of %s at (%.3f, %.3f) has no li1 of its net" % (self.placement.name, net, x, y))
        return found


def gap_steps(cell, found):
    """How far to open each gap or contact for one pass: the largest shortfall of the markers in it."""
    steps = {}
    last = len(cell.columns)
    for rule, x, shortfall in found:
        if x < cell.columns[0]:
            key = "s0"
        elif x > cell.columns[-1]:
            key = "s%d" % last
        else:
            index = max(k for k, column in enumerate(cell.columns[:-1]) if column <= x)
            key = index
            if index + 1 in cell.broken:
                if x < cell.slot_x("s%dL" % (index + 1)):
                    key = "s%dL" % (index + 1)
                elif x > cell.slot_x("s%dR" % (index + 1)):
                    key = "s%dR" % (index + 1)
        # markers in one gap do not add up, or the gap would open by their sum
        steps[key] = max(steps.get(key, 0.0), max(GRID, snap_up(shortfall)))
    return steps


def compact(placement):
    """Open the layout at each relaxed-rule marker until none is left, or refuse the placement."""
    cell = Cell(placement).build()
    widen, extras = list(cell.widen), dict(cell.extras)
    for _ in range(ROUNDS):
        found = cell.markers()
        if not found:
            return shrink(placement, cell)
        for key, step in gap_steps(cell, found).items():
            if isinstance(key, int):
                widen[key] = round(widen[key] + step, 3)
            else:
                extras[key] = round(extras.get(key, 0.0) + step, 3)
        cell = Cell(placement, widen, extras).build()
    rules = sorted({rule for rule, x, shortfall in cell.markers()})
    raise PlacementError("%s cannot meet %s after %d passes" % (placement.name, ", ".join(rules), ROUNDS))


def shrink(placement, cell):
    """Close each opening again, one grid step at a time, where no marker comes back.

    Openings fixed in the same pass can overshoot, because markers in one gap also move the contacts
    beside it, so a gap may end wider than any marker needs.
    """
    widen, extras = list(cell.widen), dict(cell.extras)
    keys = [index for index in range(len(widen))] + sorted(extras)
    for key in keys:
        for _ in range(ROUNDS):
            trial_widen, trial_extras = list(widen), dict(extras)
            if isinstance(key, int):
                if trial_widen[key] < GRID - 1e-9:
                    break
                trial_widen[key] = round(trial_widen[key] - GRID, 3)
            else:
                if trial_extras[key] < GRID - 1e-9:
                    break
                trial_extras[key] = round(trial_extras[key] - GRID, 3)
            trial = Cell(placement, trial_widen, trial_extras).build()
            if trial.markers():
                break
            widen, extras, cell = trial_widen, trial_extras, trial
    return cell


# SECOND CUTS
class Sketch:
    """A KLayout cell that frame.draw draws into as it does into a component."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def add_polygon(self, points, layer):
        polygon = db.DPolygon([db.DPoint(x, y) for x, y in points])
        self.cell.shapes(self.layout.layer(*layer)).insert(polygon)

    def add_label(self, text, position, layer):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(*position)))


def sketch(cell):
    """The cell as the contact check reads it, frame included, without writing a GDS."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell.placement.name)
    frame.draw(Sketch(layout, top), cell.sites)
    for layer, shapes in cell.shapes.items():
        index = layout.layer(*LAYERS[layer if "." in layer else layer + ".drawing"])
        for net, box in shapes:
            top.shapes(index).insert(box)
    return contacts.Layout(layout, top)


def second_cut(cell, finding):
    """Replace a single cut by the two that the contact check found room for, with their layer boxes."""
    layer = finding.room[0][0]
    drawn = db.Box(*(round(value / DBU) for value in finding.cut))
    nets = [net for net, box in cell.shapes[layer] if box.overlaps(drawn)]
    if len(nets) != 1:
        raise PlacementError("%s: the cut at %s is not one shape" % (cell.placement.name, finding.cut))
    cell.shapes[layer] = [(net, box) for net, box in cell.shapes[layer] if not box.overlaps(drawn)]
    if layer == "mcon":
        cell.mcon_points = [(net, x, y) for net, x, y in cell.mcon_points
                            if not drawn.contains(db.Point(round(x / DBU), round(y / DBU)))]
    for name, x0, y0, x1, y1 in finding.room:
        cell.add(name, None if name == "diff" else nets[0], x0, y0, x1, y1)
        if name == "mcon":
            cell.mcon_points.append((nets[0], round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))


def add_cuts(cell):
    """Give every single cut a second one wherever the contact check finds room for it.

    Each pass takes the sites whose new shapes lie well apart, and a site whose shapes give a relaxed
    marker in the generator's own check is left to the contact check as a miss.
    """
    try:
        least = limit("contacts", "least_cuts")
    except LayoutLimitsError as error:
        raise PlacementError(str(error)) from None
    refused = set()
    for _ in range(ROUNDS):
        found = [item for item in contacts.findings(sketch(cell), explain=False)
                 if item.held < least and item.grown >= least and item.room and item.cut not in refused]
        if not found:
            return cell
        taken = db.Region()
        chosen = []
        for item in found:
            reach = db.Region()
            for name, x0, y0, x1, y1 in item.room:
                reach.insert(db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))
            reach = reach.sized(round(SPREAD / DBU))
            if (reach & taken).is_empty():
                chosen.append(item)
                taken += reach
        for group in ([chosen] + [[item] for item in chosen] if len(chosen) > 1 else [chosen]):
            shapes = {layer: list(entries) for layer, entries in cell.shapes.items()}
            points = list(cell.mcon_points)
            for item in group:
                second_cut(cell, item)
            if not cell.markers():
                break
            cell.shapes, cell.mcon_points = shapes, points
            if len(group) == 1:
                refused.add(group[0].cut)
    raise PlacementError("%s: second cuts still found after %d passes" % (cell.placement.name, ROUNDS))


# GDS
def frame_rails(cell, layer):
    half = frame.LI_RAIL_HALF if layer == "li1" else frame.RAIL_HALF
    width = round(cell.sites * frame.SITE_WIDTH / DBU)
    rails = db.Region()
    for y in (0.0, frame.HEIGHT):
        rails.insert(db.Box(0, round((y - half) / DBU), width, round((y + half) / DBU)))
    return rails


def component(placement):
    cell = add_cuts(compact(placement))

    # storage nodes are labelled, so that an extraction and our own checks know them by name
    labels = dict(placement.labels or {})
    unlabelled = [node for ring in placement.storage for node in ring if node not in labels]
    if unlabelled:
        raise PlacementError("%s: storage node %s has no label" % (placement.name, ", ".join(unlabelled)))
    texts = []
    for kind, net, text in [("pin", net, text) for net, text in placement.pins.items()] + \
                           [("label", net, text) for net, text in labels.items()]:
        x, y = cell.point(text)
        if (cell.region("li1", net) & db.Region(db.Box(round(x / DBU) - 1, round(y / DBU) - 1,
                                                         round(x / DBU) + 1, round(y / DBU) + 1))).is_empty():
            raise PlacementError("%s: %s %s at %s is not on li1 of its net" % (placement.name, kind, net, text))
        texts.append((net, x, y))

    result = gf.Component(name=placement.name)
    frame.draw(result, cell.sites)
    for layer, shapes in cell.shapes.items():
        name = layer if "." in layer else layer + ".drawing"
        region = db.Region()
        for net, box in shapes:
            region.insert(box)
        if layer in ("li1", "met1"):
            region -= frame_rails(cell, layer)
        for polygon in region.merged().each():
            result.add_polygon([(point.x * DBU, point.y * DBU) for point in polygon.each_point_hull()],
                               layer=LAYERS[name])
    for net, x, y in texts:
        result.add_label(net, position=(x, y), layer=LAYERS["li1.label"])
    result.info["sites"] = cell.sites
    result.info["columns"] = cell.columns
    return result, cell
