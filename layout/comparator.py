import os
import pya

# DEVICES
# name: kind, drain, gate, source, bulk, w, l, ng as in the schematic
MOS = {
    # calibration mux
    "Mie_p": ("pmos", "cal_enb", "cal_en", "vdd", "vdd", 0.6, 0.13, 1),
    "Mie_n": ("nmos", "cal_enb", "cal_en", "vss", "vss", 0.3, 0.13, 1),
    "Ms1": ("nmos", "inp", "cal_enb", "a", "vss", 2, 0.13, 1),
    "Mc1": ("nmos", "tp", "cal_en", "a", "vss", 2, 0.13, 1),
    "Ms2": ("nmos", "inn", "cal_enb", "b", "vss", 2, 0.13, 1),
    "Mc2": ("nmos", "tn", "cal_en", "b", "vss", 2, 0.13, 1),
    # local bias
    "Mbr": ("pmos", "nbr", "vbp", "vdd", "vdd", 4, 0.3, 2),
    "Mbn": ("nmos", "nbn", "nbn", "vss", "vss", 8, 1.5, 2),
    "Mbm": ("nmos", "vbl", "nbn", "vss", "vss", 8, 1.5, 2),
    "Mbd": ("pmos", "vbl", "vbl", "vdd", "vdd", 25, 0.5, 5),
    "Mbs": ("nmos", "vbs", "nbn", "vss", "vss", 8, 1.5, 2),
    "Mbe": ("pmos", "vbs", "vbs", "vdd", "vdd", 25, 0.5, 5),
    # preamplifier
    "Mta": ("pmos", "ta", "vbl", "vdd", "vdd", 200, 0.5, 40),
    "Ma1": ("pmos", "pn", "a", "ta", "ta", 20, 0.2, 4),
    "Ma2": ("pmos", "po", "tp", "ta", "ta", 20, 0.2, 4),
    "Mtb": ("pmos", "tb", "vbl", "vdd", "vdd", 200, 0.5, 40),
    "Mb1": ("pmos", "po", "b", "tb", "tb", 20, 0.2, 4),
    "Mb2": ("pmos", "pn", "tn", "tb", "tb", 20, 0.2, 4),
    "Mkp": ("nmos", "po", "nbn", "vss", "vss", 32, 1.5, 8),
    "Mkn": ("nmos", "pn", "nbn", "vss", "vss", 32, 1.5, 8),
    "Mpr": ("nmos", "po", "clk_latch", "pn", "vss", 2, 0.13, 1),
    # master latch
    "Mtm": ("pmos", "tm", "vbl", "vdd", "vdd", 200, 0.5, 40),
    "Mkm1": ("pmos", "tmi", "clk_latch", "tm", "tm", 16, 0.13, 4),
    "Mkm2": ("pmos", "tmx", "clkb_latch", "tm", "tm", 16, 0.13, 4),
    "Mm1": ("pmos", "qn", "po", "tmi", "tmi", 10, 0.2, 2),
    "Mm2": ("pmos", "qp", "pn", "tmi", "tmi", 10, 0.2, 2),
    "Mm3": ("pmos", "mn", "mp", "tmx", "tmx", 10, 0.13, 4),
    "Mm4": ("pmos", "mp", "mn", "tmx", "tmx", 10, 0.13, 4),
    # master isolation
    "Mq1": ("pmos", "mn", "clk_latch", "qn", "qn", 8, 0.13, 2),
    "Mq2": ("pmos", "mp", "clk_latch", "qp", "qp", 8, 0.13, 2),
    "Mea": ("nmos", "mp", "clkb_latch", "ma", "vss", 1, 0.13, 1),
    "Meb": ("nmos", "ma", "rs", "mn", "vss", 1, 0.13, 1),
    "Mec": ("nmos", "mp", "rs", "mb", "vss", 1, 0.13, 1),
    "Med": ("nmos", "mb", "clkb_latch", "mn", "vss", 1, 0.13, 1),
    "Mqa": ("nmos", "qp", "clkb_latch", "qa", "vss", 1, 0.13, 1),
    "Mqb": ("nmos", "qa", "rs", "qn", "vss", 1, 0.13, 1),
    "Mqc": ("nmos", "qp", "rs", "qb", "vss", 1, 0.13, 1),
    "Mqd": ("nmos", "qb", "clkb_latch", "qn", "vss", 1, 0.13, 1),
    # latch timing
    "Md1n": ("nmos", "d1", "clk_latch", "vss", "vss", 0.8, 0.2, 1),
    "Md1p": ("pmos", "d1", "clk_latch", "vdd", "vdd", 3.2, 0.2, 1),
    "Md2n": ("nmos", "dly", "d1", "vss", "vss", 2, 0.13, 1),
    "Md2p": ("pmos", "dly", "d1", "vdd", "vdd", 4, 0.13, 1),
    "Me1n": ("nmos", "e1", "clkb_latch", "vss", "vss", 0.8, 0.2, 1),
    "Me1p": ("pmos", "e1", "clkb_latch", "vdd", "vdd", 3.2, 0.2, 1),
    "Me2n": ("nmos", "dlyb", "e1", "vss", "vss", 2, 0.13, 1),
    "Me2p": ("pmos", "dlyb", "e1", "vdd", "vdd", 4, 0.13, 1),
    "Me3n": ("nmos", "rs", "dlyb", "vss", "vss", 2, 0.13, 1),
    "Me3p": ("pmos", "rs", "dlyb", "vdd", "vdd", 4, 0.13, 1),
    # slave latch
    "Mts": ("pmos", "ts", "vbs", "vdd", "vdd", 150, 0.5, 30),
    "Mks1": ("pmos", "tsa", "clkb_latch", "ts", "ts", 12, 0.13, 4),
    "Mks1d": ("pmos", "tsi", "dlyb", "tsa", "ts", 12, 0.13, 4),
    "Mks2": ("pmos", "tsx", "clk_latch", "ts", "ts", 8, 0.13, 2),
    "Mks2d": ("pmos", "tsx", "dly", "ts", "ts", 8, 0.13, 2),
    "Ms3": ("pmos", "un", "mp", "tsi", "tsi", 6, 0.13, 2),
    "Ms4": ("pmos", "up", "mn", "tsi", "tsi", 6, 0.13, 2),
    "Mu1": ("pmos", "sn", "dlyb", "un", "un", 6, 0.13, 2),
    "Mu2": ("pmos", "sp", "dlyb", "up", "up", 6, 0.13, 2),
    "Ms5": ("pmos", "sn", "sp", "tsx", "tsx", 10, 0.13, 2),
    "Ms6": ("pmos", "sp", "sn", "tsx", "tsx", 10, 0.13, 2),
    # cml to cmos
    "Mtc": ("pmos", "tc", "vbs", "vdd", "vdd", 150, 0.5, 30),
    "Mc3": ("pmos", "cd", "sp", "tc", "tc", 8, 0.13, 2),
    "Mc4": ("pmos", "co", "sn", "tc", "tc", 8, 0.13, 2),
    "Mc5": ("nmos", "cd", "cd", "vss", "vss", 1.5, 0.2, 1),
    "Mc6": ("nmos", "co", "cd", "vss", "vss", 1.5, 0.2, 1),
    "Mo1p": ("pmos", "ob", "co", "vdd", "vdd", 2, 0.13, 1),
    "Mo1n": ("nmos", "ob", "co", "vss", "vss", 2, 0.13, 1),
    "Mo2p": ("pmos", "out", "ob", "vdd", "vdd", 6, 0.13, 2),
    "Mo2n": ("nmos", "out", "ob", "vss", "vss", 3, 0.13, 2),
    # trim dac bit complements
    "Ti0p": ("pmos", "bit0", "trim0", "vdd", "vdd", 0.6, 0.13, 1),
    "Ti0n": ("nmos", "bit0", "trim0", "vss", "vss", 0.3, 0.13, 1),
    "Ti1p": ("pmos", "bit1", "trim1", "vdd", "vdd", 0.6, 0.13, 1),
    "Ti1n": ("nmos", "bit1", "trim1", "vss", "vss", 0.3, 0.13, 1),
    "Ti2p": ("pmos", "bit2", "trim2", "vdd", "vdd", 0.6, 0.13, 1),
    "Ti2n": ("nmos", "bit2", "trim2", "vss", "vss", 0.3, 0.13, 1),
    "Ti3p": ("pmos", "bit3", "trim3", "vdd", "vdd", 0.6, 0.13, 1),
    "Ti3n": ("nmos", "bit3", "trim3", "vss", "vss", 0.3, 0.13, 1),
    "Ti4p": ("pmos", "bit4", "trim4", "vdd", "vdd", 0.6, 0.13, 1),
    "Ti4n": ("nmos", "bit4", "trim4", "vss", "vss", 0.3, 0.13, 1),
    # trim dac steering, up is po and down is pn
    "Thu": ("pmos", "po", "vss", "srch", "vdd", 0.5, 0.13, 1),
    "Td0": ("pmos", "pn", "bit0", "src0", "vdd", 0.5, 0.13, 1),
    "Tp0": ("pmos", "po", "trim0", "src0", "vdd", 0.5, 0.13, 1),
    "Td1": ("pmos", "pn", "bit1", "src1", "vdd", 0.5, 0.13, 1),
    "Tp1": ("pmos", "po", "trim1", "src1", "vdd", 0.5, 0.13, 1),
    "Td2": ("pmos", "pn", "bit2", "src2", "vdd", 0.5, 0.13, 1),
    "Tp2": ("pmos", "po", "trim2", "src2", "vdd", 0.5, 0.13, 1),
    "Td3": ("pmos", "pn", "bit3", "src3", "vdd", 1, 0.13, 1),
    "Tp3": ("pmos", "po", "trim3", "src3", "vdd", 1, 0.13, 1),
    "Td4": ("pmos", "pn", "trim4", "src4", "vdd", 2, 0.13, 1),
    "Tp4": ("pmos", "po", "bit4", "src4", "vdd", 2, 0.13, 1),
    # trim dac unit sources, the half-step unit and 2^k units of bit k
    "Tuh": ("pmos", "srch", "vbtrim", "vdd", "vdd", 2, 2, 1),
}
for bit in range(5):
    for k in range(2 ** bit):
        MOS["Tu%d_%d" % (bit, k)] = ("pmos", "src%d" % bit, "vbtrim", "vdd", "vdd", 2, 2, 1)


