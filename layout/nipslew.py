import klayout.db as db

from kit import (
    NWELL, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, MARGIN, STRIP, BAR_GAP, BAR, TAP_BAND, WELL_ENCLOSURE,
    WELL_HALO, ISO_GAP, ISO_OUTSIDE, ISO_INSIDE, PASSIVE_HALO, Part, shape, cuts, stack, pin, cover, mos, tap,
    well, isolated, floating_pair, cap, res, new_layout, save,
)

WIDTH = 31.0
# part boxes keep diffusion, taps and poly 1.5 um inside the side edges
LEFT = 1.3
RAIL = 2.0
STRAP = 0.4
PITCH = 0.6
TRUNK = 0.4

# vertical trunks on met3 (met1 risers under the capacitors): left x of each net's trunk
TRUNKS = {
    "out": 1.5, "vdd": 5.6, "vlimp": 7.0, "pd": 7.7, "npull": 8.4, "vabn": 9.1, "vabp": 9.8, "pu": 10.5,
    "pabrep": 11.2, "vbp": 11.9, "vcn": 12.6, "vcp": 13.3, "vsubn": 14.0, "vsubp": 14.7, "ru": 15.4, "rd": 16.1,
    "nx": 16.8, "psrc": 17.5, "nsrc": 18.2, "nm": 18.9, "pm": 19.6, "smallb": 20.3, "small": 21.0, "nswitch": 21.7,
    "iref": 22.4, "vbn": 23.1,
    "inn": 23.8, "vss": 24.5, "fb": 25.2, "fd": 25.9, "tn": 26.6, "fa": 27.3, "inp": 28.0, "tp": 28.7, "fc": 29.4,
}
DEEP_GAP = 4.1
LANE = (0.2, 1.1)
WIDE = {"vdd": 1.0, "out": 1.0}
# met3 trunks keep this far from a capacitor's plate
PLATE_SPACE = 1.25


def via1(cell, box):
    # the long side of the overlap takes the wider enclosure
    if box.width() >= box.height():
        cuts(cell, VIA1, box, 0.15, 0.17, 0.085, 0.055)
    else:
        cuts(cell, VIA1, box, 0.15, 0.17, 0.055, 0.085)


def strips(part, net):
    return [rect for rect in part.pins[net] if abs(rect.height() - BAR) > 1e-6]


def bars(part, net):
    return [rect for rect in part.pins[net] if abs(rect.height() - BAR) < 1e-6]


class Router:
    def __init__(self, cell):
        self.cell = cell
        self.landings = {}
        self.edges = []
        self.extents = {}
        self.plates = []

    def hook(self, net, rects, y, over=()):
        # a met2 strap at y over the net's met1 rects, and over the met2 boxes in over, to its trunk
        spans = [(rect.left, rect.right) for rect in list(rects) + list(over)]
        if net in TRUNKS:
            spans.append((TRUNKS[net], TRUNKS[net] + WIDE.get(net, TRUNK)))
            self.landings.setdefault(net, []).append(y)
        band = shape(self.cell, MET2, min(s[0] for s in spans), y, max(s[1] for s in spans), y + STRAP)
        for rect in rects:
            via1(self.cell, rect & band)
        return band

    def reach(self, net, y):
        # a riser that runs on into a met1 rail, with no strap
        self.extents.setdefault(net, []).append(y)

    def edge(self, net):
        self.landings.setdefault(net, []).append(0.0)
        self.edges.append(net)

    def plate(self, part, net):
        # a capacitor's keep-out for the met3 trunks, which pass under its plate on met2; the trunk
        # of the plate's own net runs into it on met3
        self.plates.append((part.box.enlarged(PLATE_SPACE - PASSIVE_HALO, PLATE_SPACE - PASSIVE_HALO), net))

    def finish(self, split):
        # trunks on met3 below split, met1 risers above it
        spans = []
        for net, ys in self.landings.items():
            x = TRUNKS[net]
            right = x + WIDE.get(net, TRUNK)
            low = [y for y in ys if y <= split]
            high = [y for y in ys if y >= split]
            if low:
                start, end = min(low), max(low) + STRAP
                for keep, own in sorted(self.plates, key=lambda plate: plate[0].bottom):
                    if own == net or keep.right <= x or right <= keep.left or end <= keep.bottom or keep.top <= start:
                        continue
                    if start > keep.bottom - STRAP or end < keep.top + STRAP or \
                            any(keep.bottom - STRAP < y < keep.top for y in low):
                        raise ValueError(f"trunk {net} ends under a capacitor")
                    spans.append((net, MET3, shape(self.cell, MET3, x, start, right, keep.bottom)))
                    shape(self.cell, MET2, x, keep.bottom - STRAP, right, keep.top + STRAP)
                    for y in (keep.bottom - STRAP, keep.top):
                        cuts(self.cell, VIA2, db.DBox(x, y, right, y + STRAP), 0.2, 0.2, 0.085, 0.085)
                    start = keep.top
                trunk = shape(self.cell, MET3, x, start, right, end)
                spans.append((net, MET3, trunk))
                for y in low:
                    if y > 0.0 or net not in self.edges:
                        cuts(self.cell, VIA2, db.DBox(x, y, right, y + STRAP), 0.2, 0.2, 0.085, 0.085)
                if net in self.edges:
                    pin(self.cell, net, db.DBox(x, 0.0, right, 1.0), MET3)
            if high:
                reach = self.extents.get(net, [])
                riser = shape(self.cell, MET1, x + 0.05, min(high + reach), right - 0.05, max(high + reach) + STRAP)
                spans.append((net, MET1, riser))
                for y in high:
                    via1(self.cell, db.DBox(x + 0.05, y, right - 0.05, y + STRAP))
        for i, (net, layer, box) in enumerate(spans):
            for other, second, rival in spans[i + 1:]:
                gap = 0.29 if layer == MET3 else 0.13
                if net != other and layer == second and box.enlarged(gap, gap).overlaps(rival):
                    raise ValueError(f"trunks {net} and {other} clash")


