# ----------------------------------------------------------------------
# area.py  Drawn area of the mixer estimated from its sizes
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import tomlfile
from .design import ROLES, Size
from .errors import SizerError
from .kits import KIT_FOLDER, check_name
from .netlist import devices

# Magic's internal unit on SKY130 is 5 nm, and the script snaps to it.
GRID_STEPS = 200.0

RULES = (
    "drawn_inset_um",
    "column_um", "contact_margin_um", "end_cap_um", "strap_gap_um", "strap_um",
    "island_gap_um", "row_end_um", "row_gap_um", "tap_row_um", "tap_span_um",
    "track_um", "track_pitch_um", "trunk_um", "trunk_pitch_um", "bar_um", "bar_pitch_um",
    "head_um", "body_short_um", "resistor_gap_um",
    "ring_clearance_um", "ring_tap_um", "ring_metal_um", "well_margin_um", "ring_outside_um",
    "group_gap_um", "edge_um", "band_um", "centre_widths_um", "cap_widths_um", "lo_widths_um",
    "bias_res_width_um", "lo_bias_res_width_um", "vdd_well_lanes",
)
WHOLE_RULES = ("vdd_well_lanes",)

# Candidate row widths and the single value that sizes.tcl gives the script
WIDTH_CHOICES = {
    "lo_widths_um":     "lo_width_um",
    "cap_widths_um":    "cap_width_um",
    "centre_widths_um": "centre_width_um",
}


# ======================================================================
# Layout rules
# ======================================================================

def check_widths(key, value):
    """The candidate widths of one WIDTH_CHOICES list, as a tuple."""
    if not isinstance(value, (list, tuple)) or not value or any(
            isinstance(width, bool) or not isinstance(width, (int, float))
            or not math.isfinite(width) or width <= 0 for width in value):
        raise SizerError(f"layout.{key} must be a list of one or more positive widths in um")
    widths = tuple(float(width) for width in value)
    if len(set(widths)) != len(widths):
        raise SizerError(f"layout.{key} repeats a width")
    return widths


def kit_name(kit):
    name = getattr(kit, "name", kit)
    if not isinstance(name, str):
        raise SizerError(f"area: {kit!r} is not a kit")
    check_name(name)
    return name


@lru_cache(maxsize=None)
def read_rules(path):
    path = Path(path)
    data, text = tomlfile.load(path)
    table = data.get("layout")
    if table is None:
        return None
    if not isinstance(table, dict):
        raise SizerError(f"{path}: line {tomlfile.key_line(text, 'layout')}: layout must be a table")
    for key in table:
        if key not in RULES:
            raise SizerError(f"{path}: line {tomlfile.key_line(text, key, table='layout')}: "
                             f"layout.{key} is not a layout rule")
    rules = {}
    for key in RULES:
        if key not in table:
            raise SizerError(f"{path}: missing key layout.{key}")
        value = table[key]
        line = tomlfile.key_line(text, key, table="layout")
        if key in WIDTH_CHOICES:
            try:
                rules[key] = check_widths(key, value)
            except SizerError as error:
                raise SizerError(f"{path}: line {line}: {error}") from None
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise SizerError(f"{path}: line {line}: layout.{key} must be a positive number")
        if key in WHOLE_RULES and value != int(value):
            raise SizerError(f"{path}: line {line}: layout.{key} must be a whole number")
        rules[key] = int(value) if key in WHOLE_RULES else float(value)
    return rules


def layout_rules(kit, folder=KIT_FOLDER):
    """The kit file's [layout] section, which the Magic script and the estimate share."""
    name = kit_name(kit)
    rules = read_rules(Path(folder) / f"{name}.toml")
    if rules is None:
        raise SizerError(f"kit {name}: the kit file has no [layout] section, because only "
                         f"sky130 has a layout script, so the area of a {name} block "
                         f"cannot be estimated")
    return dict(rules)


# ======================================================================
# Rows and groups
# ======================================================================
# These follow the procs of draw.tcl and qmixer.tcl of the same names.

