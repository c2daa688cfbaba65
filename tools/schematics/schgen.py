#!/usr/bin/env python3
# ==========================================================================
#  schgen.py -- xschem schematics with drawn wires from device lists
# ==========================================================================
"""Write xschem schematics with drawn wires from a device list.

Devices sit in two rows, P devices above and N devices below, and every net
runs on its own horizontal track in the channel between the rows. Each pin
reaches its track through a short stub and a vertical lane of its own, so
every join is an endpoint on an endpoint and no lane passes a foreign pin.
"""
import os
import re
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem"
PROJECT = Path(__file__).resolve().parents[2]

PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)")


def symbol_pins(path):
    pins = []
    for line in Path(path).read_text().splitlines():
        found = PIN_BOX.match(line)
        if found:
            x1, y1, x2, y2 = map(float, found.groups()[:4])
            pins.append((found[5], round((x1 + x2) / 2), round((y1 + y2) / 2)))
    return pins


KIND = {
    "nmos": ("sg13g2_pr/sg13_hv_nmos.sym", KIT / "sg13g2_pr/sg13_hv_nmos.sym"),
    "pmos": ("sg13g2_pr/sg13_hv_pmos.sym", KIT / "sg13g2_pr/sg13_hv_pmos.sym"),
    "cmim": ("sg13g2_pr/cap_cmim.sym", KIT / "sg13g2_pr/cap_cmim.sym"),
    "rppd": ("sg13g2_pr/rppd.sym", KIT / "sg13g2_pr/rppd.sym"),
    "cpara": ("sg13g2_pr/cap_cpara.sym", KIT / "sg13g2_pr/cap_cpara.sym"),
}

PORT_SYMBOL = {"i": "devices/ipin.sym", "o": "devices/opin.sym", "io": "devices/iopin.sym"}


class Device:
    def __init__(self, name, kind, nets, attrs="", note="", row="top", column=None, width=None):
        self.name, self.kind, self.nets, self.attrs, self.note = name, kind, nets, attrs, note
        self.row, self.column, self.width = row, column, width
        if kind in KIND:
            self.ref, path = KIND[kind]
        else:
            self.ref, path = f"sch/{kind}.sym", PROJECT / "sch" / f"{kind}.sym"
        self.pins = symbol_pins(path)
        missing = {pin for pin, _, _ in self.pins} ^ set(nets)
        if missing:
            raise ValueError(f"{name}: pins {sorted(missing)} do not match the symbol")
        xs = [x for _, x, _ in self.pins]
        self.left, self.right = min(xs), max(xs)


def mos_attrs(w, l):
    return f"\nl={l}\nw={w}\nng=1\nm=1\nmodel=@MODEL\nspiceprefix=X\n"


GENERATED = "Written by tools/schematics/{script}, edit that file and run make schematics"


