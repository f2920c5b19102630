import dataclasses
import math

import pya

from geometry import PAD, WIRE, Block, snap, um

# Gate head: contact centre and poly end beyond the active edge
HEAD_CONTACT = 0.33
HEAD_POLY = 0.48
CONTACT = 0.16

# npn13G2 terminals and outline, in the PCell's own frame
NPN_RING = 3.15
NPN_COLLECTOR = (1.01, 1.25)
NPN_BASE = (-1.26, -1.02)
NPN_EMITTER_M2 = (-0.785, 0.77)
NPN_STRAP = (0.6, 0.975)
NPN_TOP = 3.78
NPN_BOTTOM = -3.33

# risers of a split unit: base on Metal1 left of the collector, emitter on Metal2 at its right edge
NPN_BASE_RISER = -1.45
NPN_EMITTER_RISER = 0.775

# source comb depth below the fingers
COMB = 0.6

TAP_GAP = 0.4
PTAP = 0.78
NTAP = 1.0

# A row taller than TALL gets a second tie strip, and one taller than twice that also gets
# tap columns, since LU.a and LU.b allow 20 um to the nearest tie.
TALL = 15.0
COLUMN_EVERY = 20.0


@dataclasses.dataclass
class Mos:
    name: str
    kind: str  # nmosHV or pmosHV
    w: float  # total width over every finger, as in the model
    l: float
    drain: str
    gate: str
    source: str
    fingers: int = 1
    body: str = ""  # the well's net where it is not the supply rail


def upright(device):
    """Long narrow gates stand on end, so a row of mirror devices stays narrow."""
    return device.fingers == 1 and device.w >= 1.5 and device.l >= 2 * device.w