def snap(x):
    steps = x * GRID_STEPS
    whole = math.floor(steps + 0.5) if steps >= 0 else -math.floor(-steps + 0.5)
    return whole / GRID_STEPS


@dataclass
class Island:
    w: float
    l: float
    nets: list
    dummy: bool = False

    def gates(self):
        return 1 if self.dummy else (len(self.nets) - 1) // 2


@dataclass
class Segment:
    w: float
    l: float
    nets: tuple = ()
    dummy: bool = False


@dataclass
class Row:
    kind: str
    type: str = ""
    islands: list = field(default_factory=list)
    top: list = field(default_factory=list)
    bottom: list = field(default_factory=list)
    order: list = field(default_factory=list)
    centred: bool = False
    segments: list = field(default_factory=list)


@dataclass
class Spec:
    type: str
    rows: list
    width: float = None


@dataclass(frozen=True)
class Plan:
    width: float
    low: float
    high: float


@dataclass(frozen=True)
class Group:
    name: str
    width_um: float
    height_um: float
    count: int
    share: float


@dataclass(frozen=True)
class Column:
    width_um: float
    top_um: float
    lower_um: float


@dataclass(frozen=True)
class Widths:
    """Row widths of one arrangement, named as sizes.tcl names them."""
    lo_width_um: float
    cap_width_um: float
    centre_width_um: float


@dataclass(frozen=True)
class Estimate:
    """width_um and height_um are the outline that the script prints, and
    area_um2 is the drawn shapes' bounding box, which the area row measures.
    widths are the row widths chosen from the kit's candidates."""
    kit: str
    width_um: float
    height_um: float
    area_um2: float
    inset_um: float
    channel: Column
    centre: Column
    groups: tuple
    widths: Widths
    quad_pairs: int

    def group(self, name):
        for group in self.groups:
            if group.name == name:
                return group
        raise KeyError(name)