class Schematic:
    def __init__(self, name, title, script="flip_control.py"):
        self.name, self.title, self.script = name, title, script
        self.ports, self.devices, self.sections = [], [], []

    def port(self, net, direction):
        self.ports.append((net, direction))

    def add(self, device):
        self.devices.append(device)

    def section(self, text, column, row="top"):
        self.sections.append((text, column, row))

    # ------------------------------------------------------------------
    def place(self):
        """Columns left to right; a column holds one top and one bottom device."""
        columns = {}
        for device in self.devices:
            columns.setdefault(device.column, []).append(device)
        x = 0
        self.column_x = {}
        for column in sorted(columns):
            devices = columns[column]
            span = max(d.width or (240 if d.kind in ("nmos", "pmos", "cmim", "rppd", "cpara") else
                                   (d.right - d.left) + 60 + 20 * len(d.pins)) for d in devices)
            left = min(d.left for d in devices)
            self.column_x[column] = x - left + 60
            for device in devices:
                device.x = x - left + 60
            x += span + 120
        self.width = x

    def route(self):
        tracks, order = {}, []

        def use(net):
            if net not in tracks:
                tracks[net] = []
                order.append(net)
            return tracks[net]

        for net, _ in self.ports:
            use(net)
        for device in self.devices:
            for pin, _, _ in device.pins:
                use(device.nets[pin])

        top_reach = max(max(y for _, _, y in d.pins) for d in self.devices if d.row == "top")
        self.channel = top_reach + 100
        self.track_y = {net: self.channel + 20 * k for k, net in enumerate(order)}
        bottom_reach = max(-min(y for _, _, y in d.pins) for d in self.devices if d.row == "bottom") \
            if any(d.row == "bottom" for d in self.devices) else 0
        self.bottom_y = self.channel + 20 * len(order) + 80 + bottom_reach
        for device in self.devices:
            device.y = 0 if device.row == "top" else self.bottom_y

        wires = []
        for device in self.devices:
            wires += self.route_device(device, tracks)

        port_x = -260
        for net, _ in self.ports:
            tracks[net].append(port_x)
        for net in order:
            xs = sorted(set(tracks[net]))
            if len(xs) < 2 and net not in dict(self.ports):
                xs.append(xs[0] + 40)
            y = self.track_y[net]
            for a, b in zip(xs, xs[1:]):
                wires.append((a, y, b, y, net))
        self.wires, self.order, self.tracks = wires, order, tracks
        self.port_x = port_x

    def route_device(self, device, tracks):
        """Stubs and lanes of one device towards the channel."""
        wires = []
        x0, y0 = device.x, device.y
        down = device.row == "top"
        sign = 1 if down else -1
        pins = [(pin, x0 + px, y0 + py) for pin, px, py in device.pins]
        mos = device.kind in ("nmos", "pmos")
        two = device.kind in ("cmim", "rppd", "cpara")
        lanes = []  # (pin, lane x, pin x, pin y, stub points)
        if mos or two:
            # Order the pins from the far side of the channel towards it
            right = sorted([p for p in pins if p[1] >= x0], key=lambda p: p[2] * sign)
            left = [p for p in pins if p[1] < x0]
            base = [30, 50, 70, 90] if down else [40, 60, 80, 100]
            by_net = {}
            k = 0
            for pin, px, py in right:
                net = device.nets[pin]
                if net in by_net:
                    lanes.append((pin, by_net[net], px, py))
                else:
                    lane = x0 + base[k]
                    k += 1
                    by_net[net] = lane
                    lanes.append((pin, lane, px, py))
            for pin, px, py in left:
                lanes.append((pin, x0 - (40 if down else 60), px, py))
            # Join the pins of one net on a shared lane in segments
            groups = {}
            for pin, lane, px, py in lanes:
                groups.setdefault(lane, []).append((pin, px, py))
            for lane, members in groups.items():
                net = device.nets[members[0][0]]
                ys = []
                for pin, px, py in members:
                    if px != lane:
                        wires.append((px, py, lane, py, net))
                    ys.append(py)
                end = self.track_y[net]
                points = sorted(set(ys + [end]))
                for a, b in zip(points, points[1:]):
                    wires.append((lane, a, lane, b, net))
                tracks[net].append(lane)
            return wires

        # Subcircuit symbol
        far = min(p[2] for p in pins) if down else max(p[2] for p in pins)
        near = max(p[2] for p in pins) if down else min(p[2] for p in pins)
        left = sorted([p for p in pins if p[1] == x0 + device.left], key=lambda p: p[2] * sign)
        right = sorted([p for p in pins if p[1] == x0 + device.right], key=lambda p: p[2] * sign)
        others = [p for p in pins if p not in left and p not in right]
        for k, (pin, px, py) in enumerate(left):
            lane = px - 20 * (k + 1)
            net = device.nets[pin]
            wires.append((px, py, lane, py, net))
            wires.append((lane, py, lane, self.track_y[net], net))
            tracks[net].append(lane)
        for k, (pin, px, py) in enumerate(right):
            lane = px + 20 * (k + 1)
            net = device.nets[pin]
            wires.append((px, py, lane, py, net))
            wires.append((lane, py, lane, self.track_y[net], net))
            tracks[net].append(lane)
        extra = len(right)
        for pin, px, py in others:
            net = device.nets[pin]
            if (py - y0) * sign > 0:
                # Pin on the channel side: straight to its track
                wires.append((px, py, px, self.track_y[net], net))
                tracks[net].append(px)
            else:
                # Pin on the far side: round the symbol on a lane of its own
                extra += 1
                lane = x0 + device.right + 20 * extra
                turn = py - 20 * sign
                wires.append((px, py, px, turn, net))
                wires.append((px, turn, lane, turn, net))
                wires.append((lane, turn, lane, self.track_y[net], net))
                tracks[net].append(lane)
        return wires

    # ------------------------------------------------------------------
    def text(self):
        self.place()
        self.route()
        out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        rule = "=" * 60
        out.append(f"T {{{rule}\n {self.name}.sch -- {self.title}\n{rule}}} -260 -420 0 0 0.4 0.4 {{}}")
        out.append(f"T {{{GENERATED.format(script=self.script)}}} -260 -330 0 0 0.25 0.25 {{}}")
        for x1, y1, x2, y2, net in self.wires:
            out.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
        for k, (net, direction) in enumerate(self.ports):
            out.append(f"C {{{PORT_SYMBOL[direction]}}} {self.port_x} {self.track_y[net]} 0 0 "
                       f"{{name=p{k + 1} lab={net}}}")
        for device in self.devices:
            out.append(f"C {{{device.ref}}} {device.x} {device.y} 0 0 {{name={device.name}{device.attrs}}}")
        ports = dict(self.ports)
        label = 0
        for net in self.order:
            if net in ports:
                continue
            label += 1
            x = min(self.tracks[net])
            out.append(f"C {{devices/lab_wire.sym}} {x} {self.track_y[net]} 0 0 "
                       f"{{name=l{label} sig_type=std_logic lab={net}}}")
        for k, device in enumerate(self.devices):
            if not device.note:
                continue
            if device.row == "top":
                y = -120 - 24 * (k % 3)
            else:
                y = self.bottom_y + 110 + 24 * (k % 3)
            out.append(f"T {{{device.note}}} {device.x - 40} {y} 0 0 0.15 0.15 {{}}")
        for text, column, row in self.sections:
            y = -230 if row == "top" else self.bottom_y + 200
            out.append(f"T {{{text}}} {self.column_x[column] - 60} {y} 0 0 0.3 0.3 {{}}")
        return "\n".join(out) + "\n"