# name: bottom terminal, top terminal, w, l, and flat for one drawn lengthwise in its row
RES = {
    "Rbr": ("nbn", "nbr", 0.5, 22.8, "flat"),
    "Rpo": ("vss", "po", 1, 6.46),
    "Rpn": ("vss", "pn", 1, 6.46),
    "Rmp": ("vss", "mp", 1, 7.42),
    "Rmn": ("vss", "mn", 1, 7.42),
    "Rsp": ("vss", "sp", 1, 12.42, "flat"),
    "Rsn": ("vss", "sn", 1, 12.42, "flat"),
}

# name: top plate, bottom plate, w, l, row it is centred over, x of its centre
CAPS = {
    "Cnbn": ("nbn", "vss", 20, 20, 3, -2.0),
    "Cvbl": ("vbl", "vdd", 20, 20, 10, -2.0),
    "Cvbs": ("vbs", "vdd", 20, 20, 14, -2.0),
    "Cvbp": ("vbp", "vdd", 10, 10, 17, -2.0),
}

CELL = "comparator"
PORTS = "vdd vss inp inn tp tn clk_latch clkb_latch cal_en vbp vbtrim trim0 trim1 trim2 trim3 trim4 out".split()
PROBES = ["po", "pn", "mp", "mn"]
PAIRS = [("po", "pn"), ("mp", "mn"), ("qn", "qp"), ("sp", "sn"), ("un", "up"), ("a", "b"), ("tp", "tn"),
         ("inp", "inn"), ("ta", "tb")]
