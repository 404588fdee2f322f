"""Unit leg layout"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/tx_leg.gds"

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
         "via2": (29, 0), "m3": (30, 0), "psd": (14, 0), "nwell": (31, 0)}
PIN = {"m1": (8, 2), "m2": (10, 2)}

# Vertical plan, in um from the pad bus centre outwards
RES_L = 16.5
RES_START = 2.0
TAP = 0.42
TAP_GAP = 0.55
INNER_GAP = 0.75
ROW_GAP = 0.65
MIDDLE = 1.5
TRUNK = 2.0

# Slices: resistor width, pull-up and pull-down driver rows as (w, ng) per PCell
SLICES = {
    "base": (16, [(31.36, 32)] * 3, [(13.76, 32)] * 3),
    8: (4, [(7.84, 8)] * 3, [(3.44, 8)] * 3),
    4: (2, [(3.92, 4)] * 3, [(1.72, 4)] * 3),
    2: (1, [(1.96, 2)] * 3, [(0.86, 2)] * 3),
    1: (0.5, [(1.46, 2)] * 2, [(0.64, 2)] * 2),
}

# Pre-drivers as ("inv", inner, outer, input, output) or ("nand", pmos, nmos, inputs, output), each
# device as its (w, ng) in the netlist
PULL_UP = {
    "base": [("inv", (1.6, 1), (0.8, 1), "pu", "pub"),
             ("inv", (7.5, 6), (3.76, 4), "pub", "pubuf"),
             ("nand", (10, 8), (8, 4), ("pubuf", "vddq"), "pgbase")],
    8: [("nand", (2.5, 2), (2, 2), ("pubuf", "pcode3"), "pg8")],
    4: [("nand", (1.24, 2), (1, 2), ("pubuf", "pcode2"), "pg4")],
    2: [("nand", (0.62, 2), (0.6, 2), ("pubuf", "pcode1"), "pg2")],
    1: [("nand", (0.6, 2), (0.6, 2), ("pubuf", "pcode0"), "pg1")],
}
PULL_DOWN = {
    "base": [("inv", (0.8, 1), (1.6, 1), "pd", "pdb"),
             ("inv", (3, 2), (6, 4), "pdb", "pdbuf"),
             ("nand", (6, 4), (6, 4), ("pdbuf", "vddq"), "nnbase"),
             ("inv", (6, 4), (24, 12), "nnbase", "ngbase")],
    8: [("nand", (1.5, 2), (1.5, 2), ("pdbuf", "ncode3"), "nn8"), ("inv", (1.5, 2), (6, 4), "nn8", "ng8")],
    4: [("nand", (0.76, 2), (0.76, 2), ("pdbuf", "ncode2"), "nn4"), ("inv", (0.76, 2), (3, 2), "nn4", "ng4")],
    2: [("nand", (0.44, 2), (0.44, 2), ("pdbuf", "ncode1"), "nn2"), ("inv", (0.6, 2), (1.5, 2), "nn2", "ng2")],
    1: [("nand", (0.44, 2), (0.44, 2), ("pdbuf", "ncode0"), "nn1"), ("inv", (0.6, 2), (0.76, 2), "nn1", "ng1")],
}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tx_leg")
cells = {}


def box(name, x0, y0, x1, y1, layers=LAYER):
    shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layout.layer(*layers[name])).insert(shape)
    return shape


def label(metal, x0, y0, x1, y1, text):
    shape = box(metal, x0, y0, x1, y1, PIN)
    top.shapes(layout.layer(*PIN[metal])).insert(db.DText(text, db.DTrans(shape.center().x, shape.center().y)))


def vias(name, x0, y0, x1, y1, margin=0.06):
    pitch = 0.48
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = max(1, int((x1 - x0 - 2 * margin - 0.19) / pitch) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - 0.19) / pitch) + 1)
    left = (x0 + x1) / 2 - ((nx - 1) * pitch + 0.19) / 2
    bottom = (y0 + y1) / 2 - ((ny - 1) * pitch + 0.19) / 2
    for i in range(nx):
        for j in range(ny):
            box(name, left + i * pitch, bottom + j * pitch, left + i * pitch + 0.19, bottom + j * pitch + 0.19)


class Device:
    """A placed transistor PCell, with its diffusion strips and gates in absolute x."""

    def __init__(self, cell, x, u0):
        activ = cell.dbbox_per_layer(layout.layer(*LAYER["activ"]))
        self.h = activ.height()
        self.width = activ.width()
        self.x, self.u0, self.right = x, u0, x + activ.width()
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYER["poly"]))).merged()
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYER["m1"]))).merged()
        self.gates = sorted({(x + p.bbox().left * layout.dbu, x + p.bbox().right * layout.dbu) for p in poly.each()})
        self.strips = sorted({(x + m.bbox().left * layout.dbu, x + m.bbox().right * layout.dbu) for m in metal.each()})

    def cx(self, k):
        return sum(self.strips[k]) / 2


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def mos_cell(kind, w, ng):
    return pcell(kind, w=f"{w:g}u", l="0.13u", ng=ng)


class Half:
    """One side of the leg, drawn in u, the distance from the pad bus centre."""

    def __init__(self, sign, kinds, slices, groups):
        self.sign = sign
        self.inner_kind, self.outer_kind = kinds
        self.slices = slices
        self.groups = groups
        self.driver_kind = self.inner_kind
        self.rail_nets = ("vddq", "vss") if sign > 0 else ("vss", "vddq")

    def rect(self, name, x0, u0, x1, u1):
        return box(name, x0, self.sign * u0, x1, self.sign * u1)

    def place(self, cell, x, u0):
        device = Device(cell, x, u0)
        y = u0 if self.sign > 0 else -(u0 + device.h)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return device

    def via1(self, x, u, pad=True):
        self.rect("via1", x - 0.095, u - 0.095, x + 0.095, u + 0.095)
        if pad:
            self.rect("m1", x - 0.145, u - 0.16, x + 0.145, u + 0.16)

    def via2(self, x, u):
        self.rect("via2", x - 0.095, u - 0.095, x + 0.095, u + 0.095)

    def to(self, device, strips, u):
        for k in strips:
            x0, x1 = device.strips[k]
            self.rect("m1", x0, device.u0 + device.h / 2, x1, u)

    def strap(self, device, strips, reach=()):
        u = device.u0 + device.h / 2
        xs = [device.cx(k) for k in strips]
        for x in xs:
            self.via1(x, u)
        xs += list(reach)
        self.rect("m2", min(xs) - 0.145, u - 0.14, max(xs) + 0.145, u + 0.14)
        return u

    def gate(self, device, gates, x_contact, far):
        """Join gates with a poly bar on the given side and contact it at x_contact; return the pad's u."""
        edge = device.u0 + device.h if far else device.u0
        step = 1 if far else -1
        # Extend every finger to the bar, because narrow fingers end only 0.14 um past their diffusion
        for x0, x1 in gates:
            self.rect("poly", x0, edge, x1, edge + step * 0.3)
        left = min(gates[0][0], x_contact - 0.15)
        right = max(gates[-1][1], x_contact + 0.15)
        self.rect("poly", left, edge + step * 0.15, right, edge + step * 0.51)
        u = edge + step * 0.33
        self.rect("cont", x_contact - 0.08, u - 0.08, x_contact + 0.08, u + 0.08)
        self.rect("m1", x_contact - 0.21, u - 0.11, x_contact + 0.21, u + 0.11)
        return u

    def tap(self, u, net, x0, x1, rail):
        """Draw a tap row with its rail, which runs on to both trunks; rail is the metal's extent in u."""
        self.rect("activ", x0, u, x1, u + TAP)
        count = int((x1 - x0 - 0.3) / 0.36)
        start = (x0 + x1) / 2 - (count * 0.36 - 0.2) / 2
        for i in range(count):
            self.rect("cont", start + i * 0.36, u + 0.13, start + i * 0.36 + 0.16, u + 0.29)
        if net == "vss":
            self.rect("psd", x0 - 0.1, u - 0.1, x1 + 0.1, u + TAP + 0.1)
        self.rect("m1", self.trunk_left, rail[0], self.trunk_right, rail[1])
        trunk = self.trunk_left if net == "vddq" else self.trunk_right - TRUNK
        vias("via1", trunk, self.sign * rail[0], trunk + TRUNK, self.sign * rail[1])
        return trunk

    # Pre-driver groups
    def inverter(self, x, spec):
        _, inner_size, outer_size, net_in, _ = spec
        inner_cell = mos_cell(self.inner_kind, *inner_size)
        outer_cell = mos_cell(self.outer_kind, *outer_size)
        inner = self.place(inner_cell, x + 0.4, self.inner_edge - Device(inner_cell, 0, 0).h)
        outer = self.place(outer_cell, x + 0.4, self.outer_edge)
        self.to(inner, range(0, len(inner.strips), 2), self.rail_inner)
        self.to(outer, range(0, len(outer.strips), 2), self.rail_outer)
        link = min(inner.cx(1), outer.cx(1))
        u_inner = self.strap(inner, range(1, len(inner.strips), 2), [link])
        u_outer = self.strap(outer, range(1, len(outer.strips), 2), [link])
        self.rect("m2", link - 0.145, u_inner, link + 0.145, u_outer)
        pad_inner = self.gate(inner, inner.gates, x, True)
        pad_outer = self.gate(outer, outer.gates, x, False)
        self.rect("m1", x - 0.21, pad_inner, x + 0.21, pad_outer)
        return {"in": [(x, net_in)], "out": link, "inner": inner, "right": max(inner.right, outer.right)}

    def nand(self, x, spec):
        """Draw a NAND whose parallel pair and series pair each share one diffusion, a-input fingers first."""
        _, (pair_w, pair_fingers), (stack_w, fingers), (net_a, net_b), _ = spec
        pair_cell = mos_cell("pmos", 2 * pair_w, 2 * pair_fingers)
        stack_cell = mos_cell("nmos", 2 * stack_w, 2 * fingers)
        pair_inner = self.inner_kind == "pmos"
        pair_h, stack_h = Device(pair_cell, 0, 0).h, Device(stack_cell, 0, 0).h
        pair = self.place(pair_cell, x + 0.4, self.inner_edge - pair_h if pair_inner else self.outer_edge)
        stack = self.place(stack_cell, x + 0.4, self.outer_edge if pair_inner else self.inner_edge - stack_h)
        x_right = max(pair.right, stack.right) + 0.4
        rail_pair = self.rail_inner if pair_inner else self.rail_outer
        rail_stack = self.rail_outer if pair_inner else self.rail_inner

        # Wire the pair's even strips to its rail, the stack's even strips to the middle node, and the stack's
        # odd strips to the output under the a fingers and to the rail under the b fingers
        self.to(pair, range(0, len(pair.strips), 2), rail_pair)
        self.to(stack, range(fingers + 1, 2 * fingers, 2), rail_stack)
        middle = self.inner_edge + MIDDLE / 2
        self.to(stack, range(0, 2 * fingers + 1, 2), middle)
        self.rect("m1", stack.strips[0][0], middle - 0.11, stack.strips[-1][1], middle + 0.11)

        # Strap the outputs and link them
        link = stack.cx(1)
        u_pair = self.strap(pair, range(1, len(pair.strips), 2), [link])
        u_stack = self.strap(stack, range(1, fingers, 2), [link])
        self.rect("m2", link - 0.145, u_pair, link + 0.145, u_stack)

        # Contact input a on the left and b on the right
        half = len(pair.gates) // 2
        pads = {x: [], x_right: []}
        for device, gates, x_contact in ((pair, pair.gates[:half], x), (pair, pair.gates[half:], x_right),
                                         (stack, stack.gates[:fingers], x), (stack, stack.gates[fingers:], x_right)):
            far = (device is pair) == pair_inner
            pads[x_contact].append(self.gate(device, gates, x_contact, far))
        for x_contact, us in pads.items():
            self.rect("m1", x_contact - 0.21, min(us), x_contact + 0.21, max(us))
        if net_b == "vddq":
            self.rect("m1", x_right - 0.21, pads[x_right][0], x_right + 0.21, rail_pair)
            inputs = [(x, net_a)]
        else:
            inputs = [(x, net_a), (x_right, net_b)]
        return {"in": inputs, "out": link, "inner": pair if pair_inner else stack, "right": x_right + 0.15}

    def group_width(self, spec):
        if spec[0] == "inv":
            devices = [mos_cell(self.inner_kind, *spec[1]), mos_cell(self.outer_kind, *spec[2])]
            return 0.4 + max(Device(cell, 0, 0).width for cell in devices)
        pair = Device(mos_cell("pmos", 2 * spec[1][0], 2 * spec[1][1]), 0, 0).width
        stack = Device(mos_cell("nmos", 2 * spec[2][0], 2 * spec[2][1]), 0, 0).width
        return 0.95 + max(pair, stack)

    def heights(self):
        inner, outer = [], []
        for specs in self.groups.values():
            for spec in specs:
                if spec[0] == "inv":
                    inner.append(Device(mos_cell(self.inner_kind, *spec[1]), 0, 0).h)
                    outer.append(Device(mos_cell(self.outer_kind, *spec[2]), 0, 0).h)
                else:
                    pair = Device(mos_cell("pmos", 2 * spec[1][0], 2 * spec[1][1]), 0, 0).h
                    stack = Device(mos_cell("nmos", 2 * spec[2][0], 2 * spec[2][1]), 0, 0).h
                    inner.append(pair if self.inner_kind == "pmos" else stack)
                    outer.append(stack if self.inner_kind == "pmos" else pair)
        return max(inner), max(outer)

    def draw(self, columns, core, trunks):
        self.trunk_left, self.trunk_right = trunks
        driver_h = max(Device(mos_cell(self.driver_kind, *row), 0, 0).h
                       for _, pu, pd in self.slices.values() for row in (pu if self.sign > 0 else pd))

        # Stack the rows from the resistors outwards
        tap_u = RES_START + RES_L + 1.5
        rows = []
        for _ in range(3):
            rows.append(tap_u)
            tap_u += TAP + TAP_GAP + driver_h + ROW_GAP
        inner_h, outer_h = self.heights()
        self.rail_inner = tap_u + 0.38
        self.inner_edge = tap_u + TAP + INNER_GAP + inner_h
        self.outer_edge = self.inner_edge + MIDDLE
        outer_tap = self.outer_edge + outer_h + TAP_GAP
        self.rail_outer = outer_tap + 0.04
        self.edge = outer_tap + TAP + 0.4
        jog = tap_u + (TAP + INNER_GAP) / 2 + 0.2

        # Drivers' rails are as wide as the rows allow, because each carries a third of the leg's current
        for u in rows + [tap_u]:
            trunk = self.tap(u, self.rail_nets[0], *core, (u, u + 0.77))
        self.tap(outer_tap, self.rail_nets[1], *core, (outer_tap - 0.35, outer_tap + TAP))
        if self.sign > 0:
            self.rect("nwell", core[0] - 0.4, rows[0] - 0.4, core[1] + 0.4, self.inner_edge + MIDDLE / 2)
        else:
            self.rect("nwell", core[0] - 0.4, self.outer_edge - MIDDLE / 2, core[1] + 0.4, outer_tap + TAP + 0.4)

        bus_inputs, drops = [], []
        for name, x0 in columns:
            res_w, pu_rows, pd_rows = self.slices[name]
            driver_rows = pu_rows if self.sign > 0 else pd_rows
            driver = Device(mos_cell(self.driver_kind, *driver_rows[0]), x0 + 0.2, 0)
            spine = driver.right + 0.4

            # Place the resistor under the drivers' drain strips
            res_x = (driver.x + driver.right - res_w) / 2
            resistor = pcell("rppd", w=f"{res_w:g}u", l=f"{RES_L:g}u", b=0)
            y = RES_START if self.sign > 0 else -(RES_START + RES_L)
            top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(res_x, y)))
            head = RES_START + RES_L + 0.28

            # Draw the driver rows and their gate spine
            straps, pads = [], []
            for tap_row, size in zip(rows, driver_rows):
                device = self.place(mos_cell(self.driver_kind, *size), x0 + 0.2, tap_row + TAP + TAP_GAP)
                self.to(device, range(0, len(device.strips), 2), tap_row + 0.38)
                straps.append(self.strap(device, range(1, len(device.strips), 2)))
                pads.append(self.gate(device, device.gates, spine, True))
                self.via1(spine, pads[-1], pad=False)

            # Run drain spines down to the resistor head and join them along it
            drains = [driver.cx(k) for k in range(1, len(driver.strips), 2)]
            centre = res_x + res_w / 2
            inside = [x for x in drains if res_x + 0.2 <= x <= res_x + res_w - 0.2]
            spines = (inside[::2] if len(inside) > 4 else inside) or [min(drains, key=lambda x: abs(x - centre))]
            heads = spines if inside else [centre]
            for x in heads:
                self.via1(x, head)
            self.rect("m2", min(spines + heads) - 0.2, head - 0.15, max(spines + heads) + 0.2, head + 0.15)
            for x in spines:
                self.rect("m2", x - 0.2, head - 0.15, x + 0.2, straps[-1] + 0.14)
            drops.append(x0 + 0.05)
            drops += [(a + b) / 2 for a, b in zip(spines, spines[1:]) if b - a > 1.5]

            # Place the pre-drivers left to right, the last one driving the spine
            x = x0 + 0.15
            previous = None
            for spec in self.groups[name]:
                drawn = self.inverter(x, spec) if spec[0] == "inv" else self.nand(x, spec)
                for x_in, net in drawn["in"]:
                    if net in ("pubuf", "pdbuf"):
                        bus_inputs.append((x_in, True))
                    elif net in ("pu", "pd") or net.startswith(("pcode", "ncode")):
                        self.label_link(x_in, net)
                    else:
                        self.rect("m2", previous["out"] - 0.145, self.inner_edge + MIDDLE / 2 - 0.14,
                                  x_in + 0.145, self.inner_edge + MIDDLE / 2 + 0.14)
                        self.via1(x_in, self.inner_edge + MIDDLE / 2, pad=False)
                if spec[4] in ("pubuf", "pdbuf"):
                    bus_inputs.append((drawn["out"], False))
                previous = drawn
                x = drawn["right"] + 0.5
            out = previous["out"]
            self.rect("m2", out - 0.145, jog - 0.14, out + 0.145, previous["inner"].u0 + previous["inner"].h / 2)
            self.rect("m2", min(out, spine) - 0.145, jog - 0.14, max(out, spine) + 0.15, jog + 0.14)
            self.rect("m2", spine - 0.15, pads[0] - 0.15, spine + 0.15, jog + 0.14)

        # Double each driver rail in third metal, dropped to the rail between spines
        for u in rows:
            self.rect("m3", self.trunk_left, u, self.trunk_right, u + 0.77)
            vias("via2", trunk, self.sign * u, trunk + TRUNK, self.sign * (u + 0.77))
            for x in drops:
                self.via1(x, u + 0.385)
                self.via2(x, u + 0.385)
                self.rect("m2", x - 0.15, u + 0.135, x + 0.15, u + 0.635)

        # Route the buffered input bus in third metal
        middle = self.inner_edge + MIDDLE / 2
        for x, gate in bus_inputs:
            if gate:
                self.via1(x, middle, pad=False)
                self.rect("m2", x - 0.15, middle - 0.25, x + 0.15, middle + 0.25)
            self.via2(x, middle)
        xs = [x for x, _ in bus_inputs]
        self.rect("m3", min(xs) - 0.2, middle - 0.2, max(xs) + 0.2, middle + 0.2)

    def label_link(self, x, net):
        u = self.inner_edge + MIDDLE / 2
        y0, y1 = sorted((self.sign * (u - 0.2), self.sign * (u + 0.2)))
        label("m1", x - 0.13, y0, x + 0.13, y1, net)