def nmos(name, d, g, s, b, w, l, note, column, row="bottom"):
    return Device(name, "nmos", {"D": d, "G": g, "S": s, "B": b},
                  mos_attrs(w, l).replace("@MODEL", "sg13_hv_nmos"), note, row, column)


def pmos(name, d, g, s, b, w, l, note, column, row="top"):
    return Device(name, "pmos", {"D": d, "G": g, "S": s, "B": b},
                  mos_attrs(w, l).replace("@MODEL", "sg13_hv_pmos"), note, row, column)


def symbol_text(name, left, right, top="VDDA", bottom="VSSA", params=None):
    """A box symbol with inputs on the left and outputs on the right."""
    rows = max(len(left), len(right))
    half = 10 * rows + 10
    half += half % 20 and 0
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}"]
    if params:
        fmt = "@name @pinlist @symname " + " ".join(f"{k}=@{k}" for k in params)
        tpl = "name=x1 " + " ".join(f"{k}={v}" for k, v in params.items())
    else:
        fmt, tpl = "@name @pinlist @symname", "name=x1"
    out += ["K {type=subcircuit", f'format="{fmt}"', f'template="{tpl}"', "}", "V {}", "S {}", "E {}"]
    width = 70
    out.append(f"L 4 -50 -{half} -50 -{half + 20} {{}}")
    out.append(f"T {{{top}}} -60 -{half - 4} 0 0 0.2 0.2 {{}}")
    out.append(f"B 5 -52.5 -{half + 22.5} -47.5 -{half + 17.5} {{name={top} dir=inout}}")
    out.append(f"L 4 -50 {half} -50 {half + 20} {{}}")
    out.append(f"T {{{bottom}}} -60 {half - 16} 0 0 0.2 0.2 {{}}")
    out.append(f"B 5 -52.5 {half + 17.5} -47.5 {half + 22.5} {{name={bottom} dir=inout}}")
    for k, (pin, direction) in enumerate(left):
        y = -half + 20 + 20 * k
        out.append(f"L 4 -{width + 20} {y} -{width} {y} {{}}")
        out.append(f"T {{{pin}}} -{width - 4} {y - 6} 0 0 0.2 0.2 {{}}")
        out.append(f"B 5 -{width + 22.5} {y - 2.5} -{width + 17.5} {y + 2.5} {{name={pin} dir={direction}}}")
    for k, (pin, direction) in enumerate(right):
        y = -half + 20 + 20 * k
        out.append(f"L 4 {width} {y} {width + 20} {y} {{}}")
        out.append(f"T {{{pin}}} {width - 4} {y - 6} 0 1 0.2 0.2 {{}}")
        out.append(f"B 5 {width + 17.5} {y - 2.5} {width + 22.5} {y + 2.5} {{name={pin} dir={direction}}}")
    out.append(f"P 4 5 -{width} -{half} {width} -{half} {width} {half} -{width} {half} -{width} -{half} {{}}")
    out.append(f"T {{@symname}} -{width} {half + 24} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} -{width} -{half + 40} 0 0 0.2 0.2 {{}}")
    if params:
        out.append("T {" + " ".join(f"{k}=@{k}" for k in params) + f"}} -{width} {half + 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def check(schematic):
    """Wires of different nets must never touch, and no pin may sit inside a foreign wire."""
    wires = schematic.wires
    def on(x, y, w):
        x1, y1, x2, y2, _ = w
        if x1 == x2 == x:
            return min(y1, y2) <= y <= max(y1, y2)
        if y1 == y2 == y:
            return min(x1, x2) <= x <= max(x1, x2)
        return False
    problems = []
    for i, a in enumerate(wires):
        if a[0] != a[2] and a[1] != a[3]:
            problems.append(f"diagonal {a}")
        for b in wires[i + 1:]:
            if a[4] == b[4]:
                continue
            for x, y in ((a[0], a[1]), (a[2], a[3])):
                if on(x, y, b):
                    problems.append(f"{a} touches {b}")
            for x, y in ((b[0], b[1]), (b[2], b[3])):
                if on(x, y, a):
                    problems.append(f"{b} touches {a}")
    pins = []
    for d in schematic.devices:
        for pin, px, py in d.pins:
            pins.append((d.x + px, d.y + py, d.nets[pin], f"{d.name}.{pin}"))
    for net, _ in schematic.ports:
        pins.append((schematic.port_x, schematic.track_y[net], net, f"port {net}"))
    for x, y, net, what in pins:
        for w in wires:
            if w[4] != net and on(x, y, w):
                problems.append(f"pin {what} ({net}) on wire {w}")
    for i, a in enumerate(pins):
        for b in pins[i + 1:]:
            if a[0] == b[0] and a[1] == b[1] and a[2] != b[2]:
                problems.append(f"pins {a[3]} and {b[3]} overlap")
    return problems
