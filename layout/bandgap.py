import dataclasses
import json
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from geometry import Block, Kit, snap  # noqa: E402
from parts import Mos, capacitor, hbt_array, mos_row, resistor_bank, upright  # noqa: E402
from route import Floorplan, row_of  # noqa: E402

MOS_CELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
TRACK_ORDER = ["VDD", "VSS", "PG", "NS", "PM", "PC", "HA", "HB", "HC", "HT", "A", "B", "TAIL", "D1", "O1", "X",
               "VREF", "TAP", "QB", "C"]
LABELS = ["VDD", "VSS", "VREF", "A", "B", "QB", "C", "PG", "PC", "O1", "TAIL", "D1", "X", "TAP"]

# compensation capacitors: top plate net, bottom plate net
CAPACITORS = {"miller": ("O1", "PG"), "supply": ("VDD", "PG"), "output": ("O1", "VSS")}

# fingers: the kit's least width, and the widest that one tie strip on each side keeps within 20 um (LU.a)
MIN_FINGER = 0.3
MAX_FINGER = 34.0

# gap between blocks of a row
ROW_GAP = 3.0

# width search
WIDTH_STEPS = 30
WIDTH_GROWTH = 1.05
SQUARE = 1.25


class DesignError(Exception):
    pass


def field(design, *path):
    value = design
    for key in path:
        if not isinstance(value, dict) or key not in value:
            raise DesignError(f"design: {'.'.join(path)}: missing")
        value = value[key]
    return value


def count(design, *path):
    value = field(design, *path)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"design: {'.'.join(path)}: must be a whole count of at least 1, not {value!r}")
    return value


def size(design, *path):
    value = field(design, *path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"design: {'.'.join(path)}: must be a positive number, not {value!r}")
    return float(value)


