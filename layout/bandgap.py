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
TRACK_ORDER = ["VDD", "VSS", "PG", "PC", "NS", "NCAS", "HA", "HB", "HC", "HT", "A", "B", "TAIL", "FA", "FB", "XA",
               "LHA", "LHB", "X", "VREF", "TAP", "QB", "C"]
LABELS = ["VDD", "VSS", "VREF", "A", "B", "QB", "C", "PG", "PC", "NS", "NCAS", "TAIL", "FA", "FB", "XA", "X", "TAP"]

# model of each MOS role, as the netlist connects its body
ROLES = {
    ("mirror",): "sg13_hv_pmos",
    ("cascode",): "sg13_hv_pmos",
    ("pair",): "sg13_hv_pmos",
    ("load",): "sg13_hv_pmos",
    ("load_cascode",): "sg13_hv_pmos",
    ("bias", "pc"): "sg13_hv_pmos",
    ("startup", "pullup"): "sg13_hv_pmos",
    ("sink",): "sg13_hv_nmos",
    ("fold",): "sg13_hv_nmos",
    ("bias", "ncas"): "sg13_hv_nmos",
    ("startup", "sense"): "sg13_hv_nmos",
    ("startup", "pulldown"): "sg13_hv_nmos",
    ("bypass",): "sg13_hv_nmos",
}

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


def pair(design):
    """MA and MB in one well on pair.body. The input named by pair.diode_input drives FA, the load's diode side."""
    body, diode = field(design, "pair", "body"), field(design, "pair", "diode_input")
    if body not in ("TAIL", "VDD"):
        raise DesignError(f"design: pair.body: {body!r} is neither TAIL nor VDD")
    if diode not in ("A", "B"):
        raise DesignError(f"design: pair.diode_input: {diode!r} is neither A nor B")
    units, well = count(design, "pair", "units"), "" if body == "VDD" else body
    drains = {"A": "FA", "B": "FB"} if diode == "A" else {"A": "FB", "B": "FA"}
    return sum((transistors(design, ("pair",), "M" + gate, units, drains[gate], gate, "TAIL", well)
                for gate in ("A", "B")), [])


def transistors(design, group, name, units, drain, gate, source, body=""):
    model = field(design, *group, "device")
    if model != ROLES[group]:
        raise DesignError(f"design: {'.'.join(group)}.device: {model!r} is not {ROLES[group]}")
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
    k, sinks = count(design, "hbt", "K"), count(design, "sink", "units")
    tail, bias = count(design, "mirror", "tail_units"), count(design, "mirror", "bias_units")

    # leg name, units, head net between mirror and cascode unit, cascode drain
    legs = [("P1", k, "HA", "A"), ("P2", 1, "HB", "B"), ("P3", 1, "HC", "VREF"), ("P4", tail, "HT", "TAIL")]
    mirror = sum((transistors(design, ("mirror",), name, units, head, "PG", "VDD")
                  for name, units, head, _ in legs), [])
    mirror += transistors(design, ("mirror",), "P5", bias, "NS", "PG", "VDD")
    mirror += transistors(design, ("mirror",), "P6", bias, "NCAS", "PG", "VDD")
    cascodes = sum((transistors(design, ("cascode",), name + "C", units, drain, "PC", head)
                    for name, units, head, drain in legs), [])

    pmos = [
        mirror,
        cascodes,
        pair(design),
        transistors(design, ("load",), "LA", 1, "LHA", "XA", "VDD")
        + transistors(design, ("load",), "LB", 1, "LHB", "XA", "VDD")
        + transistors(design, ("load_cascode",), "LAC", 1, "XA", "PC", "LHA")
        + transistors(design, ("load_cascode",), "LBC", 1, "PG", "PC", "LHB"),
        transistors(design, ("bias", "pc"), "PD", 1, "PC", "PC", "VDD"),
        transistors(design, ("startup", "pullup"), "S1", 1, "X", "VSS", "VDD"),
    ]
    nmos = [
        transistors(design, ("sink",), "NFA", sinks, "FA", "NS", "VSS")
        + transistors(design, ("sink",), "NFB", sinks, "FB", "NS", "VSS")
        + transistors(design, ("sink",), "N5", bias, "NS", "NS", "VSS")
        + transistors(design, ("sink",), "NC", bias, "PC", "NS", "VSS"),
        transistors(design, ("fold",), "NCA", 1, "XA", "NCAS", "FA")
        + transistors(design, ("fold",), "NCB", 1, "PG", "NCAS", "FB"),
        transistors(design, ("bias", "ncas"), "NK", 1, "NCAS", "NCAS", "VSS"),
        transistors(design, ("startup", "sense"), "S2", 1, "X", "A", "VSS"),
        transistors(design, ("startup", "pulldown"), "S3", 1, "PG", "X", "VSS")
        + transistors(design, ("startup", "pulldown"), "S4", 1, "PC", "X", "VSS"),
    ]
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
    if not isinstance(compensation, dict) or "supply" not in compensation:
        raise DesignError("design: compensation: needs the supply capacitor")
    for key in compensation:
        if key != "supply":
            raise DesignError(f"design: compensation.{key}: unknown, only supply (VDD to PG) is built")
    if field(design, "compensation", "supply", "device") != "cap_cmim":
        raise DesignError("design: compensation.supply.device: only cap_cmim is drawn")
    blocks.append(capacitor(kit, size(design, "compensation", "supply", "w_um"),
                            size(design, "compensation", "supply", "l_um"), "VDD", "PG"))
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
    labels = [net for net in LABELS if net != "TAP" or bypass(design)]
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