def column(cell, x, y, kind, w, l, source, gate, drain):
    # one finger turned on its side: source strip at the bottom, drain strip at the top, gate bar on the left
    sub = cell.layout().create_cell("column")
    part = mos(sub, 0, 0, kind, w, l, [source, drain], [gate])
    width = part.box.height()
    cell.insert(db.DCellInstArray(sub.cell_index(), db.DCplxTrans(1, 90, False, x + width, y)))
    inner = x + MARGIN + BAR + BAR_GAP
    return Part(db.DBox(x, y, x + width, y + part.box.width())), \
        db.DBox(inner, y + MARGIN, inner + w, y + MARGIN + STRIP), \
        db.DBox(inner, y + MARGIN + STRIP + l, inner + w, y + MARGIN + 2 * STRIP + l), \
        db.DBox(x + MARGIN, y + MARGIN + STRIP, x + MARGIN + BAR, y + MARGIN + STRIP + l)


def band(cell, route, x, floor, kind, columns, top, bottom=()):
    # long devices turned on their side, on a tap floor; the nets in top get straps across the band
    # from the drain strips down, those in bottom from the source strips up
    supply = "vss" if kind == "n" else "vdd"
    base = floor.box.top
    placed = []
    for w, l, source, gate, drain in columns:
        part, low, high, bar = column(cell, x, base, kind, w, l, source, gate, drain)
        placed.append((low, high, bar, source, gate, drain))
        x = part.box.right
        if source == supply:
            shape(cell, MET1, low.left, floor.pins[supply][0].top - 0.1, low.left + STRIP, low.bottom + 0.1)
        if drain == gate:
            shape(cell, MET1, bar.left, bar.top - 0.3, high.left + STRIP, high.top)
    length = max(l for w, l, source, gate, drain in columns)
    for k, net in enumerate(top):
        level = base + MARGIN + STRIP + length + STRIP / 2 - STRAP / 2 - k * PITCH
        rects = []
        for low, high, bar, source, gate, drain in placed:
            if drain == net and drain != gate:
                rects.append(line(cell, high, level, high.top))
            if gate == net:
                if not (bar.bottom <= level and level + STRAP <= bar.top):
                    raise ValueError(f"{net} strap misses its gate bar")
                rects.append(bar)
        route.hook(net, rects, level)
    for k, net in enumerate(bottom):
        level = base + MARGIN + STRIP / 2 - STRAP / 2 + k * PITCH
        route.hook(net, [line(cell, low, low.bottom, level + STRAP) for low, high, bar, source, gate, drain in placed
                         if source == net], level)
    return base + length + 2 * (MARGIN + STRIP)


def floor(cell, route, x, y, width, kind, net):
    # a supply tap strip across a band, landed on the net's trunk
    part = tap(cell, x, y, width, kind, net)
    metal = part.pins[net][0]
    route.hook(net, [near(metal, net)], metal.bottom - 0.055)
    return part


def near(rect, net):
    # the metre of a horizontal tap or rail nearest the net's trunk
    x = min(max(TRUNKS[net] - 0.5, rect.left), rect.right - 1.0)
    return db.DBox(x, rect.bottom, x + 1.0, rect.top)