GUARDED = ["po", "pn", "mp", "mn", "qp", "qn", "sp", "sn"]  # their risers and tracks keep empty neighbours

# PLACEMENT
# rows from the bottom, groups from the left; a group shares one well
# a device named n times is drawn as n equal units; dummy is one finger of the group's first device,
# shorted to the well; tap ties the well; a row is centred on its middle, or on the group marked axis;
# A@B centres A on B of another row; P* is the next device named P...
TRIM = "Tuh"
ROWS = [
    [{"units": "tap " + "dummy " * 11 + "tap", "like": TRIM}],
    [{"units": "tap dummy Tu4* Tu3* dummy Tu4* Tu2* Tu4* dummy Tu3* Tu4* dummy tap"}],
    [{"units": "tap dummy Tu4* Tu3* Tu4* Tu1* Tu0* Tu2* Tu4* Tu3* Tu4* dummy tap"}],
    [{"units": "tap dummy Tu4* Tu3* Tu4* Tu2* Tuh Tu1* Tu4* Tu3* Tu4* dummy tap"}],
    [{"units": "tap dummy Tu4* Tu3* dummy Tu4* Tu2* Tu4* dummy Tu3* Tu4* dummy tap"}],
    [{"units": "tap " + "dummy " * 11 + "tap", "like": TRIM}],
    [{"units": "tap Ti0n@Ti0p Ti1n@Ti1p Ti2n@Ti2p Ti3n@Ti3p Ti4n@Ti4p Mie_n@Mie_p tap"}],
    [{"units": "tap Mbr Mie_p Ti0p Td0 Tp0 Ti1p Td1 Tp1 Ti2p Td2 Tp2 Ti3p Td3 Tp3 Ti4p Td4 Tp4 Thu tap"}],
    [{"units": "tap Mbn Mbm Mbs"}, {"units": "Rbr"}],
    [{"units": "tap Mta Mtb tap"}],
    [{"units": "tap Mta Mtb tap"}],
    [{"units": "tap Mtm Mtm tap"}],
    [{"units": "tap Mbd Mts Mtc tap"}],
    [{"units": "tap Mtc Mts Mbe tap"}],
    [{"units": "tap dummy Ma1 Ma2 Ma2 Ma1 dummy"}, {"units": "Ms1 Mc1 tap Mc2 Ms2"},
     {"units": "dummy Mb1 Mb2 Mb2 Mb1 dummy tap"}],
    [{"units": "tap dummy Mkp Mkn Mpr Mkn Mkp dummy tap"}],
    [{"units": "tap Mkm1"}, {"units": "tap dummy Mm4 Mm3 Mm3 Mm4 Mm3 Mm4 Mm4 Mm3 dummy tap", "axis": True}, {"units": "Mkm2 tap"}],
    [{"units": "tap Mq1"}, {"units": "tap dummy Mm1 Mm2 Mm2 Mm1 dummy tap", "axis": True}, {"units": "Mq2 tap"}],
    [{"units": "tap Mqa Mqb Mqc Mqd"}, {"units": "Mea Meb Mec Med", "axis": True},
     {"units": "Md1n Md2n Me1n Me2n Me3n Mc5 Mc6 Mo1n Mo2n tap"}],
    [{"units": "tap Mo1p@Mo1n Mo2p@Mo2n Md1p@Md1n Md2p@Md2n Me1p@Me1n Me2p@Me2n Me3p@Me3n tap"}],
    [{"units": "tap Mks1 Mks1d Mks2 Mks2d"}, {"units": "tap Mu1"}, {"units": "Ms3 tap Ms4", "axis": True},
     {"units": "Mu2 tap"}, {"units": "Ms5 Ms6 tap"}, {"units": "Mc3 Mc4 tap"}],
    [{"units": "Rsp"}, {"units": "Rmp Rpo Rpn Rmn", "axis": True}, {"units": "Rsn"}],
]

