from layout import kit
from layout.rows import COLUMN, COLUMN_PITCH, RAIL, RING_REACH, ROW_GAP, WELL_GAP, FingerRow, ResistorChain, column, rail, reach

# CHANNELS
MARGIN = 0.8              # ring to the nearest column or strap
STRAP = 0.5               # vertical met1 from the rings to a rail
STRAP_GAP = 0.7           # column edge to strap centre, and strap to strap
LANE = 0.5                # met4 lanes above the top rail, one per joined net
LANE_PITCH = 1.0
SUPPLIES = ("avss", "avdd")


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
        for net, head in ((self.start, routes["start"]), (self.end, routes["end"])):
            middle = (head[1] + head[3]) / 2
            box = kit.via_point(cell, "met1", "met2", (head[0] + head[2]) / 2, middle)
            terminals.append((net, box))
        return routes["ring"], terminals


class Row:
    """A FingerRow with the nets of its bands and gate tracks as terminals."""

    def __init__(self, row):
        self.row, self.body = row, row.body
        self.box, self.lower, self.upper, self.width = row.box, row.lower, row.upper, row.width

    def nets(self):
        found = {net: None for band in self.row.bands for net in band}
        found.update({net: None for net in (*self.row.top, *self.row.bottom)})
        return found

    def draw(self, cell, x, y):
        routes = self.row.draw(cell, x, y)
        terminals = list(routes["bands"].items())
        terminals += [(net, box) for (net, _), box in routes["tracks"].items()]
        return routes["ring"], terminals


def row(kind, w, l, strips, gates, body, top_contacts=False):
    """A FingerRow with one band for each strip net off the body, and gate tracks
    above, or above and below where the generator alternates the contacts."""
    bands = []
    for net in strips:
        if net != body and [net] not in bands:
            bands.append([net])
    driven = []
    for finger, net in enumerate(gates):
        if net != body and net not in strips[finger:finger + 2] and net not in driven:
            driven.append(net)
    single = len(gates) == 1 or l >= 0.26 or top_contacts
    return Row(FingerRow(kind, w, l, strips, gates, body, bands, top=driven,
                         bottom=() if single else driven, top_contacts=top_contacts or len(gates) == 1))


# STACKS
def draw(cell, stacks, ports, gap=ROW_GAP):
    """Stacks of rows side by side between an avss rail and an avdd rail.

    Each stack is a list of items, bottom first. Every net leaves an item on met2
    to a met3 column in the channel beside its stack, one side of the channel for
    each neighbouring stack, so that the reaches of two stacks never meet. Columns
    of one net are joined by a met4 lane above the avdd rail, and every port gets a
    lane with its pin at the left edge. Rings reach a met1 strap on their stack's
    left and along it the rail of their body. Returns the block's outline.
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
                    chosen.setdefault(net, set()).add(side)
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

    supplies_of = [sorted({item.body for item in stack}) for stack in stacks]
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
            if last is not None and last != item.body:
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
        for net, box in terminals:
            chosen = sides[k][net]
            side = "left" if "left" in chosen and (len(chosen) == 1 or box[0] < (ring[0] + ring[2]) / 2) else "right"
            x = column_x[(k, side, net)]
            y = reach(cell, box, x)
            spans.setdefault((x, net), []).append(y)

    # COLUMNS AND LANES
    joined = sorted({net for (_, net), _ in spans.items() if net not in SUPPLIES
                     and (net in ports or sum(1 for (_, other) in spans if other == net) > 1)})
    lane_y = {net: height + 1.0 + k * LANE_PITCH for k, net in enumerate(joined)}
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
    top = height + (1.0 + (len(joined) - 1) * LANE_PITCH + LANE / 2 if joined else 0.0)

    kit.port(cell, "avss", "met2", 0, 0, width, RAIL)
    kit.port(cell, "avdd", "met2", 0, rail_y, width, height)
    return (0.0, 0.0, width, top)