def line(cell, strip, bottom, top):
    # a met1 line down the middle of a turned finger, from its strip to a strap
    middle = strip.center().x
    return shape(cell, MET1, middle - 0.15, min(bottom, strip.bottom), middle + 0.15, max(top, strip.top))


def levels(route, parts, nets, y, pitch=PITCH):
    # one strap a net over the strips of the parts, from y by pitch
    for k, net in enumerate(nets):
        if net is None:
            continue
        level = y + k * pitch
        rects = [rect for part in parts if net in part.pins for rect in strips(part, net)]
        for rect in rects:
            if not (rect.bottom + 0.05 <= level and level + STRAP <= rect.top - 0.05):
                raise ValueError(f"{net} strap at {level:.2f} misses a strip")
        route.hook(net, rects, level)


def bar_strap(route, parts, net):
    heads = [rect for part in parts for rect in bars(part, net)]
    return route.hook(net, heads, heads[0].center().y - STRAP / 2)


def diode(cell, part, net):
    # drain strips into their gate bar; an end strip meets the bar from the side
    bar = bars(part, net)[0]
    for strip in strips(part, net):
        if bar.bottom > strip.top:
            shape(cell, MET1, strip.left, strip.top - 0.3, strip.right, bar.top)
        else:
            shape(cell, MET1, strip.left, bar.bottom, strip.right, strip.bottom + 0.3)
        if strip.left >= bar.right:
            shape(cell, MET1, bar.right - 0.3, bar.bottom, strip.right, bar.top)
        elif strip.right <= bar.left:
            shape(cell, MET1, strip.left, bar.bottom, bar.left + 0.3, bar.top)


def stub(cell, part, net, metal):
    # source strips down (or up) into a supply tap
    for strip in strips(part, net):
        if metal.top < strip.bottom:
            shape(cell, MET1, strip.left, metal.top - 0.1, strip.right, strip.bottom + 0.1)
        else:
            shape(cell, MET1, strip.left, strip.top - 0.1, strip.right, metal.bottom + 0.1)


def draw_nipslew(layout):
    top = layout.create_cell("nipslew")
    route = Router(top)

    # supply rails along the bottom edge
    vss = shape(top, MET1, 0.0, 0.0, WIDTH, RAIL)
    vdd = shape(top, MET1, 0.0, RAIL + 0.3, WIDTH, 2 * RAIL + 0.3)
    pin(top, "vss", vss)
    pin(top, "vdd", vdd)
    route.hook("vss", [near(vss, "vss")], 0.8)
    power = route.hook("vdd", [near(vdd, "vdd")], vdd.bottom + 0.8)

    y = draw_drivers(top, route, power.top)
    y = draw_mirror(top, route, y)
    y, rb, deep = draw_floating(top, route, y)
    y = draw_cascodes(top, route, y)
    y, resistors_top = draw_upper(top, route, y, deep)

    # the risers under the capacitors turn into trunks below them
    split = y + 0.05
    for net in ("inn", "vss", "tn", "tp", "fb", "fd", "fa", "fc"):
        route.hook(net, [], split)
    height, czb, czt = draw_pairs(top, route, y)
    draw_resistors(top, route, rb, resistors_top, czb, czt)
    for net in ("out", "inn", "small", "iref"):
        route.edge(net)
    route.finish(split)
    top.flatten(-1, True)
    cover(top)
    return top