# LAYERS
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m3pin": (30, 2), "m3text": (30, 25), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}

# SPACINGS
PITCH = 0.42       # metal tracks and columns, lines 0.2 wide
GAP_UNIT = 0.30    # activ to activ inside a group
GAP_TAP = 0.40     # tap to device, clears the implant edges
GAP_WELL = 2.50    # activ to activ across wells of different nets (NW.b1 and two enclosures)
GAP_GROUP = 1.00   # next to a resistor group
GAP_NWELL = 0.80   # well edge to nmos activ (NW.c, NW.d)
GAP_RES = 1.00     # SalBlock space
WELL_SPACE = 1.80
WELL_TOP = 0.62    # the well also covers the gate contact bar


def snap(value):
    return round(value / 0.005) * 0.005


# UNITS
class Unit:
    def __init__(self, kind, width, height, pins, top=0.0, bottom=0.0):
        self.kind = kind
        self.width = width
        self.height = height
        self.pins = pins      # [dx, side, net]
        self.top = top        # drawn extent above height
        self.bottom = bottom  # drawn extent below zero
        self.flip = False
        self.params = None
        self.gate = None
        self.tie = None
        self.x = self.y = 0.0


def mos_unit(kind, w, l, ng, drain, gate, source, flip, tied=False):
    finger = w / ng
    if finger < 0.15 or (finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6):
        raise ValueError("a finger of %.4f um gets no contacts from the PCell" % finger)
    pitch = 0.38 + l
    width = 0.30 + ng * pitch
    pins = [[0.15 + k * pitch, "down", drain if k % 2 else source] for k in range(ng + 1)]
    centers = [0.34 + l / 2 + j * pitch for j in range(ng)]
    left = min(0.34, centers[0] - 0.15)
    right = max(centers[-1] + l / 2, centers[-1] + 0.15)
    if flip:
        for pin in pins:
            pin[0] = width - pin[0]
        centers = [width - c for c in centers]
        left, right = width - right, width - left
    unit = Unit(kind, width, w / ng, pins, top=0.50)
    unit.flip = flip
    unit.params = {"w": "%.3fu" % w, "l": "%.3fu" % l, "ng": str(ng)}
    unit.gate = (left, right, centers, gate)
    unit.tie = pins[0][0] if tied else None
    if not tied:
        unit.pins.append([(left + right) / 2, "up", gate])
    return unit


def tap_unit(kind, height, net):
    return Unit(kind, 0.36, max(height, 0.76), [[0.18, "down", net]])


def res_unit(w, l, bottom, top, flat=False):
    if flat:
        # turned a quarter: bottom head at the right, top head at the left
        unit = Unit("rppd", l + 1.22, w, [[l + 0.89, "down", bottom], [0.33, "up", top]])
    else:
        unit = Unit("rppd", w, l, [[w / 2, "down", bottom], [w / 2, "up", top]], top=0.43, bottom=0.43)
    unit.flat = flat
    unit.length = l
    unit.params = {"w": "%.3fu" % w, "l": "%.3fu" % l}
    return unit


def expand(text, taken):
    """A token ending in * takes the next device of that prefix, in table order."""
    tokens = []
    for token in text.split():
        name, _, align = token.partition("@")
        if name.endswith("*"):
            choices = [d for d in list(MOS) + list(RES) if d.startswith(name[:-1]) and d not in taken]
            if not choices:
                raise ValueError("no device left for " + token)
            name = choices[0]
            taken.add(name)
        tokens.append((name, align or None))
    return tokens


