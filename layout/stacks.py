import math

from layout import kit
from layout.rows import COLUMN, COLUMN_PITCH, RAIL, RING_REACH, ROW_GAP, WELL_GAP, FingerRow, ResistorChain, column, rail

# CHANNELS
MARGIN = 0.8              # ring to the nearest column or strap
STRAP = 0.5               # vertical met1 from the rings to a rail
STRAP_GAP = 0.7           # column edge to strap centre, and strap to strap
LANE = 0.5                # met4 lanes above the top rail, one per joined net
LANE_PITCH = 1.0
SUPPLIES = ("avss", "avdd")
REACH = 0.2               # least height of a met2 reach, so that two from thin bands pass each other


def reach(cell, box, x):
    """Extend a met2 band or track sideways to a column at x and drop a via there."""
    x0, y0, x1, y1 = box
    height = max(y1 - y0, REACH)
    middle = (y0 + y1) / 2
    kit.rect(cell, "met2", min(x0, x - COLUMN / 2), middle - height / 2, max(x1, x + COLUMN / 2), middle + height / 2)
    kit.via_point(cell, "met2", "met3", x, middle)
    return middle


class Chain:
    """A resistor chain between two nets. The start reaches left and the end right,
    because for an odd count both ends sit on the top edge."""

    def __init__(self, w, l, count, start, end):
        self.chain = ResistorChain(w, l, count)
        self.start, self.end, self.body = start, end, "avss"
        self.box = self.chain.box
        self.lower, self.upper = self.box[1], self.box[3]
        self.width = self.box[2] - self.box[0]

    def nets(self):
        return {self.start: "left", self.end: "right"}

    def draw(self, cell, x, y):
        routes = self.chain.draw(cell, x, y)
        terminals = []
        for net, head, side in ((self.start, routes["start"], "left"), (self.end, routes["end"], "right")):
            middle = (head[1] + head[3]) / 2
            box = kit.via_point(cell, "met1", "met2", (head[0] + head[2]) / 2, middle)
            terminals.append((net, box, side))
        return routes["ring"], terminals


class Row:
    """A FingerRow with the nets of its bands and gate tracks as terminals.

    In a one-finger row with both strips off the body, the two bands may be too
    thin to pass each other, so the left strip leaves to the left and the right
    strip to the right."""

    def __init__(self, row):
        self.row, self.body = row, row.body
        self.box, self.lower, self.upper, self.width = row.box, row.lower, row.upper, row.width
        self.sides = {}
        if len(row.strips) == 2 and len(row.bands) == 2:
            self.sides = {row.strips[0]: "left", row.strips[1]: "right"}

    def nets(self):
        found = {net: self.sides.get(net) for band in self.row.bands for net in band}
        found.update({net: None for net in (*self.row.top, *self.row.bottom) if net not in found})
        return found

    def draw(self, cell, x, y):
        routes = self.row.draw(cell, x, y)
        terminals = [(net, box, self.sides[net]) if net in self.sides else (net, box)
                     for net, box in routes["bands"].items()]
        terminals += [(net, box) for (net, _), box in routes["tracks"].items()]
        return routes["ring"], terminals


class Twin:
    """Two FingerRows side by side, their rings joined; the left one's nets leave
    to the left and the right one's to the right."""

    GAP = 1.0

    def __init__(self, left, right):
        self.left, self.right, self.body = left, right, left.body
        assert left.body == right.body
        self.lower, self.upper = min(left.lower, right.lower), max(left.upper, right.upper)
        self.width = left.width + self.GAP + right.width
        self.box = (-self.width / 2, self.lower, self.width / 2, self.upper)

    def nets(self):
        found = {}
        for item, side in ((self.left, "left"), (self.right, "right")):
            item.sides = {}
            for net in item.nets():
                found[net] = "both" if found.get(net, side) != side else side
        return found

    def draw(self, cell, x, y):
        left_x = x - self.width / 2 - self.left.box[0]
        right_x = x + self.width / 2 - self.right.box[2]
        left_ring, left_terminals = self.left.draw(cell, left_x, y)
        right_ring, right_terminals = self.right.draw(cell, right_x, y)
        middle = (max(left_ring[1], right_ring[1]) + min(left_ring[3], right_ring[3])) / 2
        kit.rect(cell, "met1", left_ring[2] - RING_REACH, middle - STRAP / 2, right_ring[0] + RING_REACH,
                 middle + STRAP / 2)
        ring = (left_ring[0], min(left_ring[1], right_ring[1]), right_ring[2], max(left_ring[3], right_ring[3]))
        return ring, [(net, box, "left") for net, box, *_ in left_terminals] + \
            [(net, box, "right") for net, box, *_ in right_terminals]


