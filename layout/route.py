import pya

from geometry import PAD, WIRE, Block, label, snap

TRACK = 0.4
TRACK_PITCH = 0.8
CHANNEL_MARGIN = 1.0
SPINE_PITCH = 0.8
CLEARANCE = PAD / 2 + WIRE / 2 + 0.25


def row_of(kit, blocks, gap=3.0, align="bottom"):
    """Blocks side by side from x 0, bottoms (or tops) on one line."""
    row = Block(kit.layout)
    cursor = 0.0
    height = max(block.bbox().height() for block in blocks)
    for block in blocks:
        box = block.bbox()
        dy = -box.bottom if align == "bottom" else height - box.top
        dx = cursor - box.left
        row.add(block, pya.DTrans(snap(dx), snap(dy)))
        cursor += box.width() + gap
    return row


class Floorplan:
    """Rows of blocks, top to bottom, with a channel of Metal3 tracks, one per net, between each pair.

    Pins drop into the channel on Metal2 from the row above and on Metal4 from the row below,
    so the two sides never meet. A net in several channels gets a Metal4 spine on the left.
    A channel above the top row or below the bottom one is drawn only where pins face it.
    """

    def __init__(self, kit, rows, order):
        self.kit = kit
        self.rows = rows
        self.order = order

    def build(self, top, labels):
        rows = self.rows
        # channel n lies above row n, and the last one below the bottom row
        channels = [dict() for _ in range(len(rows) + 1)]
        for index, row in enumerate(rows):
            for pin in row.pins:
                channel = index if pin.toward > 0 else index + 1
                channels[channel].setdefault(pin.net, []).append((index, pin))

        seen = {}
        for channel, nets in enumerate(channels):
            for net in nets:
                seen.setdefault(net, []).append(channel)
        spines = [net for net in self.order if len(seen.get(net, [])) > 1]
        unknown = set(seen) - set(self.order)
        if unknown:
            raise RuntimeError(f"nets with no track order: {sorted(unknown)}")

        # vertical placement from the bottom; the outer channels exist only where pins face them
        heights = [row.bbox().height() for row in rows]
        lows = [row.bbox().bottom for row in rows]
        bases = [0.0] * len(rows)
        tracks = [dict() for _ in channels]
        y = 0.0
        for channel in range(len(rows), -1, -1):
            nets = [net for net in self.order if net in channels[channel]]
            if nets or 0 < channel < len(rows):
                y += CHANNEL_MARGIN
                for net in reversed(nets):
                    tracks[channel][net] = snap(y + TRACK / 2)
                    y += TRACK_PITCH
                y += CHANNEL_MARGIN
            if channel > 0:
                bases[channel - 1] = snap(y - lows[channel - 1])
                y += heights[channel - 1]

        left = min(row.bbox().left for row in rows)
        spine_x = {net: snap(left - 1.0 - SPINE_PITCH * k) for k, net in enumerate(spines)}

        drawn = Block(self.kit.layout)
        for index, row in enumerate(rows):
            drawn.add(row, pya.DTrans(0, bases[index]))

        for channel, nets in enumerate(channels):
            drops = []
            for net, pins in nets.items():
                level = tracks[channel][net]
                xs = []
                for index, pin in pins:
                    y = pin.y + bases[index]
                    xs.append(pin.x)
                    if pin.toward < 0:
                        layer = "M2"
                        if pin.layer == "M1":
                            drawn.via("M1", pin.x, y)
                        elif pin.layer != "M2":
                            drawn.stack("M2", pin.layer, pin.x, y)
                        drawn.via("M2", pin.x, level)
                    else:
                        layer = "M4"
                        drawn.stack(pin.layer, "M4", pin.x, y)
                        drawn.via("M3", pin.x, level)
                    drawn.rect(layer, pin.x - WIRE / 2, min(y, level), pin.x + WIRE / 2, max(y, level))
                    drops.append((layer, net, pin.x, min(y, level), max(y, level)))
                if net in spine_x:
                    xs.append(spine_x[net])
                    drawn.via("M3", spine_x[net], level)
                drawn.rect("M3", min(xs) - TRACK / 2, level - TRACK / 2, max(xs) + TRACK / 2, level + TRACK / 2)
            self.check(drops)

        for net, x in spine_x.items():
            levels = [tracks[channel][net] for channel in seen[net]]
            drawn.rect("M4", x - TRACK / 2, min(levels) - TRACK / 2, x + TRACK / 2, max(levels) + TRACK / 2)

        drawn.draw(top)
        placed = set()
        for channel in range(len(channels)):
            for net, level in tracks[channel].items():
                if net in labels and net not in placed:
                    xs = [pin.x for _, pin in channels[channel][net]]
                    label(top, "M3", net, (min(xs) + max(xs)) / 2 if len(xs) > 1 else xs[0], level)
                    placed.add(net)
        missing = set(labels) - placed
        if missing:
            raise RuntimeError(f"no track to label for {sorted(missing)}")
        return drawn

    @staticmethod
    def check(drops):
        for n, (layer, net, x, low, high) in enumerate(drops):
            for other in drops[n + 1:]:
                if other[0] == layer and other[1] != net and abs(other[2] - x) < CLEARANCE \
                        and other[3] < high + 0.5 and low < other[4] + 0.5:
                    raise RuntimeError(f"{layer} drops of {net} and {other[1]} collide near x {x}")