def read_design(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design: {error.strerror}")
    except ValueError as error:
        raise DesignError(f"{path}: not JSON: {error}")
    if not isinstance(design, dict):
        raise DesignError(f"{path}: not a JSON object")
    return design


def bypass(design):
    """The bypass device, checked against R2, or None for a design without the branch."""
    if "bypass" not in design:
        return None
    device = field(design, "bypass", "device")
    if device not in ("npn13G2", "sg13_hv_nmos"):
        raise DesignError(f"design: bypass.device: {device!r} is neither npn13G2 nor sg13_hv_nmos")
    tap, units = count(design, "bypass", "tap_units"), count(design, "resistor", "r2_units")
    if tap >= units:
        raise DesignError(f"design: bypass.tap_units: {tap} must lie inside R2's {units} units")
    number = count(design, "bypass", "count")
    if device == "npn13G2" and number > 1:
        raise DesignError(f"design: bypass.count: one npn13G2 bypass unit is drawn, not {number}")
    if device == "sg13_hv_nmos" and field(design, "bypass").get("fingers", 1) != 1:
        raise DesignError("design: bypass.fingers: the netlist gives the bypass nFET one finger")
    return device


def cascode(design):
    """Cascoded tail units (0 or all of them), or None for the first block's simple mirror.

    A design with a cascode section has the cascoded mirror, its bias branch and the start-up
    that senses VREF, as in the netlist.
    """
    if "cascode" not in design:
        if "bias" in design:
            raise DesignError("design: bias: there is no cascode section for it to bias")
        return None
    for path, model in ((("cascode",), "sg13_hv_pmos"), (("bias", "sink"), "sg13_hv_nmos")):
        if field(design, *path, "device") != model:
            raise DesignError(f"design: {'.'.join(path)}.device: {field(design, *path, 'device')!r} is not {model}")
    count(design, "cascode", "fingers")
    tail, units = field(design, "cascode", "tail_units"), count(design, "mirror", "tail_units")
    if isinstance(tail, bool) or not isinstance(tail, int) or tail not in (0, units):
        raise DesignError(f"design: cascode.tail_units: must be 0 or the tail's {units} units, not {tail!r}")
    return tail


def transistors(design, group, name, units, drain, gate, source, body=""):
    model = field(design, *group, "device")
    if model not in MOS_CELLS:
        raise DesignError(f"design: {'.'.join(group)}.device: {model!r} is no HV MOS")
    w, l = size(design, *group, "w_um"), size(design, *group, "l_um")
    fingers = count(design, *group, "fingers") if "fingers" in field(design, *group) else 1
    drawn = [Mos(f"{name}_{n}", MOS_CELLS[model], w, l, drain, gate, source, fingers, body) for n in range(units)]
    finger, where = w / fingers, ".".join(group)
    if finger < MIN_FINGER - 1e-9:
        raise DesignError(f"design: {where}: {finger:g} um per finger is below the kit's {MIN_FINGER} um")
    if finger > MAX_FINGER and not upright(drawn[0]):
        raise DesignError(f"design: {where}: {finger:g} um fingers are too wide for the well ties, use more fingers")
    return drawn


def devices(design):
    """MOS groups in drawing order, PMOS first. A group is kept together where it fits one row."""
    mirror = ("mirror",)
    p0, k, tail = count(design, "mirror", "p0_units"), count(design, "hbt", "K"), count(design, "mirror", "tail_units")
    pairs = count(design, "pair", "units")
    cascoded = cascode(design)
    if cascoded is None:
        legs = [("P0", p0, "PG"), ("P1", k, "A"), ("P2", 1, "B"), ("P3", 1, "VREF"), ("P4", tail, "TAIL")]
        pmos = [sum((transistors(design, mirror, name, units, drain, "PG", "VDD") for name, units, drain in legs), [])]
    else:
        # leg name, units, head net between mirror and cascode unit, cascode drain
        legs = [("P0", p0, "PG", None), ("P1", k, "HA", "A"), ("P2", 1, "HB", "B"), ("P3", 1, "HC", "VREF")]
        legs.append(("P4", tail, "HT", "TAIL") if cascoded else ("P4", tail, "TAIL", None))
        pmos = [
            sum((transistors(design, mirror, name, units, head, "PG", "VDD") for name, units, head, _ in legs), []),
            sum((transistors(design, ("cascode",), name + "C", units, drain, "PC", head)
                 for name, units, head, drain in legs if drain), []),
            transistors(design, mirror, "PB", 1, "PM", "PM", "VDD")
            + transistors(design, ("cascode",), "PD", 1, "PC", "PC", "PM")
            + transistors(design, mirror, "P5", 1, "NS", "PG", "VDD"),
        ]
    pmos += [
        transistors(design, ("pair",), "MA", pairs, "D1", "A", "TAIL")
        + transistors(design, ("pair",), "MB", pairs, "O1", "B", "TAIL"),
        transistors(design, ("startup", "pullup"), "S1", 1, "X", "VSS", "VDD"),
    ]
    nmos = [
        transistors(design, ("load",), "NA", count(design, "load", "units"), "D1", "D1", "VSS")
        + transistors(design, ("load",), "NB", count(design, "load", "units"), "O1", "D1", "VSS"),
        transistors(design, ("second",), "N2", count(design, "second", "units"), "PG", "O1", "VSS"),
        transistors(design, ("startup", "sense"), "S2", 1, "X", "A" if cascoded is None else "VREF", "VSS"),
        transistors(design, ("startup", "pulldown"), "S3", 1, "PG", "X", "VSS"),
    ]
    if cascoded is not None:
        nmos.append(transistors(design, ("bias", "sink"), "N5", 1, "NS", "NS", "VSS")
                    + transistors(design, ("bias", "sink"), "NC", 1, "PC", "NS", "VSS"))
        nmos.append(transistors(design, ("startup", "pulldown"), "S4", 1, "PC", "X", "VSS")
                    + transistors(design, ("startup", "charge"), "S7", 1, "VDD", "X", "O1"))
    if bypass(design) == "sg13_hv_nmos":
        nmos.append(transistors(design, ("bypass",), "M4", count(design, "bypass", "count"), "VREF", "TAP", "C"))
    return pmos, nmos


@dataclasses.dataclass
class Item:
    """One block of a row: a MOS group or part of one, or a passive."""
    make: object  # toward -> Block
    width: float
    height: float


# blocks shared by every trial width
BLOCKS = {}


def cached(make, kit, *args):
    key = (make.__name__, repr(args))
    if key not in BLOCKS:
        BLOCKS[key] = make(kit, *args)
    return BLOCKS[key]


def mos_items(kit, group, width):
    """A MOS group as one row block, or cut into blocks no wider than width, in order."""
    def item(devices):
        box = cached(mos_row, kit, devices, 1).bbox()
        return Item(lambda toward: cached(mos_row, kit, devices, toward), box.width(), box.height())

    whole = item(group)
    if whole.width <= width or len(group) == 1:
        return [whole]
    items, start = [], 0
    while start < len(group):
        end = start + 1
        while end < len(group) and item(group[start:end + 1]).width <= width:
            end += 1
        items.append(item(group[start:end]))
        start = end
    return items


def passive_item(block):
    """A passive whose pins face up, turned over for a row whose channel is below."""
    box = block.bbox()

    def make(toward):
        if toward > 0 or any(pin.toward < 0 for pin in block.pins):
            return block
        turned = Block(block.layout)
        turned.add(block, pya.DTrans(pya.DTrans.M0))
        return turned

    return Item(make, box.width(), box.height())


def pack(items, width):
    """Tallest first, each into the first row with room (FFDH)."""
    rows = []
    for item in sorted(items, key=lambda item: -item.height):
        for row in rows:
            if sum(other.width + ROW_GAP for other in row) + item.width <= width:
                row.append(item)
                break
        else:
            rows.append([item])
    return rows


def passives(kit, design):
    # chains end on the bottom heads, and R2's tap sits tap_units above node C as in the netlist
    r1, r2 = count(design, "resistor", "r1_units"), count(design, "resistor", "r2_units")
    taps = {r2 - count(design, "bypass", "tap_units"): "TAP"} if bypass(design) else {}
    chains = []
    for units, first, last, inner in ((r1, "B", "QB", {}), (r2, "VREF", "C", taps)):
        chains.append((units, first, last, "bottom" if units % 2 == 0 else "top", inner))
    blocks = [resistor_bank(kit, chains, size(design, "resistor", "w_um"), size(design, "resistor", "l_um"))]
    compensation = design.get("compensation")
    if not isinstance(compensation, dict) or not compensation:
        raise DesignError("design: compensation: needs at least one of output, supply and miller")
    for key in compensation:
        if key not in CAPACITORS:
            raise DesignError(f"design: compensation.{key}: unknown, only output, supply and miller are built")
        if field(design, "compensation", key, "device") != "cap_cmim":
            raise DesignError(f"design: compensation.{key}.device: only cap_cmim is drawn")
        blocks.append(capacitor(kit, size(design, "compensation", key, "w_um"),
                                size(design, "compensation", key, "l_um"), *CAPACITORS[key]))
    return blocks


def floorplan(kit, design, width):
    m1, n, m3, k = (count(design, "hbt", key) for key in ("M1", "N", "M3", "K"))
    if field(design, "hbt", "device") != "npn13G2":
        raise DesignError("design: hbt.device: only npn13G2 is drawn")
    if field(design, "resistor", "device") != "rppd":
        raise DesignError("design: resistor.device: only rppd is drawn")

    items = [passive_item(block) for block in passives(kit, design)]
    pmos, nmos = devices(design)
    for group in pmos + nmos:
        items += mos_items(kit, group, width)

    # rows face down, up, down from the top, so each pair shares one channel
    rows = []
    for index, row in enumerate(pack(items, width)):
        toward = -1 if index % 2 == 0 else 1
        rows.append(row_of(kit, [item.make(toward) for item in row], gap=ROW_GAP,
                           align="bottom" if toward < 0 else "top"))

    # HBT array near square, widened up to the rows above; a bypass unit needs a row below its own
    order = ["A"] * m1 + ["QB"] * (n * m1) + ["C"] * m3
    split = ("VREF", "TAP", "C") if bypass(design) == "npn13G2" else None
    total = len(order) + 1 if split else len(order)
    most = total - 1 if split else total
    widest = max(row.bbox().width() for row in rows)
    columns = min(most, max(1, math.ceil(math.sqrt(total * 7.0 / 6.6))))
    array = cached(hbt_array, kit, order, columns, split)
    while columns < most:
        wider = cached(hbt_array, kit, order, columns + 1, split)
        if wider.bbox().width() > widest:
            break
        columns, array = columns + 1, wider
    rows.append(row_of(kit, [array]))
    return Floorplan(kit, rows, TRACK_ORDER)


def narrowest(kit, design):
    """Smallest row width that holds every single device and the passives."""
    pmos, nmos = devices(design)
    widths = [cached(mos_row, kit, [device], 1).bbox().width() for group in pmos + nmos for device in group]
    widths += [block.bbox().width() for block in passives(kit, design)]
    return max(widths)


def build(kit, design, width, name):
    top = kit.layout.create_cell(name)
    absent = ({"TAP"} if bypass(design) is None else set()) | ({"PC"} if cascode(design) is None else set())
    labels = [net for net in LABELS if net not in absent]
    floorplan(kit, design, width).build(top, labels)
    return top


def main():
    design_path, out_path = globals().get("design"), globals().get("out")
    if not design_path or not out_path:
        raise DesignError("run with -rd design=FILE -rd out=FILE")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    kit = Kit(layout)
    design = read_design(design_path)

    # row width: the smallest block that stays near square
    low = narrowest(kit, design)
    best = None
    for step in range(WIDTH_STEPS):
        width = snap(low * WIDTH_GROWTH ** step)
        trial = build(kit, design, width, "trial")
        box = trial.dbbox()
        layout.delete_cell(trial.cell_index())
        aspect = max(box.width() / box.height(), box.height() / box.width())
        score = box.width() * box.height() * (1.0 + max(0.0, aspect - SQUARE))
        if best is None or score < best[0]:
            best = (score, width)
    top = build(kit, design, best[1], "bandgap")

    folder = os.path.dirname(os.path.abspath(out_path))
    os.makedirs(folder, exist_ok=True)
    temporary = out_path + ".tmp.gds"
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(temporary, options)
    os.replace(temporary, out_path)
    box = top.dbbox()
    print(f"bandgap: {box.width():.2f} x {box.height():.2f} um, written to {out_path}")


main()
