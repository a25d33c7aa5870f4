import sys

import gdstk

from layout import kit

# SIZES
PAIR_W, PAIR_L, PAIR_NF = 200, 0.25, 20                    # each side
TAIL_W, TAIL_L, TAIL_NF = 492, 1, 41
SOURCE_W, SOURCE_L, SOURCE_UNITS, SHARE_UNITS = 1.4, 1, 24, 4   # units each side
CASCODE_W, CASCODE_L, CASCODE_NF, CASCODE_UNITS = 12, 0.15, 5, 3
SINK_W, SINK_L, SINK_UNITS = 1.6, 8, 5
ROUT_W, ROUT_L, ROUT_SEGMENTS = 0.35, 120, 5

# ROUTING GRID
TRACK = 0.4            # gate track width, met2
TRACK_PITCH = 0.7
TRACK_GAP = 0.2        # device edge to first gate track
BAND_MAX = 1.0         # source and drain band height, met2
BAND_GAP = 0.3
COLUMN = 0.5           # vertical met3 width
COLUMN_PITCH = 1.0
STUB = 0.3             # met3 from a gate contact to its track
RAIL = 1.2
ROW_GAP = 0.5
WELL_GAP = 1.0         # extra space between the n-well rows and the NMOS rows
RING_REACH = 0.45      # a strap's stub runs this far past a ring's outer edge, short of its devices


# GUARD RINGS
# The generator's own ring contacts break mcon spacing at the corners, so rings are
# drawn bare and get their contacts and met1 here.
def ring_edges(device):
    """Inner edges of the met1 drawn over a guard ring, top and bottom."""
    taps = kit.shapes(device, kit.TAP)
    top = max(taps, key=lambda b: b[3])
    bottom = min(taps, key=lambda b: b[1])
    return top[1] - 0.03, bottom[3] + 0.03