class Capacitor:
    """A MIM as an array of equal units no larger than the kit's 30 um, columns
    joined by a met4 bar for the top plates above and one for the bottom plates
    below. The top plate leaves to the left and the bottom plate to the right."""

    UNIT_MAX = 30.0
    BAR = 1.0             # bar width, and its gap to the array
    TAB = 2.5             # bar end past the array, where the via stack down to met2 sits

    def __init__(self, w, l, top, bottom, coverage="20"):
        self.top, self.bottom, self.body = top, bottom, None
        columns, rows = math.ceil(w / self.UNIT_MAX - 1e-9), math.ceil(l / self.UNIT_MAX - 1e-9)
        unit_w, unit_l = round(w / columns, 3), round(l / rows, 3)
        assert abs(unit_w * columns - w) < 1e-6 and abs(unit_l * rows - l) < 1e-6, (w, l)
        params = dict(w=unit_w, l=unit_l, ccov=coverage)
        if columns > 1 or rows > 1:
            params.update(nx=columns, ny=rows)
        self.device = kit.mim(**params)
        (x0, y0), (x1, y1) = self.device.bounding_box()
        self.array = (x0, y0, x1, y1)
        margin = self.BAR * 2 + 0.5
        self.box = (x0 - self.TAB - 1.0, y0 - margin, x1 + self.TAB + 1.0, y1 + margin)
        self.lower, self.upper = self.box[1], self.box[3]
        self.width = self.box[2] - self.box[0]

    def nets(self):
        return {self.top: "left", self.bottom: "right"}

    def draw(self, cell, x, y):
        kit.place(cell, self.device, x, y)
        x0, y0, x1, y1 = (value + offset for value, offset in zip(self.array, (x, y, x, y)))
        metal = [kit.transform(box, x, y) for box in kit.shapes(self.device, kit.MET4)]
        capm = [kit.transform(box, x, y) for box in kit.shapes(self.device, kit.CAPM)]
        over = lambda b: any(b[0] < c[2] and b[2] > c[0] and b[1] < c[3] and b[3] > c[1] for c in capm)
        plates = [b for b in metal if over(b)]
        strips = [b for b in metal if not over(b) and b[3] - b[1] > (y1 - y0) / 2]
        top_y = y1 + self.BAR
        highest = max(b[3] for b in plates)
        stubs = [b for b in plates if abs(b[3] - highest) < 0.01]
        for b in stubs:
            kit.rect(cell, "met4", b[0], b[3] - 0.5, b[2], top_y + self.BAR)
        for b in strips:
            kit.rect(cell, "met4", b[0], y0 - self.BAR * 2, b[2], b[3])
        kit.rect(cell, "met4", x0 - self.TAB, top_y, max(b[2] for b in stubs), top_y + self.BAR)
        kit.rect(cell, "met4", min(b[0] for b in strips), y0 - self.BAR * 2, x1 + self.TAB, y0 - self.BAR)

        terminals = []
        for net, centre, side in ((self.top, (x0 - self.TAB + 0.5, top_y + self.BAR / 2), "left"),
                                  (self.bottom, (x1 + self.TAB - 0.5, y0 - self.BAR * 1.5), "right")):
            box = kit.via_point(cell, "met2", "met4", *centre)
            terminals.append((net, (box[0], centre[1] - 0.2, box[2], centre[1] + 0.2), side))
        return (x0, y0, x1, y1), terminals


def row(kind, w, l, strips, gates, body, top_contacts=False):
    """A FingerRow with one band for each strip net off the body, and gate tracks
    above, or above and below where the generator alternates the contacts. With
    contacts below, body strips cannot reach the ring and get a band of their own."""
    single = len(gates) == 1 or l >= 0.26 or top_contacts
    bands = []
    for net in strips:
        if (net != body or not single) and [net] not in bands:
            bands.append([net])
    driven = []
    for finger, net in enumerate(gates):
        if net != body and net not in strips[finger:finger + 2] and net not in driven:
            driven.append(net)
    return Row(FingerRow(kind, w, l, strips, gates, body, bands, top=driven,
                         bottom=() if single else driven, top_contacts=top_contacts or len(gates) == 1))