def draw_drivers(cell, route, y):
    # snubber capacitor over the rail landings, its bottom plate on the vss trunk; the plate
    # starts high enough that the met2 under it clears the vdd strap at y
    snubber = cap(cell, -0.4, y + 0.25 + STRAP + PLATE_SPACE - PASSIVE_HALO, 24, 62, "sn", "vss")
    route.plate(snubber, "vss")
    # the vdd tap's strap sits clear of the end of the vdd trunk's met2 run under the plate
    y = snubber.box.top + PLATE_SPACE - PASSIVE_HALO + 3 * STRAP

    # pmos driver and its sense finger in a vdd well tapped above the capacitor
    ntap = floor(cell, route, 1.65, y - TAP_BAND + MARGIN, 24.27, "n", "vdd")
    pdrv = mos(cell, 1.65, ntap.box.top, "p", 2, 0.8, ["vdd", "out"] * 10 + ["vdd"], ["pu"] * 20)
    psense = mos(cell, pdrv.box.right, ntap.box.top, "p", 2, 0.8, ["psrc", "ru"], ["pu"])
    stub(cell, pdrv, "vdd", ntap.pins["vdd"][0])
    shape(cell, NWELL, ntap.box.left - WELL_ENCLOSURE, ntap.box.bottom - WELL_ENCLOSURE,
          psense.box.right + WELL_ENCLOSURE, pdrv.box.top + WELL_ENCLOSURE)

    # snubber resistor beside the driver, its out end on the driver's out strap
    resistor = res(cell, snubber.box.right, pdrv.box.bottom - 8.0, 5.3, "sn", "out")
    levels(route, [pdrv, psense, resistor], ["out", "ru", "psrc"], strips(pdrv, "out")[0].bottom + 0.05, 0.75)
    bar_strap(route, [pdrv, psense], "pu")

    # sn from the plate's landing up to the resistor on met4
    land, end = snubber.pins["sn"][0], resistor.pins["sn"][0]
    stack(cell, end, 1, 4)
    shape(cell, MET4, land.left, land.bottom, land.right, end.top)
    shape(cell, MET4, land.left, end.bottom, end.right, end.top)

    # nmos driver, two rows of 20 around a shared strap zone
    nets = ["vss", "out"] * 10 + ["vss"]
    bottom = pdrv.box.top + WELL_ENCLOSURE + WELL_HALO - MARGIN - BAR - BAR_GAP
    lower = mos(cell, LEFT, bottom, "n", 1, 1, nets, ["pd"] * 20, below=("pd",), reach=0.6)
    upper = mos(cell, LEFT, lower.box.top, "n", 1, 1, nets, ["pd"] * 20, reach=0.6)
    columns = {}
    for net in ("vss", "out"):
        for low, high in zip(strips(lower, net), strips(upper, net)):
            shape(cell, MET1, low.left, low.top - 0.1, low.right, high.bottom + 0.1)
            columns.setdefault(net, []).append(db.DBox(low.left, low.bottom, low.right, high.top))
    zone = strips(lower, "vss")[0].top
    route.hook("out", columns["out"], zone - 0.5)
    route.hook("vss", columns["vss"], zone + 0.2)
    bar_strap(route, [lower], "pd")
    bar_strap(route, [upper], "pd")
    return floor(cell, route, LEFT, upper.box.top, lower.box.width(), "p", "vss").box.top


def draw_mirror(cell, route, y):
    # bottom mirror in two rows, common centroid, with the boost's nmos limiter and sense finger
    a = mos(cell, LEFT, y, "n", 1.5, 8, ["fc", "vss", "fd"], ["nm", "nm"], below=("nm",), reach=1.3)
    limit = mos(cell, a.box.right + 0.6, y, "n", 1, 1, ["vss", "nsrc", "vss"], ["iref", "iref"], below=("iref",),
                reach=1.3)
    b = mos(cell, LEFT, a.box.top, "n", 1.5, 8, ["fd", "vss", "fc"], ["nm", "nm"], reach=1.3)
    sense = mos(cell, b.box.right + 0.6, b.box.bottom, "n", 1, 1, ["nsrc", "rd"], ["pd"], below=("pd",), reach=1.3)
    low, high = strips(a, "vss")[0], strips(b, "vss")[0]
    shape(cell, MET1, low.left, low.top - 0.1, low.right, high.bottom + 0.1)
    levels(route, [a, limit], ["nsrc", "fc", "vss", "fd"], strips(a, "fc")[0].bottom + 0.1)
    levels(route, [b, sense], ["fc", "nsrc", "rd", "fd"], b.box.bottom + 0.71)
    bar_strap(route, [a], "nm")
    bar_strap(route, [b], "nm")
    bar_strap(route, [limit], "iref")
    bar_strap(route, [sense], "pd")
    return max(b.box.top, sense.box.top)


def draw_floating(cell, route, y):
    # the class-ab pair and the summing stage's floating source, each nmos in its own p-well
    rb = y + WELL_HALO
    ab = floating_pair(cell, 5.7, rb, "pd", "pu", 4, 1)
    fl = floating_pair(cell, ab.well.box.right - WELL_HALO + DEEP_GAP, rb, "nm", "pm", 2, 2)
    # each nmos source joins its well tap; the vabn bars rise to a strap over both rings
    sources, tabs = {}, []
    for pair, low in ((ab, "pd"), (fl, "nm")):
        strip, metal = pair.nmos.pins[low][0], pair.tap.pins[low][0]
        sources[low] = shape(cell, MET1, strip.left, metal.bottom, strip.right, strip.top)
        bar = pair.nmos.pins["vabn"][0]
        tabs.append(shape(cell, MET1, bar.left, bar.top - 0.1, bar.left + BAR, rb + 7.4))
    route.hook("pd", [sources["pd"], ab.pmos.pins["pd"][0]], rb + 2.0)
    route.hook("nm", [sources["nm"]] + strips(fl.pmos, "nm"), rb + 2.6)
    route.hook("pu", [ab.top], ab.top.bottom - 0.055)
    route.hook("pm", [fl.top], fl.top.bottom - 0.055)
    route.hook("vabp", bars(ab.pmos, "vabp"), bars(ab.pmos, "vabp")[0].bottom - 0.035)
    route.hook("vabp", bars(fl.pmos, "vabp"), bars(fl.pmos, "vabp")[0].bottom - 0.035)
    route.hook("vabn", tabs, rb + 6.95)
    return max(ab.iso.top, fl.iso.top), rb, max(ab.deep.top, fl.deep.top)


