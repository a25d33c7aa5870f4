from layout import kit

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
    neighbouring strip's net ties to that strip, unless ties is false, when it goes
    to its track like any other. Body strips tie to the ring when no
    gate contact sits below them. bands lists from the top the nets sharing each met2
    band over the diffusion; top and bottom list gate nets by met2 track, nearest first."""

    def __init__(self, kind, w, l, strips, gates, body, bands, top=(), bottom=(), top_contacts=False, ties=True):
        assert len(strips) == len(gates) + 1
        params = dict(w=w, l=l, nf=len(gates))
        if l >= 0.26 or top_contacts:
            params.update(topc=1, botc=0)
        if kind == "plvt":
            self.device = kit.device("sky130_fd_pr__pfet_01v8_lvt", **params)
        else:
            self.device = kit.nfet(**params) if kind == "n" else kit.pfet(**params)
        self.strips, self.gates, self.body = list(strips), list(gates), body
        self.bands, self.top, self.bottom = [list(band) for band in bands], list(top), list(bottom)
        self.ties = ties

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
            neighbours = [k for k in (finger, finger + 1) if self.strips[k] == net] if self.ties else []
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
        metal = [b for b in kit.shapes(self.device, kit.MET1) if b[2] - b[0] < w + 0.2 and b[3] - b[1] > 0.5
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