def column_widths(halves):
    widths = []
    for name in SLICES:
        need = []
        for half in halves:
            rows = SLICES[name][1] if half.sign > 0 else SLICES[name][2]
            need.append(0.2 + Device(mos_cell(half.driver_kind, *rows[0]), 0, 0).width + 0.6)
            need.append(0.15 + sum(half.group_width(spec) + 0.5 for spec in half.groups[name]))
        widths.append(max(need + [SLICES[name][0] + 0.4]))
    return widths


def main():
    up = Half(1, ("pmos", "nmos"), SLICES, PULL_UP)
    down = Half(-1, ("nmos", "pmos"), SLICES, PULL_DOWN)

    # Size the columns, left to right
    widths = column_widths([up, down])
    trunk_left = 0.0
    x = trunk_left + TRUNK + 1.0
    columns = []
    for name, width in zip(SLICES, widths):
        columns.append((name, x))
        x += width + 0.6
    core = (trunk_left + TRUNK + 0.8, x - 0.4)
    trunk_right = x + 0.4 + TRUNK
    for half in (up, down):
        half.draw(columns, core, (trunk_left, trunk_right))

    # Draw the pad bus wide on three metals
    bus_y = RES_START - 0.13
    for metal in ("m1", "m2", "m3"):
        box(metal, core[0], -bus_y, core[1], bus_y)
    vias("via1", core[0], -bus_y, core[1], bus_y)
    vias("via2", core[0], -bus_y, core[1], bus_y)
    label("m2", core[0], -bus_y, core[1], bus_y, "pad")

    # Draw the supply trunks
    for x0, net in ((trunk_left, "vddq"), (trunk_right - TRUNK, "vss")):
        box("m2", x0, -down.edge, x0 + TRUNK, up.edge)
        label("m2", x0, -1.0, x0 + TRUNK, 1.0, net)

    # The vdd port joins nothing inside the leg, so it is a lone labelled pad beside the smallest resistor
    name, x0 = columns[-1]
    label("m2", x0 + 2.5, RES_START + 4.0, x0 + 3.5, RES_START + 6.0, "vdd")
    box("m2", x0 + 2.5, RES_START + 4.0, x0 + 3.5, RES_START + 6.0)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    area = top.dbbox()
    print(f"tx_leg: {area.width():.2f} x {area.height():.2f} um written to {GDS}")


def draw_picture(path):
    view = lay.LayoutView()
    view.load_layout(GDS, "sg13g2")
    view.load_layer_props(db.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 560, 720)
    print(f"tx_leg: picture written to {path}")


# Stop early where the kit's PCells are missing, which klayout would only report as a failed cell
if db.Library.library_by_name("SG13_dev") is None:
    print("tx_leg: no SG13_dev library; run klayout -zz -r with KLAYOUT_PATH at the kit's klayout folder", file=sys.stderr)
    sys.exit(1)
main()
if globals().get("picture"):
    draw_picture(globals()["picture"])