class Floorplan:
    def __init__(self, parts, rules):
        self.parts = parts
        self.rules = rules
        self.CD = rules["column_um"]
        self.CAP = rules["end_cap_um"]
        self.GB = rules["strap_gap_um"]
        self.SH = rules["strap_um"]
        self.IG = rules["island_gap_um"]
        self.RE = rules["row_end_um"]
        self.RG = rules["row_gap_um"]
        self.TR = rules["tap_row_um"]
        self.SPAN = rules["tap_span_um"]
        self.TW = rules["track_um"]
        self.TP = rules["track_pitch_um"]
        self.KP = rules["trunk_pitch_um"]
        self.HL = rules["head_um"]
        self.HS = rules["body_short_um"]
        self.RS = rules["resistor_gap_um"]
        self.RM = rules["ring_clearance_um"]
        self.RT = rules["ring_tap_um"]
        self.NE = rules["well_margin_um"]
        self.RO = rules["ring_outside_um"]
        self.gap = rules["group_gap_um"]
        self.specs = {}
        self.measured = {}
        self.widest = {}

    def part(self, name):
        return self.parts[name]

    def nets(self, name):
        return self.parts[name].nets

    # ---- Transistor rows ------------------------------------------------
    def island_width(self, island):
        gates = island.gates()
        return (gates + 1) * self.CD + gates * island.l

    def mos_row(self, type, islands, top, bottom, order, centred=False):
        high_w = 0.0
        nets = list(order)
        for island in islands:
            high_w = max(high_w, island.w)
            for column in island.nets[0::2]:
                if column not in nets:
                    nets.append(column)
        slots = int(math.floor((high_w + 2 * self.GB + self.SH - self.TP) / self.TP + 1e-9))
        top, bottom = list(top), list(bottom)
        if bottom and len(nets) > slots:
            top, bottom = top + bottom, []
        return Row("mos", type, list(islands), top, bottom, list(order), centred)

    def mos_plan(self, row):
        x = self.RE
        high_w = 0.0
        for island in row.islands:
            x = x + self.island_width(island) + self.IG
            high_w = max(high_w, island.w)
        width = x - self.IG + self.RE

        top_y = snap(high_w + self.GB + self.SH / 2)
        bottom_y = snap(-self.GB - self.SH / 2)
        gates = {}
        for k, net in enumerate(row.top):
            gates[net] = snap(top_y + k * self.TP)
        for k, net in enumerate(row.bottom):
            gates[net] = snap(bottom_y - k * self.TP)

        nets = []
        for net in row.order:
            if net not in nets:
                nets.append(net)
        for island in row.islands:
            for column in island.nets[0::2]:
                if column not in nets:
                    nets.append(column)
        first = top_y - self.TP
        if row.centred and row.bottom:
            first = (top_y + bottom_y + (len(nets) - 1) * self.TP) / 2.0
        sources = {}
        for k, net in enumerate(nets):
            y = snap(first - k * self.TP)
            if row.bottom and y < bottom_y + self.TP - 1e-6:
                raise SizerError(f"area: no track slot left for {net} in a row of "
                                 f"{len(nets)} source and drain nets")
            sources[net] = y

        high = top_y + self.SH / 2
        low = bottom_y - self.SH / 2 if row.bottom else -self.CAP
        for y in list(gates.values()) + list(sources.values()):
            high = max(high, y + self.TW / 2)
            low = min(low, y - self.TW / 2)
        return Plan(width, low, high)

    # ---- Resistor rows --------------------------------------------------
    def res_plan(self, row):
        width = (len(row.segments) - 1) * self.RS
        body = 0.0
        top_nets, bottom_nets = [], []
        for segment in row.segments:
            body = max(body, snap(segment.l - self.HS))
            width = width + segment.w
            if segment.dummy:
                continue
            top, bottom = segment.nets
            if top not in top_nets:
                top_nets.append(top)
            if bottom not in bottom_nets:
                bottom_nets.append(bottom)
        if len(top_nets) > 3 or len(bottom_nets) > 3:
            raise SizerError("area: a resistor row has more than three nets on one side")
        return Plan(width, 0.0, 2 * self.HL + body)

    # ---- Groups ---------------------------------------------------------
    def margin(self, type):
        outside = self.RT / 2 + self.NE if type == "p" else self.RO
        return outside, outside + self.RM

    def plans(self, spec):
        plans = []
        since = 0.0
        for row in spec.rows:
            plan = self.res_plan(row) if row.kind == "res" else self.mos_plan(row)
            height = plan.high - plan.low
            if row.kind == "mos" and since > 0 and since + height > self.SPAN:
                plans.append(Plan(0.0, -self.TR / 2, self.TR / 2))
                since = 0.0
            plans.append(plan)
            since = since + height + self.RG
        return plans

    # Every arrangement of the width choice is built from the same few
    # groups, so each group is built and measured once.
    def spec(self, key, build):
        if key not in self.specs:
            self.specs[key] = build()
        return self.specs[key]

    def size_of(self, spec):
        key = id(spec)
        if key not in self.measured:
            self.measured[key] = (spec, self.group_size(spec))
        return self.measured[key][1]

    def group_size(self, spec):
        plans = self.plans(spec)
        outside, inside = self.margin(spec.type)
        width = 0.0
        height = 0.0
        for plan in plans:
            width = max(width, plan.width)
            height = height + plan.high - plan.low
        height = height + self.RG * (len(plans) - 1)
        if spec.width is not None:
            width = max(width, spec.width)
        return snap(width + 2 * inside), snap(height + 2 * inside)

    # ---- Islands --------------------------------------------------------
    def far_side(self, name, common):
        drain, gate, source = self.nets(name)[:3]
        if source == common:
            return drain
        if drain != common:
            raise SizerError(f"area: {name} touches neither side at {common}")
        return source

    def shared_islands(self, common, names, counts=None):
        if counts is None:
            counts = [self.part(name).m for name in names]
        w = self.part(names[0]).w
        l = self.part(names[0]).l
        islands = []
        if len(names) == 2:
            a, b = names
            count_a, count_b = counts
            if self.part(b).w != w or self.part(b).l != l:
                return self.shared_islands(common, [a], [count_a]) + \
                    self.shared_islands(common, [b], [count_b])
            gate_a, gate_b = self.nets(a)[1], self.nets(b)[1]
            far_a, far_b = self.far_side(a, common), self.far_side(b, common)
            nets = [far_a, gate_a, common] if count_a % 2 else [common]
            pairs = {a: count_a // 2, b: count_b // 2}
            for i in range(count_a // 2 + count_b // 2):
                want = a if i % 4 in (0, 3) else b
                if pairs[want] == 0:
                    want = b if want == a else a
                pairs[want] -= 1
                gate, far = (gate_a, far_a) if want == a else (gate_b, far_b)
                nets += [gate, far, gate, common]
            if count_b % 2:
                nets += [gate_b, far_b]
            return [Island(w, l, nets)]
        nets = []
        for name, count in zip(names, counts):
            gate = self.nets(name)[1]
            far = self.far_side(name, common)
            part = self.part(name)
            if len(nets) > 1 and (part.w != w or part.l != l):
                islands.append(Island(w, l, nets))
                nets = []
            w, l = part.w, part.l
            if count % 2:
                if not nets:
                    nets = [far, gate, common]
                else:
                    nets += [gate, far]
                    islands.append(Island(w, l, nets))
                    nets = []
            for _ in range(count // 2):
                if not nets:
                    nets = [common]
                nets += [gate, far, gate, common]
        if len(nets) > 1:
            islands.append(Island(w, l, nets))
        return islands

    def split_islands(self, common, names, limit):
        counts = [self.part(name).m for name in names]
        pieces = max(1, int(math.ceil(float(sum(counts)) / limit)))
        islands = []
        for k in range(pieces):
            share = [(count * (k + 1)) // pieces - (count * k) // pieces for count in counts]
            islands += self.shared_islands(common, names, share)
        return islands

    def pack_rows(self, islands, width):
        rows, row, used = [], [], 0.0
        for island in islands:
            size = self.island_width(island) + self.IG
            if row and used + size > width:
                rows.append(row)
                row, used = [], 0.0
            row.append(island)
            used = used + size
        if row:
            rows.append(row)
        return rows

    def row_fingers(self, name, width):
        return max(1, int((width - self.CD) / (self.CD + self.part(name).l)))

    # ---- Channel groups -------------------------------------------------
    def quad_row(self, w, l, top, bottom, block, count):
        start, forward, backward, order = block
        nets = [start]
        for k in range(count):
            nets += backward if k % 2 else forward
        islands = [Island(w, l, [], True), Island(w, l, nets), Island(w, l, [], True)]
        row = self.mos_row("n", islands, [top], [bottom], order)
        row.centred = True
        return row

    def quad_group(self, channel, pairs):
        names = [f"mt{channel}{k}" for k in (1, 2, 3, 4)]
        (d1, g1, s1), (d2, g2, s2), (d3, g3, s3), (d4, g4, s4) = \
            (self.nets(name)[:3] for name in names)
        if not (s1 == s2 and d2 == d3 and s3 == s4 and d4 == d1 and g1 == g3 and g2 == g4):
            raise SizerError(f"area: quad {channel} is wired otherwise")
        first = self.part(names[0])
        w, l, m = first.w, first.l, first.m
        blocks = [
            (d1, [g1, s1, g2, d2, g3, s3, g4, d1], [g4, s3, g3, d2, g2, s1, g1, d1], [d1, s1, s3, d2]),
            (d2, [g3, s3, g4, d1, g1, s1, g2, d2], [g2, s1, g1, d1, g4, s3, g3, d2], [d2, s1, s3, d1]),
        ]
        if m % 2:
            return Spec("n", [self.quad_row(w, l, g1, g2, blocks[0], m)])
        half = m // 2
        rows = []
        for k in range(pairs):
            count = (half * (k + 1)) // pairs - (half * k) // pairs
            rows += [self.quad_row(w, l, g1, g2, block, count) for block in blocks]
        return Spec("n", rows)

    def quad_fit(self, channel, width):
        m = self.part(f"mt{channel}1").m
        if m % 2:
            return 1
        pairs = 1
        while pairs < m // 2:
            if self.quad_width(channel, pairs) <= width:
                break
            pairs += 1
        return pairs

    def quad(self, channel, pairs):
        return self.spec(("quad", channel, pairs), lambda: self.quad_group(channel, pairs))

    def quad_width(self, channel, pairs):
        key = (channel, pairs)
        if key not in self.widest:
            self.widest[key] = max(self.mos_plan(row).width for row in self.quad(channel, pairs).rows)
        return self.widest[key]

    def lift_row_set(self, channel, count):
        a, b = f"ml{channel}a", f"ml{channel}b"
        node_a, gate_a = self.nets(a)[:2]
        node_b, gate_b = self.nets(b)[:2]
        part = self.part(a)
        rows = []
        for k in range(count):
            fingers = (part.m * (k + 1)) // count - (part.m * k) // count
            islands = [Island(part.w, part.l, [node] + [gate, node] * fingers)
                       for node, gate in ((node_a, gate_a), (node_b, gate_b))]
            if k % 2:
                rows.append(self.mos_row("n", islands[::-1], [gate_b], [gate_a], [node_b, node_a]))
            else:
                rows.append(self.mos_row("n", islands, [gate_a], [gate_b], [node_a, node_b]))
        return rows

    def lift_rows(self, channel, width):
        m = self.part(f"ml{channel}a").m
        if m != self.part(f"ml{channel}b").m:
            raise SizerError(f"area: lift {channel} sides differ in fingers")
        count = min(2, m)
        while True:
            rows = self.lift_row_set(channel, count)
            widest = max(self.mos_plan(row).width for row in rows)
            if widest <= width or count + 2 > m:
                return rows
            count += 2

    def switch_group(self, channel, width):
        a, b = f"ms{channel}a", f"ms{channel}b"
        ground = self.nets(a)[2]
        src_a, gate_a = self.nets(a)[:2]
        src_b, gate_b = self.nets(b)[:2]
        switches = self.mos_row("n", self.shared_islands(ground, [a, b]), [], [gate_a, gate_b],
                                [src_a, src_b, ground])
        width = max(width, self.mos_plan(switches).width)
        return Spec("n", self.lift_rows(channel, width) + [switches])

    def load_group(self, channel):
        p, n = f"rl{channel}p", f"rl{channel}n"
        top_p, bottom_p = self.nets(p)[:2]
        top_n, bottom_n = self.nets(n)[:2]
        leg_p = Segment(self.part(p).w, self.part(p).l, (top_p, bottom_p))
        leg_n = Segment(self.part(n).w, self.part(n).l, (top_n, bottom_n))
        dummy = Segment(self.part(p).w, self.part(p).l, (), True)
        segments = [dummy]
        for k in range(self.part(p).m):
            segments += [leg_n, leg_p] if k % 2 else [leg_p, leg_n]
        segments.append(dummy)
        return Spec("r", [Row("res", segments=segments)])

    def switch_resistor_group(self, channel):
        a, b = f"rk{channel}a", f"rk{channel}b"
        if self.part(a).m != self.part(b).m:
            raise SizerError(f"area: switch resistors {channel} differ in segments")
        legs = []
        for name in (a, b):
            bias, gate = self.nets(name)[:2]
            legs.append(Segment(self.part(name).w, self.part(name).l, (gate, bias)))
        segments = []
        for k in range(self.part(a).m):
            segments += legs[::-1] if k % 2 else legs
        return Spec("r", [Row("res", segments=segments)], self.rules["lo_bias_res_width_um"])

    def coupling_group(self, name, width):
        drain, gate = self.nets(name)[:2]
        part = self.part(name)
        pitch = part.l + self.CD
        per_row = max(1, min(part.m, int((width - self.CD) / pitch)))
        count = (part.m + per_row - 1) // per_row
        rows = []
        for k in range(count):
            fingers = (part.m * (k + 1)) // count - (part.m * k) // count
            islands = self.shared_islands(drain, [name], [fingers])
            rows.append(self.mos_row("p", islands, [gate], [], [drain]))
        return Spec("p", rows)

    # ---- Bias groups ----------------------------------------------------
    def resistor_group(self):
        segments = []
        for name in ("rbp", "rr", "rbn"):
            top, bottom = self.nets(name)[:2]
            segment = Segment(self.part(name).w, self.part(name).l, (top, bottom))
            segments += [segment] * self.part(name).m
        return Spec("r", [Row("res", segments=segments)], self.rules["bias_res_width_um"])

    def pb_well_group(self, width):
        gate, supply = self.nets("mp1")[1:3]
        output = self.nets("mpf")[0]
        limit = self.row_fingers("mp1", width)
        islands = self.split_islands(supply, ["mp1", "mp2"], limit)
        islands += self.split_islands(supply, ["mpf"], limit)
        islands += self.split_islands(supply, ["mwp"], limit)
        for bit in (3, 2, 1, 0):
            islands += self.split_islands(self.nets(f"mpt{bit}")[2], [f"mpt{bit}"], limit)
        rows = [self.mos_row("p", row, [gate], [], [supply, output])
                for row in self.pack_rows(islands, width)]
        return Spec("p", rows)

    def vdd_well_group(self, width):
        supply = self.nets("mps0")[3]
        switches = [f"mps{bit}" for bit in range(4)]
        rows = [self.mos_row("p", self.shared_islands(supply, switches),
                             [self.nets(name)[1] for name in switches], [], [supply])]
        inverters = [f"mpi{bit}" for bit in range(4)]
        islands = self.shared_islands(supply, inverters) + self.shared_islands(supply, ["msu1"])
        rows.append(self.mos_row("p", islands, [self.nets(name)[1] for name in inverters + ["msu1"]],
                                 [], [supply]))
        return Spec("p", rows, width)

    def nmos_group(self, width):
        gate, ground = self.nets("mn1")[1], self.nets("mn1")[3]
        islands = self.split_islands(ground, ["mn1"], self.row_fingers("mn1", width))
        islands += self.split_islands(self.nets("mn2")[2], ["mn2"], self.row_fingers("mn2", width))
        rows = [self.mos_row("n", row, [gate], [], [ground]) for row in self.pack_rows(islands, width)]

        islands = self.shared_islands(self.nets("mr")[2], ["mr", "mrs"])
        for names in (["mwb"], ["mcb"], ["msu2"], ["mni0", "mni1", "mni2", "mni3"]):
            islands += self.shared_islands(ground, names)
        top = sorted({self.nets(name)[1] for name in ("mr", "mwb", "msu2", "mni0", "mni1")})
        bottom = [self.nets(name)[1] for name in ("mrs", "mni2", "mni3")]
        rows += [self.mos_row("n", row, top, bottom, [ground]) for row in self.pack_rows(islands, width)]
        return Spec("n", rows)

    def sense_group(self):
        gate, ground = self.nets("msu3")[1:3]
        islands = self.split_islands(ground, ["msu3"], (self.part("msu3").m + 2) // 3)
        return Spec("n", [self.mos_row("n", [island], [gate], [], [ground]) for island in islands])

    # ---- Floorplan ------------------------------------------------------
    def coupling(self, name, width):
        return self.spec(("coupling", name, width), lambda: self.coupling_group(name, width))

    def lo_tier(self, channel, lo_width):
        lo_res = self.spec(("lo_res", channel), lambda: self.switch_resistor_group(channel))
        return [("lo_a", self.coupling(f"mk{channel}a", lo_width)),
                ("lo_res", lo_res),
                ("lo_b", self.coupling(f"mk{channel}b", lo_width))]

    def load(self, channel):
        return self.spec(("load", channel), lambda: self.load_group(channel))

    def channel_span(self, channel, lo_width):
        return max(self.tier_size(self.lo_tier(channel, lo_width))[0],
                   self.size_of(self.load(channel))[0])

    def channel_tiers(self, channel, pairs, lo_width):
        inside = self.margin("n")[1]
        quad = self.quad(channel, pairs)
        span = max(self.channel_span(channel, lo_width), self.size_of(quad)[0])
        width = span - 2 * inside
        switch = self.spec(("switch", channel, width), lambda: self.switch_group(channel, width))
        return [[("load", self.load(channel))], [("quad", quad)], [("switch", switch)],
                self.lo_tier(channel, lo_width)]

    # The quad takes the pairs of rows, from one up to the fewest that fit
    # the span, that give the smallest outline, and the fewer on a tie.
    def channel_columns(self, lo_width):
        most = self.quad_fit("i", self.channel_span("i", lo_width) - 2 * self.margin("n")[1])
        return [self.column_size(self.channel_tiers("i", pairs, lo_width))
                for pairs in range(1, most + 1)]

    def quad_pairs(self, columns, middle):
        best, least = 1, None
        for pairs, column in enumerate(columns, start=1):
            width, height = self.frame(column, middle)
            if least is None or width * height < least:
                best, least = pairs, width * height
        return best

    def frame(self, channel, middle):
        edge, band = self.rules["edge_um"], self.rules["band_um"]
        top = max(channel.top_um, middle.top_um)
        lower = max(channel.lower_um, middle.lower_um)
        width = snap(2 * edge + 2 * channel.width_um + 2 * self.gap + middle.width_um)
        height = snap(2 * band + top + band + lower)
        return width, height

    def outline(self, tiers, centre):
        channel = self.column_size(tiers)
        middle = self.column_size(centre)
        return self.frame(channel, middle) + (channel, middle)

    def centre_tiers(self, cap_width, centre_width):
        lanes = self.rules["vdd_well_lanes"] * self.KP
        band = self.spec("band", lambda: [("res", self.resistor_group()),
                                          ("vdd_well", self.vdd_well_group(lanes)),
                                          ("sense", self.sense_group())])
        pb_well = self.spec(("pb_well", centre_width), lambda: self.pb_well_group(centre_width))
        nmos = self.spec(("nmos", centre_width), lambda: self.nmos_group(centre_width))
        return [band,
                [("cap_p", self.coupling("mcp", cap_width))],
                [("cap_n", self.coupling("mcn", cap_width))],
                [("pb_well", pb_well)],
                [("nmos", nmos)]]

    def tier_size(self, tier):
        width = -self.gap
        height = 0.0
        for name, spec in tier:
            w, h = self.size_of(spec)
            width = width + w + self.gap
            height = max(height, h)
        return width, height

    def column_size(self, tiers):
        width = 0.0
        height = -self.gap
        for tier in tiers[1:]:
            w, h = self.tier_size(tier)
            width = max(width, w)
            height = height + h + self.gap
        w, h = self.tier_size(tiers[0])
        return Column(max(width, w), h, height)

    # ---- Row widths -----------------------------------------------------
    # Every candidate of each list is tried with every other, and the quad
    # takes its own pairs in each. The least drawn area wins, and a tie
    # goes to the narrower outline, then to the narrower LO, RF and centre
    # rows. Areas are compared to 1e-6 um2 so that equal outlines reached
    # by different sums still tie.
    def arrangements(self, candidates):
        inset = self.rules["drawn_inset_um"]
        middles = {(cap_width, centre_width): self.column_size(self.centre_tiers(cap_width, centre_width))
                   for cap_width in candidates["cap_widths_um"]
                   for centre_width in candidates["centre_widths_um"]}
        for lo_width in candidates["lo_widths_um"]:
            columns = self.channel_columns(lo_width)
            for (cap_width, centre_width), middle in middles.items():
                pairs = self.quad_pairs(columns, middle)
                width, height = self.frame(columns[pairs - 1], middle)
                area = (width - 2 * inset) * height
                yield (round(area, 6), width, lo_width, cap_width, centre_width), pairs

    def choose(self, candidates):
        key, pairs = min(self.arrangements(candidates), key=lambda item: item[0])
        return Widths(*key[2:]), pairs

    # A group alone in its tier is drawn as wide as its column.
    def drawn_groups(self, tiers, column):
        out = []
        for tier in tiers:
            for name, spec in tier:
                if len(tier) == 1:
                    inside = self.margin(spec.type)[1]
                    spec = Spec(spec.type, spec.rows, column.width_um - 2 * inside)
                out.append((name, self.group_size(spec)))
        return out


# ======================================================================
# Estimate
# ======================================================================

def check_sizes(sizes):
    if not isinstance(sizes, dict):
        raise SizerError("area: the sizes must map each role to its w, l and m")
    checked = {}
    for role in ROLES:
        if role not in sizes:
            raise SizerError(f"area: role {role} has no size")
        size = sizes[role]
        if isinstance(size, dict):
            values = [size.get(key) for key in ("w", "l", "m")]
        else:
            values = [getattr(size, key, None) for key in ("w", "l", "m")]
        w, l, m = values
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values) \
                or not all(math.isfinite(value) and value > 0 for value in values) \
                or m != int(m) or m < 1:
            raise SizerError(f"area: role {role} needs a positive w and l and a whole m of at "
                             f"least 1, not {size!r}")
        # Rounded as sizes.tcl writes them, so the estimate sees what the script sees
        checked[role] = Size(float(f"{w:g}"), float(f"{l:g}"), int(m))
    return checked


def candidate_widths(rules, candidates=None):
    """The kit's candidate widths, or those of candidates where it names a list."""
    chosen = {key: rules[key] for key in WIDTH_CHOICES}
    for key, value in (candidates or {}).items():
        if key not in WIDTH_CHOICES:
            raise SizerError(f"area: {key} is not a list of candidate widths")
        try:
            chosen[key] = check_widths(key, value)
        except SizerError as error:
            raise SizerError(f"area: {error}") from None
    return chosen


def estimate(sizes, kit, candidates=None):
    """Bounding box of the block that the Magic script would draw from sizes
    (role to Size), with each group's share of it. candidates may replace
    any of the kit's lists of row widths."""
    rules = layout_rules(kit)
    name = kit_name(kit)
    lists = candidate_widths(rules, candidates)
    parts = {part.name: part for part in devices(check_sizes(sizes))}
    plan = Floorplan(parts, rules)

    widths, pairs = plan.choose(lists)
    tiers_c = plan.centre_tiers(widths.cap_width_um, widths.centre_width_um)
    tiers_i = plan.channel_tiers("i", pairs, widths.lo_width_um)
    width, height, channel, centre = plan.outline(tiers_i, tiers_c)

    inset = rules["drawn_inset_um"]
    area = (width - 2 * inset) * height
    groups = []
    for tiers, column, count in ((tiers_i, channel, 2), (tiers_c, centre, 1)):
        for group, (w, h) in plan.drawn_groups(tiers, column):
            groups.append(Group(group, w, h, count, count * w * h / area))
    return Estimate(name, width, height, area, inset, channel, centre, tuple(groups), widths, pairs)


def report_lines(result):
    lines = [f"{'group':<10} {'count':>5} {'w um':>8} {'h um':>8} {'share':>7}"]
    for group in result.groups:
        lines.append(f"{group.name:<10} {group.count:>5} {group.width_um:>8.2f} "
                     f"{group.height_um:>8.2f} {group.share * 100:>6.1f}%")
    rest = 1 - sum(group.share for group in result.groups)
    lines.append(f"{'gaps':<10} {'':>5} {'':>8} {'':>8} {rest * 100:>6.1f}%")
    widths = result.widths
    lines.append(f"rows: LO {widths.lo_width_um:g} um, RF {widths.cap_width_um:g} um, "
                 f"centre {widths.centre_width_um:g} um, {result.quad_pairs} quad pair(s)")
    lines.append(f"qmixer: {result.width_um:.2f} x {result.height_um:.2f} um, "
                 f"{result.area_um2:.0f} um2 drawn, estimated on {result.kit}")
    return lines


def command(args):
    from .sizes_file import read_sizes
    name = kit_name(args.kit)
    document, sizes = read_sizes(args.sizes)
    if document["kit"] != name:
        raise SizerError(f"{args.sizes}: sizes are for kit {document['kit']}, not {name}")
    for line in report_lines(estimate(sizes, name)):
        print(line)