def draw_cascodes(cell, route, y):
    # boost mirrors and the mode inverter's nmos above a tap, then the bottom cascodes
    ptap = floor(cell, route, 5.7, y + 0.3, 24.0, "p", "vss")
    boost = mos(cell, 5.7, ptap.box.top, "n", 1, 2, ["vss", "ru", "vss", "rd", "vss", "nx", "vss", "tn", "vss"],
                ["ru"] * 4 + ["nx"] * 4, reach=2.0)
    inverter = mos(cell, boost.box.right, ptap.box.top, "n", 1, 0.5, ["smallb", "vss"], ["small"], reach=2.0)
    for part in (boost, inverter):
        stub(cell, part, "vss", ptap.pins["vss"][0])
    diode(cell, boost, "ru")
    diode(cell, boost, "nx")
    levels(route, [boost, inverter], ["ru", "rd", "nx", "tn", "smallb"], strips(boost, "rd")[0].bottom + 0.05)
    bar_strap(route, [inverter], "small")

    casa = mos(cell, 5.7, boost.box.top, "n", 2, 1, ["nm", "fc", "nm", "fc", "nm"], ["vcn"] * 4, reach=0.8)
    casb = mos(cell, casa.box.right, boost.box.top, "n", 2, 1, ["pd", "fd", "pd", "fd", "pd"], ["vcn"] * 4, reach=0.8)
    levels(route, [casa, casb], ["nm", "fc", "pd", "fd"], strips(casa, "nm")[0].bottom + 0.05)
    bar_strap(route, [casa, casb], "vcn")
    return casa.box.top