KINDS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p", "sky130_fd_pr__pfet_01v8_lvt": "plvt"}


def instances(path):
    """Model and parameters of each instance of a hand-written subcircuit, by name."""
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            model = [word for word in words[1:] if "=" not in word][-1]
            values = {key.lower(): float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
            found[words[0].lower()] = dict(values, model=model)
    return found


def finger(size):
    return size["w"] / size.get("nf", 1), size["l"]


def single(size, drain, gate, source, body):
    """A one-finger device, or one finger of each kind of strip where nf is 2 and the
    source takes both outer strips."""
    kind = KINDS[size["model"]]
    if size.get("nf", 1) == 2:
        return row(kind, *finger(size), [source, drain, source], [gate, gate], body)
    assert size.get("nf", 1) == 1
    return row(kind, *finger(size), [drain, source], [gate], body)


def folded(size, drain, gate, source, body):
    """Fingers of one device with drain and source strips alternating, drain first."""
    count = int(size["nf"])
    strips = [drain if k % 2 == 0 else source for k in range(count + 1)]
    return row(KINDS[size["model"]], *finger(size), strips, [gate] * count, body)


def series(sizes, top, gate, bottom, body):
    """Equal one-finger devices in series in one row, top strip first. Only the end
    strips are wired; the inner ones join their neighbours through the diffusion.
    Short fingers alternate their gate contacts above and below, and then a body
    strip needs a band too."""
    assert len({(finger(size), size["model"]) for size in sizes}) == 1
    w, l = finger(sizes[0])
    single = l >= 0.26
    strips = [top] + [None] * (len(sizes) - 1) + [bottom]
    bands = [[net] for net in (top, bottom) if net != body or not single]
    return Row(FingerRow(KINDS[sizes[0]["model"]], w, l, strips, [gate] * len(sizes), body, bands, top=[gate],
                         bottom=() if single else [gate], top_contacts=single))


def chain(size, start, end, segment):
    """A resistor in segments of equal length near segment, each a whole number of 10 nm."""
    length = size["l"]
    count = max(1, round(length / segment))
    while abs(length / count * 100 - round(length / count * 100)) > 1e-6:
        count += 1
    return Chain(size["w"], round(length / count, 2), count, start, end)


# STACKS
def draw(cell, stacks, ports, gap=ROW_GAP, lanes=None):
    """Stacks of rows side by side between an avss rail and an avdd rail.

    Each stack is a list of items, bottom first. Every net leaves an item on met2
    to a met3 column in the channel beside its stack, one side of the channel for
    each neighbouring stack, so that the reaches of two stacks never meet. Columns
    of one net are joined by a met4 lane above the avdd rail, and every port gets a
    lane with its pin at the left edge. Rings reach a met1 strap on their stack's
    left and along it the rail of their body. Lanes run in alphabetical order
    unless lanes gives an order, in which None leaves a lane free; nets that it
    does not name follow after a free lane. Returns the block's outline.
    """
    count = len(stacks)

    # SIDES
    used = [set() for _ in stacks]
    for k, stack in enumerate(stacks):
        for item in stack:
            used[k] |= set(item.nets())
    sides = []
    for k, stack in enumerate(stacks):
        chosen = {}
        for item in stack:
            for net, side in item.nets().items():
                if side is not None:
                    chosen.setdefault(net, set()).update(("left", "right") if side == "both" else (side,))
        for net in sorted(used[k] - set(chosen)):
            left = any(net in used[j] for j in range(k))
            right = any(net in used[j] for j in range(k + 1, count))
            if left or not right and k == count - 1:
                chosen[net] = {"left"}
            else:
                chosen[net] = {"right"}
        sides.append(chosen)

    # CHANNELS
    # Channel k lies left of stack k: the right columns of stack k - 1, then the
    # left columns of stack k, then stack k's straps.
    def columns_of(k, side):
        if k < 0 or k >= count:
            return []
        return sorted(net for net, chosen in sides[k].items() if side in chosen)

    supplies_of = [sorted({item.body for item in stack} - {None}) for stack in stacks]
    widths = [max(item.width for item in stack) for stack in stacks]
    column_x, strap_x, centres = {}, {}, []
    edge = 0.0
    for k in range(count + 1):
        x = edge + MARGIN
        for side, owner in (("right", k - 1), ("left", k)):
            for net in columns_of(owner, side):
                column_x[(owner, side, net)] = x + COLUMN / 2
                edge = x + COLUMN
                x += COLUMN_PITCH
        if k == count:
            break
        for supply in supplies_of[k]:
            strap_x[(k, supply)] = edge + STRAP_GAP
            edge += STRAP_GAP
        edge += MARGIN + STRAP / 2
        centres.append(edge + widths[k] / 2)
        edge += widths[k]
    width = edge + MARGIN

    # ITEMS
    placed = []
    tops = []
    for k, stack in enumerate(stacks):
        cursor = RAIL + 0.6
        last = None
        for item in stack:
            if None not in (last, item.body) and last != item.body:
                cursor += WELL_GAP
            y = cursor - item.lower
            ring, terminals = item.draw(cell, centres[k], y)
            placed.append((k, item, ring, terminals))
            cursor += item.upper - item.lower + gap
            last = item.body
        tops.append(cursor - gap)
    rail_y = max(tops) + 0.8
    height = rail_y + RAIL

    # WELLS
    for k in range(count):
        rings = [ring for j, item, ring, _ in placed if j == k and item.body == "avdd"]
        if rings:
            kit.rect(cell, kit.NWELL, min(b[0] for b in rings), min(b[1] for b in rings),
                     max(b[2] for b in rings), max(b[3] for b in rings))

    # SUPPLIES
    rail(cell, 0, width, 0, RAIL)
    rail(cell, 0, width, rail_y, height)
    rail_middle = {"avss": RAIL / 2, "avdd": rail_y + RAIL / 2}
    ends = {}
    for k, item, ring, _ in placed:
        if item.body is None:
            continue
        x = strap_x[(k, item.body)]
        middle = (ring[1] + ring[3]) / 2
        kit.rect(cell, "met1", x, middle - STRAP / 2, ring[0] + RING_REACH, middle + STRAP / 2)
        ends.setdefault((k, item.body), [rail_middle[item.body]]).append(middle)
    for (k, supply), ys in ends.items():
        x = strap_x[(k, supply)]
        kit.rect(cell, "met1", x - STRAP / 2, min(ys), x + STRAP / 2, max(ys))

    # REACHES
    spans = {}
    for k, item, ring, terminals in placed:
        for net, box, *given in terminals:
            chosen = sides[k][net]
            if given:
                side = given[0]
            else:
                side = "left" if "left" in chosen else "right"
            x = column_x[(k, side, net)]
            y = reach(cell, box, x)
            spans.setdefault((x, net), []).append(y)

    # COLUMNS AND LANES
    joined = sorted({net for (_, net), _ in spans.items() if net not in SUPPLIES
                     and (net in ports or sum(1 for (_, other) in spans if other == net) > 1)})
    if lanes is not None:
        rest = [net for net in joined if net not in lanes]
        order = [net for net in lanes if net is None or net in joined] + ([None] + rest if rest else [])
    else:
        order = joined
    lane_y = {net: height + 1.0 + k * LANE_PITCH for k, net in enumerate(order) if net is not None}
    lane_x = {}
    for (x, net), ys in spans.items():
        if net in SUPPLIES:
            ys = ys + [rail_middle[net]]
            kit.via_stack(cell, "met2", "met3", x - COLUMN / 2, rail_middle[net] - RAIL / 2 + 0.1,
                          x + COLUMN / 2, rail_middle[net] + RAIL / 2 - 0.1)
        if net in lane_y:
            ys = ys + [lane_y[net]]
            kit.via_point(cell, "met3", "met4", x, lane_y[net])
            lane_x.setdefault(net, []).append(x)
        column(cell, x, min(ys), max(ys))
    for net, xs in lane_x.items():
        y = lane_y[net]
        left = 0.0 if net in ports else min(xs) - LANE / 2
        kit.rect(cell, "met4", left, y - LANE / 2, max(xs) + LANE / 2, y + LANE / 2)
        if net in ports:
            kit.port(cell, net, "met4", 0.0, y - LANE / 2, 1.0, y + LANE / 2)
    top = height + (1.0 + (len(order) - 1) * LANE_PITCH + LANE / 2 if joined else 0.0)

    kit.port(cell, "avss", "met2", 0, 0, width, RAIL)
    kit.port(cell, "avdd", "met2", 0, rail_y, width, height)
    return (0.0, 0.0, width, top)