def build_rows():
    count = {}
    taken = set()
    for row in ROWS:
        for group in row:
            group["tokens"] = expand(group["units"], taken)
            for name, align in group["tokens"]:
                count[name] = count.get(name, 0) + 1
    missing = [name for name in list(MOS) + list(RES) if name not in count]
    split = [name for name in RES if count.get(name, 0) > 1]
    if missing or split:
        raise ValueError("devices not placed once: %s" % " ".join(missing + split))
    rows = []
    for row in ROWS:
        placed = []
        for group in row:
            tokens = [name for name, align in group["tokens"]]
            aligns = [align for name, align in group["tokens"]]
            devices = [t for t in tokens if t in MOS or t in RES]
            like = group.get("like", devices[0] if devices else None)
            if like in RES:
                kind, well = "rppd", None
            else:
                kind = MOS[like][0]
                wells = set(MOS[d][4] for d in devices or [like])
                if len(wells) != 1:
                    raise ValueError("one well a group: %s" % group["units"])
                well = wells.pop() if kind == "pmos" else "vss"
            units = []
            for i, token in enumerate(tokens):
                flip = 2 * i + 1 > len(tokens)
                if token in RES:
                    bottom, top, w, l = RES[token][:4]
                    units.append(res_unit(w, l, bottom, top, RES[token][4:] == ("flat",)))
                elif token in MOS or token == "dummy":
                    name = token if token in MOS else like
                    kind_of, drain, gate, source, bulk, w, l, ng = MOS[name]
                    split = count[name]
                    if ng % split:
                        raise ValueError("%s: %d fingers in %d units" % (name, ng, split))
                    if token == "dummy":
                        w, ng, split = w / ng, 1, 1
                        drain = gate = source = well
                    units.append(mos_unit(kind, w / split, l, ng // split, drain, gate, source, flip, token == "dummy"))
                elif token != "tap":
                    raise ValueError("unknown token " + token)
                else:
                    units.append(None)
            height = max(u.height for u in units if u)
            units = [u if u else tap_unit("ntap" if kind == "pmos" else "ptap", height, well) for u in units]
            for unit, token, align in zip(units, tokens, aligns):
                unit.name, unit.align = token, align
            placed.append({"kind": kind, "well": well, "units": units, "axis": group.get("axis")})
        rows.append(placed)
    return rows


# PLACEMENT IN X
# a row is centred, then a row with units aligned to others (A@B puts A under or over B) is placed again
def place_row(row, named, x):
    previous = None
    for group in row:
        if previous:
            kinds = (previous["kind"], group["kind"])
            if kinds == ("pmos", "pmos"):
                x += GAP_WELL if previous["well"] != group["well"] else GAP_UNIT
            elif "rppd" in kinds:
                x += GAP_GROUP
            else:
                x += GAP_NWELL
        last = None
        for unit in group["units"]:
            if last:
                if unit.kind == "rppd":
                    x += GAP_RES
                elif "tap" in unit.kind or "tap" in last.kind:
                    x += GAP_TAP
                else:
                    x += GAP_UNIT
            if unit.align and named:
                target = named[unit.align]
                x = max(x, snap(target.x + (target.width - unit.width) / 2))
            unit.x = x
            x += unit.width
            last = unit
        group["x0"], group["x1"] = group["units"][0].x, x
        previous = group
    return x


def place_x(rows):
    named = {}
    for row in rows:
        width = place_row(row, None, 0.0)
        shift = snap(width / 2)
        for group in row:
            if group["axis"]:
                shift = snap((group["x0"] + group["x1"]) / 2)
        for group in row:
            group["x0"] -= shift
            group["x1"] -= shift
            for unit in group["units"]:
                unit.x -= shift
                named.setdefault(unit.name, unit)
    for row in rows:
        if any(u.align for g in row for u in g["units"]):
            place_row(row, named, row[0]["x0"])


# CHANNELS
# channel r runs below row r: sources and drains of row r come down into it, gates of row r-1 come up
def collect(rows):
    channels = [dict() for _ in range(len(rows) + 1)]
    for r, row in enumerate(rows):
        for group in row:
            for unit in group["units"]:
                # a source or drain strip runs the whole finger, so a track may also cross the device itself
                for dx, side, net in unit.pins:
                    reach = unit.height if side == "down" and unit.kind != "rppd" else 0.0
                    channel = r + (side == "up")
                    channels[channel].setdefault(net, []).append((unit.x + dx, side == "up", reach))
    return channels


def allocate_risers(channels):
    """Puts each riser on the free column that lengthens the tracks least; pairs go on mirrored columns."""
    spans = {}
    for c, nets in enumerate(channels):
        for net, pins in nets.items():
            xs = [pin[0] for pin in pins]
            spans.setdefault(net, {})[c] = (min(xs), max(xs))
    needed = set(PORTS)
    for top, bottom, w, l, row, x in CAPS.values():
        for net in (top, bottom):
            span = spans.setdefault(net, {})
            lo, hi = span.get(row, (x, x))
            span[row] = (min(lo, x - w / 2), max(hi, x + w / 2))
            needed.add(net)
    mirror = {}
    for p, n in PAIRS:
        mirror[p], mirror[n] = n, p
    used = []
    guards = []
    column = {}

    def free(col, lo, hi, taken):
        return all(c != col or hi < l0 or lo > h0 for c, l0, h0 in taken)

    def cost(net, x):
        return sum(max(0, x - x1) + max(0, x0 - x) for x0, x1 in spans[net].values())

    # pairs first, guarded ones with an empty column on either side
    paired = [net for pair in PAIRS for net in pair[:1] if net in spans]
    others = sorted((n for n in spans if n not in mirror), key=lambda n: (-(max(spans[n]) - min(spans[n])), n))
    for net in paired + others:
        if net in column or (len(spans[net]) == 1 and net not in needed and net not in mirror):
            continue
        partner = mirror.get(net)
        lo, hi = min(spans[net]), max(spans[net])
        if partner:
            lo, hi = min(lo, min(spans[partner])), max(hi, max(spans[partner]))
        best = None
        for col in range(-150, 151):
            sides = [col, -col] if partner else [col]
            if partner and col == 0:
                continue
            if not all(free(c, lo, hi, used + guards) for c in sides):
                continue
            if net in GUARDED and not all(free(c + d, lo, hi, used) for c in sides for d in (-1, 1)):
                continue
            price = cost(net, col * PITCH) + (cost(partner, -col * PITCH) if partner else 0)
            if best is None or (price, abs(col)) < best[0]:
                best = ((price, abs(col)), col)
        col = best[1]
        column[net] = col
        used.append((col, lo, hi))
        if partner:
            column[partner] = -col
            used.append((-col, lo, hi))
            if net in GUARDED:
                guards.extend((c + d, lo, hi) for c in (col, -col) for d in (-1, 1))
    return {net: col * PITCH for net, col in column.items()}


def reaches(low, high):
    """A pin of low coming up passes within metal 1 spacing of a pin of high coming down."""
    return any(a[1] and not b[1] and abs(a[0] - b[0]) < 0.50 for a in low for b in high)


def assign_tracks(channels, risers):
    """Packs each channel into levels from the bottom: gates from below first, then sources and drains from above,
    with a gate's level kept below that of any source or drain that comes down beside it."""
    mirror = {}
    for p, n in PAIRS:
        mirror[p], mirror[n] = n, p
    levels = []
    for c, nets in enumerate(channels):
        spans = []
        for net, pins in nets.items():
            xs = [pin[0] for pin in pins] + ([risers[net]] if net in risers else [])
            x0, x1 = min(xs) - 0.2, max(xs) + 0.2
            if x1 - x0 < 0.8:
                x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
            ups = sum(pin[1] for pin in pins)
            order = 0 if ups == len(pins) else 2 if ups == 0 else 1
            spans.append((order, x0, x1, net))
        # nets that come from both sides go in an order where each stays below those it reaches
        mixed = sorted((x0, net) for order, x0, x1, net in spans if order == 1)
        rank = {}
        while len(rank) < len(mixed):
            ready = [net for x0, net in mixed if net not in rank and
                     not any(reaches(nets[other], nets[net]) for x1, other in mixed if other not in rank and other != net)]
            if not ready:
                raise ValueError("nets block each other in channel %d: %s" % (c, [n for x, n in mixed if n not in rank]))
            rank[ready[0]] = len(rank)
        spans = [(order, rank.get(net, x0), x0, x1, net) for order, x0, x1, net in spans]
        spans.sort()
        spans = [(order, x0, x1, net) for order, key, x0, x1, net in spans]
        bounds = {net: (x0, x1) for order, x0, x1, net in spans}
        occupied = []
        placed = {}

        def fits(net, level):
            x0, x1 = bounds[net]
            while level >= len(occupied):
                occupied.append([])
            if any(x0 < b + 0.3 and x1 > a - 0.3 for a, b in occupied[level]):
                return False
            return not any(reaches(nets[net], nets[other]) and level >= at or
                           reaches(nets[other], nets[net]) and at >= level
                           for other, (at, _, _) in placed.items() if at >= 0)

        def clear(level, span):
            while level >= len(occupied):
                occupied.append([])
            return not any(span[0] < b + 0.3 and span[1] > a - 0.3 for a, b in occupied[level])

        def put(net, level):
            occupied[level].append(bounds[net])
            placed[net] = (level,) + bounds[net]

        # over the devices first, for nets that only come down from tall enough fingers
        bounds0 = {net: (x0, x1) for order, x0, x1, net in spans}
        crossing = []
        for order, x0, x1, net in spans:
            reach = min(pin[2] for pin in nets[net])
            if order < 2 or net in placed:
                continue
            for level in range(int((reach - 0.55) / PITCH) + 1 if reach >= 0.55 else 0):
                while level >= len(crossing):
                    crossing.append([])
                if not any(x0 < b + 0.3 and x1 > a - 0.3 for a, b in crossing[level]):
                    crossing[level].append((x0, x1))
                    placed[net] = (-1 - level, x0, x1)
                    break
            # a pair crosses the devices together or not at all
            partner = mirror.get(net)
            if net in placed and partner in nets and partner not in placed:
                px0, px1 = bounds0[partner]
                preach = min(pin[2] for pin in nets[partner])
                level = -1 - placed[net][0]
                for candidate in (level, level + 1):
                    if 0.30 + candidate * PITCH + 0.25 > preach:
                        continue
                    while candidate >= len(crossing):
                        crossing.append([])
                    if not any(px0 < b + 0.3 and px1 > a - 0.3 for a, b in crossing[candidate]):
                        crossing[candidate].append((px0, px1))
                        placed[partner] = (-1 - candidate, px0, px1)
                        break
                else:
                    crossing[level].remove((x0, x1))
                    del placed[net]

        for order, x0, x1, net in spans:
            if net in placed:
                continue
            partner = mirror.get(net)
            if partner not in nets or partner in placed:
                partner = None
            if partner is not None and placed.get(partner, (0,))[0] < 0:
                partner = None
            for level in range(100):
                if not fits(net, level):
                    continue
                if partner is None:
                    put(net, level)
                    break
                # a pair goes on one level where it can, else on neighbouring levels with empty levels round them
                put(net, level)
                if fits(partner, level):
                    put(partner, level)
                    break
                span = (min(bounds[net][0], bounds[partner][0]), max(bounds[net][1], bounds[partner][1]))
                outside = [lv for lv in (level - 1, level + 2) if lv >= 0 and net in GUARDED]
                if fits(partner, level + 1) and all(clear(lv, span) for lv in outside):
                    put(partner, level + 1)
                    for lv in outside:
                        occupied[lv].append(span)
                    break
                occupied[level].pop()
                del placed[net]
            else:
                raise ValueError("no level for %s in channel %d" % (net, c))
        levels.append((len(occupied), placed))
    return levels


def track(track_y, rows, c, level):
    """Channel levels count up from the bottom of channel c, crossing levels (negative) up from row c's activ."""
    if level >= 0:
        return track_y[c][level]
    return rows[c][0]["units"][0].y + 0.30 + (-1 - level) * PITCH


# PLACEMENT IN Y
def place_y(rows, levels):
    track_y = []
    y = 0.0
    wells_below = []
    for r, row in enumerate(rows):
        tracks = [y + i * PITCH for i in range(levels[r][0])]
        track_y.append(tracks)
        units = [u for g in row for u in g["units"]]
        bottom = max(u.bottom for u in units)
        top = max(u.height + u.top for u in units)
        y_act = (tracks[-1] if tracks else y) + 0.40 + bottom
        for x0, x1, net, top_well in wells_below:
            for group in row:
                if group["kind"] == "pmos" and group["x0"] < x1 + 2 and group["x1"] > x0 - 2:
                    space = 0.62 if net == group["well"] else WELL_SPACE
                    y_act = max(y_act, top_well + space + 0.31)
                if group["kind"] != "pmos" and group["x0"] < x1 and group["x1"] > x0:
                    y_act = max(y_act, top_well + 0.31 + 0.4)
        y_act = snap(y_act)
        for unit in units:
            unit.y = y_act
        wells_below = []
        for group in row:
            height = max(u.height for u in group["units"])
            group["y0"], group["y1"] = y_act, y_act + height
            if group["kind"] == "pmos":
                wells_below.append((group["x0"], group["x1"], group["well"], y_act + height + WELL_TOP))
        y = y_act + top + 0.45
    track_y.append([y + i * PITCH for i in range(levels[len(rows)][0])])
    return track_y


# DRAWING
def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    cell.shapes(layer).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via2(cell, lay, x, y):
    box(cell, lay["via2"], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def draw_unit(layout, cell, lay, unit):
    if unit.kind in ("ntap", "ptap"):
        box(cell, lay["activ"], unit.x, unit.y, unit.x + unit.width, unit.y + unit.height)
        box(cell, lay["m1"], unit.x + 0.10, unit.y, unit.x + 0.26, unit.y + unit.height)
        count = int((unit.height - 0.14 + 0.18) / 0.34)
        start = unit.y + (unit.height - (count * 0.34 - 0.18)) / 2
        for k in range(count):
            box(cell, lay["cont"], unit.x + 0.10, start + k * 0.34, unit.x + 0.26, start + k * 0.34 + 0.16)
        if unit.kind == "ptap":
            box(cell, lay["psd"], unit.x - 0.03, unit.y - 0.03, unit.x + unit.width + 0.03, unit.y + unit.height + 0.03)
        return
    pcell = layout.create_cell(unit.kind, "SG13_dev", unit.params)
    if unit.kind == "rppd" and unit.flat:
        trans = pya.DTrans(pya.DTrans.R90, unit.x + unit.length + 0.61, unit.y)
    elif unit.flip:
        trans = pya.DTrans(pya.DTrans.M90, unit.x + unit.width, unit.y)
    else:
        trans = pya.DTrans(unit.x, unit.y)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
    if unit.gate:
        left, right, centers, net = unit.gate
        top = unit.y + unit.height
        box(cell, lay["poly"], unit.x + left, top + 0.10, unit.x + right, top + 0.50)
        box(cell, lay["m1"], unit.x + left, top + 0.22, unit.x + right, top + 0.48)
        for c in centers:
            box(cell, lay["cont"], unit.x + c - 0.08, top + 0.27, unit.x + c + 0.08, top + 0.43)
        if unit.tie is not None:
            # a dummy's gate goes to its own source strip, so its well net needs no gate track
            x = unit.x + unit.tie
            box(cell, lay["m1"], x - 0.08, top - 0.10, x + 0.08, top + 0.48)
            box(cell, lay["m1"], min(x - 0.08, unit.x + left), top + 0.22, max(x + 0.08, unit.x + right), top + 0.48)


def strap(cell, lay, riser, reach, y):
    box(cell, lay["via3"], riser - 0.095, y - 0.095, riser + 0.095, y + 0.095)
    left, right = min(riser, reach) - 0.15, max(riser, reach) + 0.15
    if right - left < 0.6:
        left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
    box(cell, lay["m4"], left, y - 0.15, right, y + 0.15)


def draw(rows, risers, levels, track_y):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(CELL)
    lay = {name: layout.layer(*ln) for name, ln in LAYERS.items()}
    landings = {}
    for r, row in enumerate(rows):
        for group in row:
            for unit in group["units"]:
                draw_unit(layout, cell, lay, unit)
                for dx, side, net in unit.pins:
                    c = r + (side == "up")
                    level = levels[c][1][net][0]
                    y = track(track_y, rows, c, level)
                    x = unit.x + dx
                    if level < 0:
                        pass
                    elif side == "down":
                        start = unit.y - unit.bottom + 0.10
                        box(cell, lay["m1"], x - 0.08, start, x + 0.08, y - 0.10)
                    else:
                        start = unit.y + unit.height + (0.30 if unit.gate else unit.top - 0.10)
                        box(cell, lay["m1"], x - 0.08, start, x + 0.08, y + 0.10)
                    landings.setdefault((net, y), []).append(x)
            if group["kind"] == "pmos":
                box(cell, lay["nwell"], group["x0"] - 0.31, group["y0"] - 0.31, group["x1"] + 0.31, group["y1"] + WELL_TOP)

    # pins of one net that land on a track closer than a via pitch share one pad and via
    for (net, y), xs in landings.items():
        xs.sort()
        cluster = [xs[0]]
        for x in xs[1:] + [None]:
            if x is not None and x - cluster[-1] < 0.5:
                cluster.append(x)
                continue
            box(cell, lay["m1"], cluster[0] - 0.145, y - 0.105, cluster[-1] + 0.145, y + 0.105)
            box(cell, lay["via1"], cluster[0] - 0.095, y - 0.095, cluster[0] + 0.095, y + 0.095)
            cluster = [x]

    # TRACKS AND RISERS
    ends = {}
    for c, (count, placed) in enumerate(levels):
        for net, (level, x0, x1) in placed.items():
            y = track(track_y, rows, c, level)
            box(cell, lay["m2"], x0, y - 0.10, x1, y + 0.10)
            if net in risers:
                x = risers[net]
                via2(cell, lay, x, y)
                lo, hi = ends.get(net, (y, y))
                ends[net] = (min(lo, y), max(hi, y))
    caps = []
    for name, (top, bottom, w, l, row, x) in CAPS.items():
        unit = rows[row][0]["units"][0]
        y = snap(unit.y + unit.height / 2)
        caps.append((name, top, bottom, w, l, x, y))
        for net in (top, bottom):
            lo, hi = ends.get(net, (y, y))
            ends[net] = (min(lo, y - l / 4 - 0.3), max(hi, y + l / 4 + 0.3))
    for i, (name, top, bottom, w, l, x, y) in enumerate(caps):
        for other in caps[:i]:
            if abs(y - other[6]) < (l + other[4]) / 2 + 2.0 and abs(x - other[5]) < (w + other[3]) / 2 + 4.0:
                raise ValueError("capacitors %s and %s overlap" % (name, other[0]))
    for net, (lo, hi) in ends.items():
        x = risers[net]
        if hi - lo < 0.6:
            lo, hi = (lo + hi) / 2 - 0.3, (lo + hi) / 2 + 0.3
            ends[net] = (lo, hi)
        box(cell, lay["m3"], x - 0.10, lo - 0.145, x + 0.10, hi + 0.145)

    # CAPACITORS
    for name, top, bottom, w, l, x, y in caps:
        pcell = layout.create_cell("cmim", "SG13_dev", {"w": "%.3fu" % w, "l": "%.3fu" % l})
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x - w / 2, y - l / 2)))
        plate = (x - w / 2 - 0.6, y - l / 2 - 0.6, x + w / 2 + 0.6, y + l / 2 + 0.6)

        # bottom plate, from its riser on metal 4
        riser, level = risers[bottom], y - l / 4
        reach = min(max(riser, plate[0] + 0.3), plate[2] - 0.3)
        strap(cell, lay, riser, reach, level)
        box(cell, lay["via4"], reach - 0.095, level - 0.095, reach + 0.095, level + 0.095)

        # top plate, through a metal 5 island beside the bottom plate
        riser, level = risers[top], y + l / 4
        island = plate[2] + 0.65 + 0.31
        box(cell, lay["m5"], island - 0.31, level - 0.31, island + 0.31, level + 0.31)
        box(cell, lay["topvia1"], island - 0.21, level - 0.21, island + 0.21, level + 0.21)
        box(cell, lay["topmetal1"], x + w / 2 - 1.5, level - 0.82, island + 0.63, level + 0.82)
        strap(cell, lay, riser, island, level)
        box(cell, lay["via4"], island - 0.095, level - 0.095, island + 0.095, level + 0.095)

    # LABELS
    for net in PORTS:
        x, (lo, hi) = risers[net], ends[net]
        box(cell, lay["m3pin"], x - 0.10, hi - 0.145, x + 0.10, hi + 0.145)
        cell.shapes(lay["m3pin"]).insert(pya.DText(net, x, hi))
    for net in PROBES:
        if net not in risers:
            raise ValueError("a probed net needs a riser: " + net)
        x, (lo, hi) = risers[net], ends[net]
        cell.shapes(lay["m3text"]).insert(pya.DText(net, x, lo))
    return layout


rows = build_rows()
place_x(rows)
channels = collect(rows)
risers = allocate_risers(channels)
levels = assign_tracks(channels, risers)
track_y = place_y(rows, levels)
layout = draw(rows, risers, levels, track_y)
output = os.environ.get("LAYOUT_GDS", "build/layout/%s.gds" % CELL)
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