def draw_upper(cell, route, y, deep):
    # cascodes, boost mirror, limiter, mode switch and subtraction in one vdd well with the top sources
    well_bottom = max(y + 0.12, deep + 4.5)
    x0 = 5.85
    t0 = floor(cell, route, x0, well_bottom + WELL_ENCLOSURE, 23.5, "n", "vdd")
    casa = mos(cell, x0, t0.box.top, "p", 2, 1, ["pm", "fa", "pm", "fa", "pm"], ["vcp"] * 4, reach=0.9)
    casb = mos(cell, casa.box.right, t0.box.top, "p", 2, 1, ["pu", "fb", "pu", "fb", "pu"], ["vcp"] * 4, reach=0.9)
    rep = mos(cell, casb.box.right, t0.box.top, "p", 2, 0.8, ["vdd", "pabrep"], ["pabrep"], reach=0.9)
    stub(cell, rep, "vdd", t0.pins["vdd"][0])
    diode(cell, rep, "pabrep")
    levels(route, [casa, casb, rep], ["pm", "fa", "pu", "fb", "pabrep"], strips(casa, "pm")[0].bottom + 0.05)
    bar_strap(route, [casa, casb], "vcp")

    y = casa.box.top
    limit = mos(cell, x0, y, "p", 1, 1, ["vdd", "psrc", "vdd"], ["vlimp"] * 2, below=("vlimp",), reach=0.3)
    mirror = []
    x = limit.box.right
    for nets in (["tp", "vdd", "rd"], ["nx", "vdd"]):
        mirror.append(mos(cell, x, y, "p", 4, 2, nets, ["rd"] * (len(nets) - 1)))
        x = mirror[-1].box.right
    # the diode's drain is the part's end strip, so it meets its gate bar from the side
    diode(cell, mirror[0], "rd")
    levels(route, [limit] + mirror, ["tp", "psrc", "vdd", "nx"], strips(mirror[0], "tp")[0].bottom + 0.05)
    bar_strap(route, mirror, "rd")
    bar_strap(route, [limit], "vlimp")

    # boost copies into the top folding nodes: each row holds one series chain of four fingers from
    # vdd to fa and one to fb, the sides swapped in the middle rows
    y = floor(cell, route, x0, mirror[0].box.top, 23.5, "n", "vdd").box.top
    for row, (left, right) in enumerate((("fa", "fb"), ("fb", "fa"), ("fb", "fa"), ("fa", "fb"))):
        links = lambda net: [f"{net}{row}s{k}" for k in range(3)]
        nets = [left] + links(left) + ["vdd"] + links(right)[::-1] + [right]
        copies = mos(cell, x0, y, "p", 4.5, 2, nets, ["rd"] * 8, below=("rd",) if row % 2 else ())
        levels(route, [copies], [left, "vdd", right], strips(copies, "vdd")[0].bottom + 0.7)
        bar_strap(route, [copies], "rd")
        y = copies.box.top

    t1 = floor(cell, route, x0, y, 23.5, "n", "vdd")
    inv = mos(cell, x0, t1.box.top, "p", 1, 0.5, ["vdd", "smallb"], ["small"], below=("small",), reach=1.0)
    sub1 = mos(cell, inv.box.right, t1.box.top, "p", 1, 20, ["vdd", "rd"], ["vsubp"], reach=1.0)
    stub(cell, sub1, "vdd", t1.pins["vdd"][0])
    levels(route, [inv, sub1], ["rd", "smallb"], strips(inv, "smallb")[0].bottom + 0.05)
    bar_strap(route, [inv], "small")
    bar_strap(route, [sub1], "vsubp")

    t2 = floor(cell, route, x0, sub1.box.top, 23.5, "n", "vdd")
    stub(cell, inv, "vdd", t2.pins["vdd"][0])
    switch = mos(cell, x0, t2.box.top, "p", 2, 0.5, ["vbp", "nswitch"], ["smallb"], below=("smallb",), reach=1.0)
    sub2 = mos(cell, switch.box.right, t2.box.top, "p", 1, 20, ["vdd", "rd"], ["vsubp"], reach=2.0)
    stub(cell, sub2, "vdd", t2.pins["vdd"][0])
    levels(route, [switch, sub2], ["vbp", "nswitch", "rd"], strips(switch, "vbp")[0].bottom + 0.05)
    bar_strap(route, [switch], "smallb")
    bar_strap(route, [sub2], "vsubp")

    # top sources, then the tails and the bias pmos, on taps they share
    unit = lambda source, gate, drain, w=1, l=20: (w, l, source, gate, drain)
    t3 = floor(cell, route, x0, sub2.box.top, 23.5, "n", "vdd")
    tops = [unit("vdd", "vbp", net) for net in ("fa", "fb", "fb", "fa", "fa", "fb", "fb", "fa", "fa", "fb")]
    roof = band(cell, route, 29.35 - 22.1, t3, "p", tops, ["fa", "fb", "vbp"])
    shape(cell, NWELL, x0 - WELL_ENCLOSURE, well_bottom, 29.5, roof)
    t4 = floor(cell, route, 2.83, roof, 26.52, "n", "vdd")
    b2 = [unit("vdd", "vsubp", "vsubp"), unit("vdd", "vcp", "vcp", l=16), unit("vdd", "vlimp", "vlimp"),
          unit("vdd", "vbp", "vabn"), unit("vdd", "vbp", "vcn"), unit("vdd", "vbp", "vsubn"), unit("vdd", "vbp", "vbn"),
          unit("vdd", "vbp", "tp"), unit("vdd", "vbp", "tp"), unit("vdd", "vbp", "vbp"), unit("vdd", "vbp", "tp"),
          unit("vdd", "vbp", "tp")]
    roof = band(cell, route, 2.83, t4, "p", b2, ["tp", "vabn", "vcn", "vsubn", "vbn", "vbp", "vlimp", "vsubp", "vcp"])
    t5 = floor(cell, route, 2.83, roof, 26.52, "n", "vdd")
    shape(cell, NWELL, 2.68, t4.box.bottom - WELL_ENCLOSURE, 29.5, t5.box.top + WELL_ENCLOSURE)
    resistors_top = t4.box.bottom - WELL_ENCLOSURE

    # bias nmos, the control replica, the n tail with the steering pair and subtraction
    t6 = floor(cell, route, 6.55, t5.box.top + WELL_ENCLOSURE + 0.3, 23.15, "p", "vss")
    b4 = [unit("vss", "vcn", "vcn", w=0.5), unit("vss", "vsubn", "vsubn"), unit("vss", "iref", "vlimp"),
          unit("vss", "iref", "vbp"), unit("vss", "iref", "iref"), unit("vss", "iref", "iref"),
          unit("vss", "iref", "iref"), unit("vss", "iref", "iref"), unit("vss", "iref", "nswitch", w=1.5),
          unit("vss", "iref", "npull", w=0.42), unit("npull", "iref", "small", w=0.42)]
    roof = band(cell, route, 6.55, t6, "n", b4, ["vbp", "iref", "nswitch", "npull", "small", "vlimp", "vsubn", "vcn"],
                ["npull"])
    t7 = floor(cell, route, 6.55, roof, 23.15, "p", "vss")
    y = draw_replica(cell, route, t7.box.top + 0.4)
    t8 = floor(cell, route, 3.18, y + 0.3, 26.52, "p", "vss")
    b1 = [unit("vss", "vbn", "vabp"), unit("vss", "vbn", "vcp"), unit("vss", "vbn", "vsubp"),
          unit("vss", "vbn", "vbn"), unit("vss", "vbn", "tn"), unit("vss", "vbn", "tn"),
          unit("tn", "vabn", "fa"), unit("tn", "vabn", "fb"), unit("vss", "vbn", "tn"),
          unit("vss", "vbn", "tn"), unit("vss", "vsubn", "ru"), unit("vss", "vsubn", "ru")]
    roof = band(cell, route, 3.18, t8, "n", b1,
                ["tn", "fa", "fb", "ru", "vabp", "vcp", "vsubp", "vbn", "vabn", "vsubn"], ["tn"])
    t9 = floor(cell, route, 3.18, roof, 26.52, "p", "vss")
    return t9.box.top, resistors_top