def ring_metal(cell, device, x, y, rotation=0):
    size, space = 0.17, 0.19
    for box in kit.shapes(device, kit.TAP):
        x0, y0, x1, y1 = kit.transform(box, x, y, rotation)
        across = x1 - x0 > y1 - y0
        if across:
            kit.rect(cell, "met1", x0, y0 - 0.03, x1, y1 + 0.03)
            start, stop, fixed = x0 + 0.4, x1 - 0.4, (y0 + y1) / 2
        else:
            kit.rect(cell, "met1", x0 - 0.03, y0, x1 + 0.03, y1)
            start, stop, fixed = y0 + 0.3, y1 - 0.3, (x0 + x1) / 2
        count = int((stop - start + space) // (size + space))
        if count < 1:
            continue
        offset = start + (stop - start - count * size - (count - 1) * space) / 2
        for k in range(count):
            low = offset + k * (size + space)
            if across:
                kit.rect(cell, kit.MCON, low, fixed - size / 2, low + size, fixed + size / 2)
            else:
                kit.rect(cell, kit.MCON, fixed - size / 2, low, fixed + size / 2, low + size)


# FINGER ROWS
class FingerRow:
    """One generated multi-finger MOS in its guard ring, wired finger by finger.

    strips gives the net of each source/drain strip from left to right and gates the
    net of each finger. A gate on the body net ties to the ring and a gate on a
    neighbouring strip's net ties to that strip. Body strips tie to the ring when no
    gate contact sits below them. bands lists from the top the nets sharing each met2
    band over the diffusion; top and bottom list gate nets by met2 track, nearest first."""

    def __init__(self, kind, w, l, strips, gates, body, bands, top=(), bottom=()):
        assert len(strips) == len(gates) + 1
        params = dict(w=w, l=l, nf=len(gates))
        if l >= 0.26:
            params.update(topc=1, botc=0)
        self.device = kit.nfet(**params) if kind == "n" else kit.pfet(**params)
        self.strips, self.gates, self.body = list(strips), list(gates), body
        self.bands, self.top, self.bottom = [list(band) for band in bands], list(top), list(bottom)

        (x0, y0), (x1, y1) = self.device.bounding_box()
        self.box = (x0, y0, x1, y1)
        self.diff = kit.shapes(self.device, kit.DIFF)[0]
        dx0, dy0, dx1, dy1 = self.diff
        metal = kit.shapes(self.device, kit.MET1)
        self.strip_boxes = sorted((b for b in metal if b[3] - b[1] > 0.8 * (dy1 - dy0) and b[1] > dy0 - 0.05
                                   and b[3] < dy1 + 0.05), key=lambda b: b[0])
        assert len(self.strip_boxes) == len(strips), (len(self.strip_boxes), len(strips))
        self.ring_top, self.ring_bottom = ring_edges(self.device)
        fingers = sorted((b for b in kit.shapes(self.device, kit.POLY) if b[1] <= dy0 and b[3] >= dy1),
                         key=lambda b: b[0])
        assert len(fingers) == len(gates)
        centres = [(b[0] + b[2]) / 2 for b in fingers]
        self.pads = [None] * len(gates)
        for b in metal:
            if b[0] > dx0 - 0.1 and b[2] < dx1 + 0.1 and (b[1] >= dy1 or b[3] <= dy0):
                middle = (b[0] + b[2]) / 2
                finger = min(range(len(centres)), key=lambda i: abs(centres[i] - middle))
                self.pads[finger] = (b, "top" if b[1] > dy1 else "bottom")
        assert all(self.pads)

        self.upper = y1 + (TRACK_PITCH * len(self.top) - 0.1 if self.top else 0.0)
        self.lower = y0 - (TRACK_PITCH * len(self.bottom) - 0.1 if self.bottom else 0.0)
        self.width = x1 - x0

    def track_y(self, side, index):
        if side == "top":
            return self.box[3] + TRACK_GAP + TRACK / 2 + index * TRACK_PITCH
        return self.box[1] - TRACK_GAP - TRACK / 2 - index * TRACK_PITCH

    def draw(self, cell, x, y):
        kit.place(cell, self.device, x, y)
        ring_metal(cell, self.device, x, y)
        dx0, dy0, dx1, dy1 = self.diff
        bottom_pads = any(side == "bottom" for _, side in self.pads)
        routes = {"ring": (x + self.box[0], y + self.box[1], x + self.box[2], y + self.box[3]),
                  "bands": {}, "tracks": {}}

        # source and drain bands
        low, high = dy0 + 0.25, dy1 - 0.25
        count = len(self.bands)
        height = min(BAND_MAX, (high - low - (count - 1) * BAND_GAP) / count)
        gap = (high - low - count * height) / (count - 1) if count > 1 else 0.0
        band_y = {}
        for k, nets in enumerate(self.bands):
            top = high - k * (height + gap) if count > 1 else (low + high + height) / 2
            for net in nets:
                band_y[net] = (top - height, top)
        spans = {}
        for (sx0, sy0, sx1, sy1), net in zip(self.strip_boxes, self.strips):
            centre = x + (sx0 + sx1) / 2
            if net == self.body and not bottom_pads:
                kit.rect(cell, "met1", x + sx0, y + self.ring_bottom, x + sx1, y + sy0)
                continue
            if net not in band_y:
                continue
            b0, b1 = band_y[net]
            kit.via_stack(cell, "met1", "met2", centre - 0.16, y + b0, centre + 0.16, y + b1)
            spans.setdefault(net, []).append(centre)
        for net, xs in spans.items():
            b0, b1 = band_y[net]
            routes["bands"][net] = kit.rect(cell, "met2", min(xs) - 0.16, y + b0, max(xs) + 0.16, y + b1)

        # gate contacts
        contacts = {}
        for finger, ((pad, side), net) in enumerate(zip(self.pads, self.gates)):
            px0, py0, px1, py1 = pad
            if net == self.body:
                if side == "top":
                    kit.rect(cell, "met1", x + px0, y + py0, x + px1, y + self.ring_top)
                else:
                    kit.rect(cell, "met1", x + px0, y + self.ring_bottom, x + px1, y + py1)
                continue
            neighbours = [k for k in (finger, finger + 1) if self.strips[k] == net]
            if neighbours:
                # dummy or diode: gate joined to the strip beside it
                sx0, sy0, sx1, sy1 = self.strip_boxes[neighbours[0]]
                if side == "top":
                    kit.rect(cell, "met1", x + sx0, y + sy1 - 0.1, x + sx1, y + py1)
                else:
                    kit.rect(cell, "met1", x + sx0, y + py0, x + sx1, y + sy0 + 0.1)
                kit.rect(cell, "met1", x + min(sx0, px0), y + py0, x + max(sx1, px1), y + py1)
                continue
            centre = x + (px0 + px1) / 2
            contact = y + ((dy1 + self.ring_top) / 2 if side == "top" else (dy0 + self.ring_bottom) / 2)
            order = self.top if side == "top" else self.bottom
            track = y + self.track_y(side, order.index(net))
            kit.via_point(cell, "met1", "met3", centre, contact)
            kit.rect(cell, "met3", centre - STUB / 2, contact, centre + STUB / 2, track)
            kit.via_point(cell, "met2", "met3", centre, track)
            contacts.setdefault((net, side), []).append((centre, track))
        for (net, side), points in contacts.items():
            xs = [p[0] for p in points]
            track = points[0][1]
            routes["tracks"][(net, side)] = kit.rect(cell, "met2", min(xs) - 0.25, track - TRACK / 2,
                                                     max(xs) + 0.25, track + TRACK / 2)
        return routes


def fingers(units, source, dummy):
    """Strips and gates for units of two fingers around one drain, sources shared.

    A unit is (drain, gate) or None for a single dummy finger between sources."""
    strips, gates = [source], []
    for unit in units:
        if unit is None:
            strips.append(source)
            gates.append(dummy)
        else:
            drain, gate = unit
            strips += [drain, source]
            gates += [gate, gate]
    return strips, gates


# RESISTOR CHAINS
class ResistorChain:
    """A generated row of poly resistor segments joined in series by met1.

    The chain starts at the first segment's top contact; joins alternate between
    bottom and top."""

    def __init__(self, w, l, count):
        self.device = kit.res_high_po(w, l, nx=count)
        self.count = count
        (x0, y0), (x1, y1) = self.device.bounding_box()
        self.box = (x0, y0, x1, y1)
        metal = [b for b in kit.shapes(self.device, kit.MET1) if b[2] - b[0] < 0.5 and b[3] - b[1] > 0.5
                 and b[0] > x0 + 0.5 and b[2] < x1 - 0.5]
        self.heads_top = sorted((b for b in metal if b[1] > 0), key=lambda b: b[0])
        self.heads_bottom = sorted((b for b in metal if b[3] < 0), key=lambda b: b[0])
        assert len(self.heads_top) == count and len(self.heads_bottom) == count
        self.ring_top, self.ring_bottom = ring_edges(self.device)

    def draw(self, cell, x, y, rotation=0):
        kit.place(cell, self.device, x, y, rotation)
        ring_metal(cell, self.device, x, y, rotation)
        moved = lambda box: kit.transform(box, x, y, rotation)
        for i in range(self.count - 1):
            heads = self.heads_bottom if i % 2 == 0 else self.heads_top
            a, b = heads[i], heads[i + 1]
            kit.rect(cell, "met1", *moved((a[0], a[1], b[2], b[3])))
        last = (self.heads_top if (self.count - 2) % 2 == 0 else self.heads_bottom)[self.count - 1]
        return {"start": moved(self.heads_top[0]), "end": moved(last), "ring_top": y + self.ring_top,
                "ring": moved(self.box)}


# ROUTING
def column(cell, x, y0, y1):
    return kit.rect(cell, "met3", x - COLUMN / 2, min(y0, y1) - COLUMN / 2, x + COLUMN / 2, max(y0, y1) + COLUMN / 2)


def reach(cell, box, x):
    """Extend a met2 track or band sideways to a column at x and drop a via there."""
    x0, y0, x1, y1 = box
    height = max(y1 - y0, TRACK)
    middle = (y0 + y1) / 2
    kit.rect(cell, "met2", min(x0, x - COLUMN / 2), middle - height / 2, max(x1, x + COLUMN / 2), middle + height / 2)
    kit.via_point(cell, "met2", "met3", x, middle)
    return middle


def rail(cell, x0, x1, y0, y1):
    kit.rect(cell, "met1", x0, y0, x1, y1)
    kit.via_stack(cell, "met1", "met2", x0, y0, x1, y1)


# OTA
def source_rows():
    """Folding sources and common-mode share units in two rows of drain pairs."""
    units = (SOURCE_UNITS + SHARE_UNITS) // 2
    shares = SHARE_UNITS // 2
    rows = []
    for count, share in (((units + 1) // 2, (shares + 1) // 2), (units // 2, shares // 2)):
        places = {round((k + 0.5) * count / share - 0.5) for k in range(share)} if share else set()
        gates = ["cmc" if i in places else "vbp" for i in range(count)]
        left = [("foldn", gate) for gate in gates]
        right = [("foldp", gate) for gate in reversed(gates)]
        strips, row_gates = fingers([None, *left, None, *right, None], "avdd", "avdd")
        rows.append(FingerRow("p", SOURCE_W, SOURCE_L, strips, row_gates, "avdd", [["foldn", "foldp"]],
                              top=["vbp", "cmc"]))
    return rows


def cascode_rows():
    count = CASCODE_NF * CASCODE_UNITS
    rows = []
    for fold, out, order in (("foldn", "outn", 1), ("foldp", "outp", -1)):
        strips = [fold if k % 2 == 0 else out for k in range(count + 1)][::order]
        rows.append(FingerRow("p", CASCODE_W / CASCODE_NF, CASCODE_L, strips, ["vcp"] * count, "avdd",
                              [[fold], [out]], top=["vcp"], bottom=["vcp"]))
    return rows


def pair_row():
    """Both input devices interleaved ABBA in drain pairs, one dummy at each end."""
    pattern = [("foldn", "inp") if "ABBA"[i % 4] == "A" else ("foldp", "inn") for i in range(PAIR_NF)]
    assert pattern.count(("foldn", "inp")) == PAIR_NF // 2
    strips, gates = fingers([None, *pattern, None], "tail", "tail")
    return FingerRow("n", PAIR_W / PAIR_NF, PAIR_L, strips, gates, "avss", [["foldn"], ["foldp"], ["tail"]],
                     top=["inp", "inn"], bottom=["inp", "inn"])


def tail_rows():
    """Two rows of drain pairs. An odd finger count ends the second row on a lone tail strip."""
    first = 2 * (TAIL_NF // 4)
    rows = []
    for count in (first, TAIL_NF - first):
        strips, gates = fingers([("tail", "vbn")] * (count // 2), "avss", "avss")
        if count % 2:
            strips.append("tail")
            gates.append("vbn")
        rows.append(FingerRow("n", TAIL_W / TAIL_NF, TAIL_L, strips, gates, "avss", [["tail"]], top=["vbn"]))
    return rows


def sink_rows():
    rows, left = [], SINK_UNITS
    while left:
        count = 2 if left >= 2 else 1
        if count == 2:
            strips, gates = fingers([("outn", "vcn"), ("outp", "vcn")], "avss", "avss")
        else:
            strips, gates = ["outn", "avss", "outp"], ["vcn", "vcn"]
        rows.append(FingerRow("n", SINK_W, SINK_L, strips, gates, "avss", [["outn", "outp"]], top=["vcn"]))
        left -= count
    return rows


def ota_cell():
    cell = gdstk.Cell("iritia_ota")

    # DEVICES
    upper_sources, lower_sources = source_rows()
    cascode_left, cascode_right = cascode_rows()
    pair = pair_row()
    upper_tail, lower_tail = tail_rows()
    sinks = sink_rows()
    # An odd count puts the two ends of the chain at opposite sides.
    assert ROUT_SEGMENTS % 2 == 1
    rout = ResistorChain(ROUT_W, ROUT_L / ROUT_SEGMENTS, ROUT_SEGMENTS)
    rout_box = kit.transform(rout.box, rotation=90)

    # FLOORPLAN
    # Five met3 columns a side, outermost first: outputs, inputs, folding node and
    # tail, vcp, then vbp over vcn (left) or cmc over vbn (right).
    cascode_gap = 1.0
    core_width = max(upper_sources.width, lower_sources.width, 2 * cascode_left.width + cascode_gap, pair.width,
                     upper_tail.width, lower_tail.width, rout_box[2] - rout_box[0], *(row.width for row in sinks))
    left_x = [COLUMN / 2 + k * COLUMN_PITCH for k in range(5)]
    strap_x = left_x[4] + 0.6
    centre = strap_x + 1.0 + core_width / 2
    width = 2 * centre
    right_x = [width - x for x in left_x]
    out_x, in_x, fold_x, vcp_x, bias_x = left_x
    out_rx, in_rx, fold_rx, _, bias_rx = right_x

    stack = [(row, row.lower, row.upper) for row in sinks[::-1]]
    stack.append((rout, rout_box[1], rout_box[3]))
    stack += [(row, row.lower, row.upper) for row in (lower_tail, upper_tail, pair, cascode_left, lower_sources,
                                                      upper_sources)]
    y_of, cursor = {}, RAIL + 0.6
    for item, lower, upper in stack:
        if item is cascode_left:
            cursor += WELL_GAP - ROW_GAP
        y_of[item] = cursor - lower
        cursor += upper - lower + ROW_GAP
    height = cursor - ROW_GAP + 0.8 + RAIL

    # ROWS
    sink_routes = [row.draw(cell, centre, y_of[row]) for row in sinks]
    rout_routes = rout.draw(cell, centre, y_of[rout], 90)
    lower_tail_routes = lower_tail.draw(cell, centre, y_of[lower_tail])
    upper_tail_routes = upper_tail.draw(cell, centre, y_of[upper_tail])
    pair_routes = pair.draw(cell, centre, y_of[pair])
    offset = (cascode_left.width + cascode_gap) / 2
    cascode_left_routes = cascode_left.draw(cell, centre - offset, y_of[cascode_left])
    cascode_right_routes = cascode_right.draw(cell, centre + offset, y_of[cascode_left])
    lower_source_routes = lower_sources.draw(cell, centre, y_of[lower_sources])
    upper_source_routes = upper_sources.draw(cell, centre, y_of[upper_sources])
    source_routes = [upper_source_routes, lower_source_routes]
    tail_routes = [upper_tail_routes, lower_tail_routes]

    # SUPPLIES
    rail(cell, 0, width, 0, RAIL)
    rail(cell, 0, width, height - RAIL, height)
    p_rings = [r["ring"] for r in (upper_source_routes, lower_source_routes)]
    n_rings = [r["ring"] for r in (pair_routes, *tail_routes, *sink_routes)] + [rout_routes["ring"]]
    for side in (-1, 1):
        cascode = cascode_right_routes if side > 0 else cascode_left_routes
        for rings, target in ((p_rings + [cascode["ring"]], height - RAIL / 2), (n_rings, RAIL / 2)):
            inner = strap_x if side < 0 else width - strap_x
            ends = [target]
            for ring in rings:
                middle = (ring[1] + ring[3]) / 2
                edge = ring[0] + RING_REACH if side < 0 else ring[2] - RING_REACH
                kit.rect(cell, "met1", inner, middle - 0.25, edge, middle + 0.25)
                ends.append(middle)
            kit.rect(cell, "met1", inner - 0.25, min(ends), inner + 0.25, max(ends))
    wells = [cascode_left_routes["ring"], cascode_right_routes["ring"], *p_rings]
    kit.rect(cell, kit.NWELL, min(b[0] for b in wells), min(b[1] for b in wells),
             max(b[2] for b in wells), max(b[3] for b in wells))

    # FOLDING NODES AND TAIL
    for fold, x, cascode in (("foldn", fold_x, cascode_left_routes), ("foldp", fold_rx, cascode_right_routes)):
        ys = [reach(cell, r["bands"][fold], x) for r in (*source_routes, cascode, pair_routes)]
        column(cell, x, min(ys), max(ys))
        ys = [reach(cell, r["bands"]["tail"], x) for r in (pair_routes, *tail_routes)]
        column(cell, x, min(ys), max(ys))

    # OUTPUTS
    pin_y = y_of[rout]
    for out, x, cascode, head in (("outn", out_x, cascode_left_routes, rout_routes["start"]),
                                  ("outp", out_rx, cascode_right_routes, rout_routes["end"])):
        ys = [reach(cell, r["bands"][out], x) for r in (cascode, *sink_routes)]
        middle = (head[1] + head[3]) / 2
        kit.via_point(cell, "met1", "met2", (head[0] + head[2]) / 2, middle)
        ys.append(reach(cell, (head[0], middle - 0.16, head[2], middle + 0.16), x))
        column(cell, x, min(ys), max(ys))
        kit.port(cell, out, "met3", x - COLUMN / 2, pin_y - 1.0, x + COLUMN / 2, pin_y + 1.0)

    # INPUTS
    pin_y = y_of[pair]
    for net, x, pin in (("inp", in_x, (0.0, 1.0)), ("inn", in_rx, (width - 1.0, width))):
        ys = [reach(cell, pair_routes["tracks"][(net, side)], x) for side in ("top", "bottom")]
        column(cell, x, min(ys), max(ys))
        reach(cell, (pin[0], pin_y - TRACK / 2, pin[1], pin_y + TRACK / 2), x)
        kit.port(cell, net, "met2", pin[0], pin_y - TRACK / 2, pin[1], pin_y + TRACK / 2)

    # BIASES
    top_pins = [("vbp", bias_x, [r["tracks"][("vbp", "top")] for r in source_routes]),
                ("cmc", bias_rx, [r["tracks"][("cmc", "top")] for r in source_routes]),
                ("vcp", vcp_x, [r["tracks"][("vcp", side)] for r in (cascode_left_routes, cascode_right_routes)
                                for side in ("top", "bottom")])]
    for net, x, tracks in top_pins:
        ys = [reach(cell, track, x) for track in tracks]
        column(cell, x, min(ys), height - COLUMN / 2)
        kit.port(cell, net, "met3", x - COLUMN / 2, height - RAIL, x + COLUMN / 2, height)
    bottom_pins = [("vcn", bias_x, [r["tracks"][("vcn", "top")] for r in sink_routes]),
                   ("vbn", bias_rx, [r["tracks"][("vbn", "top")] for r in tail_routes])]
    for net, x, tracks in bottom_pins:
        ys = [reach(cell, track, x) for track in tracks]
        column(cell, x, COLUMN / 2, max(ys))
        kit.port(cell, net, "met3", x - COLUMN / 2, 0, x + COLUMN / 2, RAIL)

    kit.port(cell, "avdd", "met2", 0, height - RAIL, width, height)
    kit.port(cell, "avss", "met2", 0, 0, width, RAIL)
    return cell


if __name__ == "__main__":
    kit.write(ota_cell(), sys.argv[1])