def mos(kit, device, toward):
    """One MOS with a gate head, source and drain pads and pins facing the channel on side toward."""
    cell = kit.cell(device.kind, w=um(device.w), l=um(device.l), ng=str(device.fingers))
    stripes = kit.boxes(cell, "M1")
    gates = kit.boxes(cell, "GatPoly")
    if len(stripes) != device.fingers + 1 or len(gates) != device.fingers:
        raise RuntimeError(f"{device.name}: expected {device.fingers} fingers, found {len(gates)}")
    left, right = stripes[0], stripes[-1]
    w = kit.boxes(cell, "Activ")[0].height()
    stand = upright(device)

    # gate head on the middle finger
    local = Block(kit.layout)
    local.place(cell)
    middle = gates[len(gates) // 2]
    centre = middle.center().x
    if device.fingers == 1:
        local.rect("GatPoly", middle.left, w, middle.right, w + HEAD_POLY)
    else:
        local.rect("GatPoly", gates[0].left, middle.top, gates[-1].right, w + HEAD_POLY)
    local.square("Cont", centre, w + HEAD_CONTACT, CONTACT)
    local.square("M1", centre, w + HEAD_CONTACT, PAD)
    local.pin(device.gate, centre, w + HEAD_CONTACT, 1)

    if stand:
        # after a quarter turn the fingers lie across the row, so their pins sit at opposite ends
        places = [(left.center().x, 0.25), (right.center().x, w - 0.35)]
        for (x, y), net in zip(places, (device.source, device.drain)):
            local.square("M1", x, y, PAD)
            local.pin(net, x, y, 1)
    else:
        # pads stand outside the fingers, so the drops clear the gate head at any gate length
        height = max(w - 0.2, w / 2)
        source = left.left - 0.35
        local.rect("M1", source, height - 0.2, left.right, height + 0.2)
        local.square("M1", source, height, PAD)
        local.pin(device.source, source, height, 1)
        drain = right.right + 0.35
        if device.fingers == 1:
            local.rect("M1", right.left, height - 0.2, drain, height + 0.2)
            local.square("M1", drain, height, PAD)
            local.pin(device.drain, drain, height, 1)
        else:
            # sources join on a Metal1 comb below the fingers, drains on a Metal2 bar across them
            comb = -COMB
            local.rect("M1", left.left, comb - WIRE, right.right, comb)
            for stripe in stripes[0::2]:
                local.rect("M1", stripe.left, comb - 0.1, stripe.right, stripe.bottom + 0.1)
            level = w / 2
            for stripe in stripes[1::2]:
                local.via("M1", stripe.center().x, level)
            local.rect("M2", stripes[1].center().x, level - 0.2, drain, level + 0.2)
            local.square("M2", drain, level, PAD)
            local.pin(device.drain, drain, level, 1, "M2")

    if stand:
        trans = pya.DTrans(1, False, 0, 0)
    elif toward < 0:
        trans = pya.DTrans(pya.DTrans.M0)
    else:
        trans = pya.DTrans()
    block = Block(kit.layout)
    block.add(local, trans)
    for pin in block.pins:
        pin.toward = toward
    core = pya.DBox()
    for layer in ("Activ", "GatPoly"):
        for box in kit.boxes(cell, layer):
            core += box.transformed(trans)
    block.core = core + block.bbox(["M1", "M2", "GatPoly"])
    return block


def tap_strip(kit, kind, length, net, toward):
    """Taps along a Metal1 rail from x 0 to length, with a pin at each end."""
    size = NTAP if kind == "ntap1" else PTAP
    cell = kit.cell(kind, w=um(size), l=um(size))
    pitch = 5.0 if kind == "ntap1" else 3.0
    block = Block(kit.layout)
    count = max(2, int(length // pitch) + 1)
    step = (length - size) / (count - 1)
    for n in range(count):
        block.place(cell, snap(n * step), 0)
    middle = size / 2
    block.rect("M1", -0.2, middle - 0.25, length + 0.2, middle + 0.25)
    for x in (0.0, length):
        block.square("M1", x, middle, PAD)
        block.pin(net, x, middle, toward)
    return block


def tap_column(kit, kind, x, low, high, inside):
    """Taps standing between two strips whose rails lie at low and high, on a Metal1 rail joining both.

    The taps stay within inside, the thick oxide, and 2 um clear of the strip taps, as the nBuLay
    drawn around each tap needs 1.5 um (NBL.b).
    """
    size = NTAP if kind == "ntap1" else PTAP
    cell = kit.cell(kind, w=um(size), l=um(size))
    block = Block(kit.layout)
    block.rect("M1", x - 0.25, low, x + 0.25, high)
    first = max(low + size / 2 + 2.0, inside.bottom + 0.3)
    last = min(high - size / 2 - 2.0, inside.top - 0.3) - size
    count = max(1, int((last - first) // 5.0) + 1)
    step = (last - first) / max(1, count - 1)
    for n in range(count):
        block.place(cell, snap(x - size / 2), snap(first + n * step))
    return block


def mos_row(kit, devices, toward, gap=1.2):
    """MOS devices side by side, with their body ties on the side away from the channel.

    Rows too tall for two strips get tap columns between the devices as well. A PMOS row sits in
    an NWell of its own, tied to the devices' body net.
    """
    pmos = devices[0].kind == "pmosHV"
    kind = "ntap1" if pmos else "ptap1"
    net = devices[0].body or ("VDD" if pmos else "VSS")
    if any(device.kind != devices[0].kind or device.body != devices[0].body for device in devices):
        raise RuntimeError(f"{devices[0].name}: a row holds devices of one kind and one body net")
    if not pmos and net != "VSS":
        raise RuntimeError(f"{devices[0].name}: an nFET body other than VSS needs a well of its own")
    size = NTAP if pmos else PTAP
    blocks = [mos(kit, device, toward) for device in devices]
    columns = max(block.core.height() for block in blocks) > 2 * TALL

    # devices, channel-side edges on one line, with room for a column every COLUMN_EVERY um
    row = Block(kit.layout)
    cursor = 0.0
    span = pya.DBox()
    stands = []
    since = None
    for block in blocks:
        if columns and (since is None or cursor - since > COLUMN_EVERY):
            stands.append(cursor + size / 2)
            cursor += size + gap
            since = cursor
        shift = snap(cursor - block.core.left)
        lift = snap(-block.core.bottom if toward < 0 else -block.core.top)
        row.add(block, pya.DTrans(shift, lift))
        span += block.core.moved(shift, lift)
        cursor = shift + block.core.right + gap
    if columns:
        stands.append(cursor + size / 2)
        span += pya.DBox(cursor, span.bottom, cursor + size, span.top)
    oxide = pya.DBox()
    for cell, trans in row.instances:
        oxide += cell.dbbox().transformed(trans)
    row.rect("TGO", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # body ties, on both sides where the devices are too tall for one strip
    margin = 2.0
    length = span.width() + 2 * margin
    far = oxide.top + 1.0 if toward < 0 else oxide.bottom - 1.0 - size
    row.add(tap_strip(kit, kind, length, net, toward), pya.DTrans(snap(span.left - margin), snap(far)))
    if span.height() > TALL:
        near = oxide.bottom - 1.0 - size if toward < 0 else oxide.top + 1.0
        strip = tap_strip(kit, kind, length, net, toward)
        strip.pins = []
        row.add(strip, pya.DTrans(snap(span.left - margin), snap(near)))
        low, high = sorted((far, near))
        for x in (span.left - margin, span.right + margin):
            row.rect("M1", x - 0.25, low + size / 2, x + 0.25, high + size / 2)
        for x in stands:
            row.add(tap_column(kit, kind, x, low + size / 2, high + size / 2, oxide), pya.DTrans())
    if pmos:
        well = row.bbox(["M1", "GatPoly"]) + oxide
        for cell, trans in row.instances:
            well += cell.dbbox().transformed(trans)
        row.rect("NWell", well.left - 0.7, well.bottom - 0.1, well.right + 0.7, well.top + 0.7)
    return row


def hbt_array(kit, order, columns, bypass=None, pitch_x=6.6, pitch_y=7.0, tap_every=4):
    """npn13G2 units on one pitch, filled row by row from the bottom with the collector nets in order.

    Emitters sit on a Metal2 rail per row and collectors on a Metal3 track of their net above
    the row. A Metal4 column per net on the left joins the tracks, and the pins leave at the top.
    bypass, a (collector, base, emitter) triple of nets, adds one split unit after the others.
    """
    cell = kit.cell("npn13G2", Nx=1)
    units = len(order) + (1 if bypass else 0)
    nets = list(dict.fromkeys(order + list(bypass or ())))
    rows = math.ceil(units / columns)
    if bypass and rows < 2:
        raise RuntimeError("npn13G2 array: the bypass unit needs a row below its own")
    track = {net: 2.0 + 0.8 * k for k, net in enumerate(nets)}
    block = Block(kit.layout)

    # columns of units and ties
    gap = pitch_x - 2 * NPN_RING
    items, cursor = [], 0.0
    for column in range(columns):
        if column % tap_every == 0:
            items.append(("tap", cursor + TAP_GAP + PTAP / 2))
            cursor += 2 * TAP_GAP + PTAP
        else:
            cursor += gap
        items.append(("unit", cursor + NPN_RING))
        cursor += 2 * NPN_RING
    items.append(("tap", cursor + TAP_GAP + PTAP / 2))
    cursor += 2 * TAP_GAP + PTAP
    unit_x = [snap(x) for kind, x in items if kind == "unit"]
    tap_x = [snap(x) for kind, x in items if kind == "tap"]
    right = cursor

    # emitter rails and ties
    tie = kit.cell("ptap1", w=um(PTAP), l=um(PTAP))
    column_x = {net: snap(-1.0 - 0.8 * k) for k, net in enumerate(nets)}
    bar = (right + 0.5, right + 1.5)
    for x in tap_x:
        block.rect("pSD", x - PTAP / 2 - TAP_GAP, NPN_BOTTOM, x + PTAP / 2 + TAP_GAP, (rows - 1) * pitch_y + NPN_TOP)
    split = len(order) if bypass else None
    used = []
    for row in range(rows):
        y = row * pitch_y
        low, high = y + NPN_EMITTER_M2[0], y + NPN_EMITTER_M2[1]
        if split is not None and split // columns == row:
            # The rail stops short of the bypass unit on both sides. Its left part reaches VSS
            # through a link at the first tap column to the rail below, the right part through the bar.
            cut = unit_x[split % columns]
            block.rect("M2", tap_x[0] - 0.4, low, cut - NPN_RING, high)
            block.rect("M2", cut + NPN_RING, low, bar[1], high)
            block.rect("M2", tap_x[0] - 0.4, low - pitch_y, tap_x[0] + 0.2, high)
        else:
            block.rect("M2", tap_x[0] - 0.4, low, bar[1], high)
        for x in tap_x:
            block.place(tie, x - PTAP / 2, y - PTAP / 2)
            block.via("M1", x, y)
        ends = {}
        for column, x in enumerate(unit_x):
            index = row * columns + column
            if index >= units:
                break
            block.place(cell, x, y)
            if index == split:
                collector, base, emitter = bypass
            else:
                collector, base, emitter = order[index], None, None

                # base to collector
                for side in (-1, 1):
                    block.rect("M1", x + side * NPN_STRAP[0], y + NPN_BASE[0], x + side * NPN_STRAP[1], y + NPN_COLLECTOR[1])

            # collector up to its track
            level = y + track[collector]
            block.rect("M1", x - 0.2, y + NPN_COLLECTOR[0], x + 0.2, level + 0.2)
            block.stack("M1", "M3", x, level)
            ends[collector] = max(x, ends.get(collector, x))
            if base is None:
                continue

            # base out to the left and up on Metal1, emitter up on Metal2 at the right edge
            riser = x + NPN_BASE_RISER
            level = y + track[base]
            block.rect("M1", riser - 0.15, y + NPN_BASE[0], x, y + NPN_BASE[1])
            block.rect("M1", riser - 0.15, y + NPN_BASE[0], riser + 0.15, level + 0.2)
            block.stack("M1", "M3", riser, level)
            ends[base] = max(riser, ends.get(base, riser))
            riser = x + NPN_EMITTER_RISER
            level = y + track[emitter]
            block.rect("M2", riser - 0.15, high - 0.1, riser + 0.15, level + 0.2)
            block.via("M2", riser, level)
            ends[emitter] = max(riser, ends.get(emitter, riser))

        # tracks to the net columns
        for net, x in ends.items():
            level = y + track[net]
            block.rect("M3", column_x[net] - 0.2, level - 0.2, x + 0.2, level + 0.2)
            block.via("M3", column_x[net], level)
        used.append(set(ends))

    # pins, above the highest track
    levels = [row * pitch_y + track[net] for row in range(rows) for net in used[row]]
    top = max((rows - 1) * pitch_y + NPN_TOP, max(levels)) + 1.0
    for net in nets:
        lowest = min(row * pitch_y + track[net] for row in range(rows) if net in used[row])
        block.rect("M4", column_x[net] - 0.2, lowest - 0.2, column_x[net] + 0.2, top)
        block.pin(net, column_x[net], top, 1, "M4")
    block.rect("M2", bar[0], NPN_EMITTER_M2[0], bar[1], top + 0.2)
    middle = (bar[0] + bar[1]) / 2
    block.stack("M2", "M4", middle, top)
    block.pin("VSS", middle, top, 1, "M4")
    return block


def resistor_bank(kit, chains, width, length, pitch=None, spacing=3.0):
    """Unit rppd bars in a row, each chain joined end to end by Metal1 straps.

    chains: (count, first net, last net, first end, taps) with first end "top" or "bottom" and taps
    a dict of unit boundary, counted from the first net, to the net pinned on that boundary's strap.
    """
    cell = kit.cell("rppd", w=um(width), l=um(length), b="0")
    heads = sorted(kit.boxes(cell, "M1"), key=lambda box: box.bottom)
    if len(heads) != 2:
        raise RuntimeError(f"rppd: expected two heads, found {len(heads)}")
    pitch = pitch or snap(width + 0.3)
    block = Block(kit.layout)
    x = 0.0
    for count, first, last, end, taps in chains:
        side = 1 if end == "top" else 0
        start = heads[side].center().moved(x, 0)
        block.square("M1", start.x, start.y, PAD)
        block.pin(first, start.x, start.y, 1 if side else -1)
        for n in range(count):
            block.place(cell, x, 0)
            side = 1 - side
            if n + 1 < count:
                head = heads[side]
                block.rect("M1", x + head.left, head.bottom, x + pitch + head.right, head.top)
                if n + 1 in taps:
                    middle = x + (head.left + pitch + head.right) / 2
                    block.square("M1", middle, head.center().y, PAD)
                    block.pin(taps[n + 1], middle, head.center().y, 1 if side else -1)
                x += pitch
        finish = heads[side].center().moved(x, 0)
        block.square("M1", finish.x, finish.y, PAD)
        block.pin(last, finish.x, finish.y, 1 if side else -1)
        x += pitch + spacing
    return block


def capacitor(kit, width, length, top_net, bottom_net):
    """A cmim with the bottom plate on a Metal5 tab and the top plate led out on TopMetal1."""
    if width < 3.2:
        raise RuntimeError(f"cmim {width} um wide: too narrow for the TopMetal1 lead")
    cell = kit.cell("cmim", w=um(width), l=um(length))
    block = Block(kit.layout)
    block.place(cell)
    edge = length + 0.6

    # bottom plate, tab to the left
    block.rect("M5", -1.7, length - 0.7, -0.4, edge)
    block.via("M4", -1.2, length)
    block.pin(bottom_net, -1.2, length, 1, "M4")

    # top plate, lead upwards
    x = width / 2
    block.rect("TM1", x - 1.0, length - 2.0, x + 1.0, edge + 3.6)
    block.rect("M5", x - 0.6, edge + 1.2, x + 0.6, edge + 3.0)
    block.square("TV1", x, edge + 2.5, 0.42)
    block.via("M4", x, edge + 1.6)
    block.pin(top_net, x, edge + 1.6, 1, "M4")
    return block