def draw_replica(cell, route, y):
    # the n control replica in its own p-well at nabrep, whose deep n-well ring joins the p
    # replica's well, and the driver replica beside it
    ring_left = 3.0
    inner = ISO_OUTSIDE + ISO_INSIDE + ISO_GAP
    ptap = tap(cell, ring_left + inner, y + inner, 1.98, "p", "nabrep")
    nctl = mos(cell, ptap.box.left, ptap.box.top, "n", 2, 1, ["vabn", "nabrep"], ["vabn"])
    deep, iso = isolated(cell, nctl.box + ptap.box)
    pctl = mos(cell, iso.right - 1.0 + WELL_ENCLOSURE + TAP_BAND, y + WELL_ENCLOSURE + TAP_BAND, "p", 2, 1,
               ["pabrep", "vabp", "pabrep"], ["vabp"] * 2)
    pwell = well(cell, pctl.box, "pabrep")
    nrep = mos(cell, pwell.box.right, y + 3.2, "n", 1, 1, ["nabrep", "vss"], ["nabrep"])
    diode(cell, nctl, "vabn")
    diode(cell, pctl, "vabp")
    diode(cell, nrep, "nabrep")
    strip, metal = nctl.pins["nabrep"][0], ptap.pins["nabrep"][0]
    shape(cell, MET1, strip.left, metal.bottom, strip.right, strip.bottom)
    strip, metal = strips(pctl, "pabrep")[0], pwell.pins["pabrep"][0]
    shape(cell, MET1, strip.left, metal.bottom, strip.right, strip.bottom)
    route.hook("vabp", strips(pctl, "vabp"), y + 2.0)
    route.hook("pabrep", strips(pctl, "pabrep"), y + 2.6)
    route.hook("vabn", strips(nctl, "vabn"), y + 3.15)
    route.hook("nabrep", [strips(nctl, "nabrep")[0], strips(nrep, "nabrep")[0]], y + 3.8)
    route.hook("vss", strips(nrep, "vss"), y + 3.8)
    return iso.top


def draw_resistors(cell, route, rb, ceiling, czb, czt):
    # lead resistors along the left edge, out at their lower ends
    bottom = res(cell, 3.49, rb - 0.6, 45, "out", "czb")
    top = res(cell, LEFT, rb + 2.4, 45, "out", "czt")
    if top.box.top > ceiling - 0.3:
        raise ValueError("the lead resistors reach into the bands")
    for part in (bottom, top):
        end = part.pins["out"][0]
        route.hook("out", [end], end.center().y - STRAP / 2)

    end = bottom.pins["czb"][0]
    stack(cell, end, 1, 3)
    shape(cell, MET3, czb.left, end.bottom, end.right, end.top)
    shape(cell, MET3, czb.left, end.bottom, czb.right, czb.top)
    end = top.pins["czt"][0]
    stack(cell, end, 1, 4)
    shape(cell, MET4, LANE[0], end.bottom, end.right, end.top)
    shape(cell, MET4, LANE[0], end.bottom, LANE[1], czt.bottom + 1.0)


def draw_pairs(cell, route, y):
    # both input pairs under the miller capacitors, each a two-row common-centroid quad, the
    # capacitors' top-plate landings level with a drain strap of their pair
    p_low = mos(cell, 1.65, y + 1.14, "p", 10, 5, ["tp", "fc", "tp", "fd", "tp"], ["inn", "inn", "inp", "inp"],
                below=("inp",))
    p_high = mos(cell, 1.65, p_low.box.top, "p", 10, 5, ["tp", "fd", "tp", "fc", "tp"], ["inp", "inp", "inn", "inn"],
                 below=("inp",))
    tail_tap = tap(cell, 1.65, p_low.box.bottom - TAP_BAND, p_low.box.width(), "n", "tp")
    tail_lid = tap(cell, 1.65, p_high.box.top, p_low.box.width(), "n", "tp")
    shape(cell, NWELL, 1.5, tail_tap.box.bottom - WELL_ENCLOSURE, 23.65, tail_lid.box.top + WELL_ENCLOSURE)
    n_bottom = p_high.box.bottom + 25.48 - 11.76
    ground = tap(cell, LEFT, n_bottom - TAP_BAND, 21.85, "p", "vss")
    n_low = mos(cell, LEFT, n_bottom, "n", 10, 5, ["tn", "fa", "tn", "fb", "tn"], ["inn", "inn", "inp", "inp"],
                below=("inp",))
    n_high = mos(cell, LEFT, n_low.box.top, "n", 10, 5, ["tn", "fb", "tn", "fa", "tn"], ["inp", "inp", "inn", "inn"],
                 below=("inp",))
    lid = tap(cell, LEFT, n_high.box.top + 0.35, 21.85, "p", "vss")
    rail = shape(cell, MET1, 0.0, n_high.box.top + 0.55, WIDTH, n_high.box.top + 0.55 + RAIL)
    pin(cell, "vss", rail)

    lower = cap(cell, -0.4, p_high.box.bottom + 0.8 - 12.24, 24, 24, "fd", "czb")
    upper = cap(cell, -0.4, lower.box.top, 24, 24, "fb", "czt")

    for part, nets in ((p_low, ("tp", "fc", "fd")), (n_low, ("tn", "fa", "fb"))):
        for k, net in enumerate(nets):
            route.hook(net, strips(part, net), part.box.bottom + 3.0 + k * PITCH)
    route.hook("fd", strips(p_high, "fd"), p_high.box.bottom + 0.95, lower.pins["fd"])
    route.hook("fb", strips(n_high, "fb"), n_high.box.bottom + 0.95, upper.pins["fb"])
    for part, (one, two) in ((p_high, ("tp", "fc")), (n_high, ("tn", "fa"))):
        route.hook(one, strips(part, one), part.box.bottom + 3.0)
        route.hook(two, strips(part, two), part.box.bottom + 3.6)
    for part in (p_low, p_high, n_low, n_high):
        bar_strap(route, [part], "inp")
        bar_strap(route, [part], "inn")
    for metal in (tail_tap.pins["tp"][0], tail_lid.pins["tp"][0]):
        route.hook("tp", [near(metal, "tp")], metal.bottom - 0.055)
    route.hook("vss", [near(ground.pins["vss"][0], "vss")], ground.pins["vss"][0].bottom - 0.055)
    route.reach("vss", rail.bottom + 0.5)
    shape(cell, MET1, lid.pins["vss"][0].left, lid.pins["vss"][0].bottom, lid.pins["vss"][0].right, rail.bottom + 0.1)

    # inp leaves at the top edge beside the risers
    x = TRUNKS["inp"]
    high = bars(n_high, "inp")[0].center().y - STRAP / 2
    shape(cell, MET2, x, high, x + TRUNK, rail.top)
    pin(cell, "inp", db.DBox(x, rail.top - 1.0, x + TRUNK, rail.top), MET2)

    # resistor ends down the left edge: czb on met3, czt on met4 0.4 um clear of the wide top plates
    pad = upper.pins["czt"][0]
    drop = pad & db.DBox(LANE[0], pad.bottom, LANE[1], pad.bottom + 1.0)
    if not drop.empty():
        cuts(cell, VIA3, drop, 0.2, 0.2, 0.09, 0.09)
    shape(cell, MET4, LANE[0], pad.bottom, max(LANE[1], pad.left + 0.5), pad.bottom + 1.0)
    return rail.top, lower.pins["czb"][0], pad


def main():
    layout = new_layout()
    save(layout, draw_nipslew(layout), "nipslew")


if __name__ == "__main__":
    main()
