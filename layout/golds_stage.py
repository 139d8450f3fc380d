import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "golds_stage.sp"
OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "golds_stage.gds"

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
}
LABELS = {"met3": ((70, 5), (70, 16)), "met4": ((71, 5), (71, 16))}

# SIZES IN NM
GATE_L = 500
SD = 370                    # source or drain strip, contact 100 nm from the gate
CUT = 170
BAR_GAP = 300               # diffusion to gate bar
BAR = 370
FINGER_MAX_P = 14000        # switch fingers
FINGER_MAX_N = 10500
DRIVER_FINGER_MAX = 2100
TAP = 450
TRACK = 320
TRACK_PITCH = 600
POWER_TRACK = 1000
STRIPE = 290                # met1 and met2 over a source or drain


def snap(value):
    return int(round(value / 5)) * 5


def nm(value_um):
    return int(round(value_um * 1000 / 5)) * 5


# SCHEMATIC
def read_devices():
    devices = []
    for line in SCHEMATIC.read_text().splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        params = dict(item.split("=") for item in fields[6:])
        devices.append({
            "name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "p": "pfet" in fields[5], "w": nm(float(params["w"])),
        })
    return devices


class Stage:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("golds_stage")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.nsdm = db.Region()
        self.psdm = db.Region()
        self.hvntm = db.Region()

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.top.shapes(self.index[layer]).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        drawing, pin = LABELS[layer]
        self.top.shapes(self.layout.layer(*drawing)).insert(db.Text(text, x, y))
        self.top.shapes(self.layout.layer(*pin)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))

    # CONTACT ROWS
    def cuts(self, layer, x, y1, y2, size, pitch, count=None):
        if count is None:
            count = max(1, (y2 - y1 - size) // pitch + 1)
        start = snap((y1 + y2) // 2 - ((count - 1) * pitch) // 2)
        for i in range(count):
            self.square(layer, x, start + i * pitch, size)
        return count

    def stack(self, x, y, top, bottom="met1", count=2):
        order = ["li", "met1", "met2", "met3", "met4"]
        vias = {"li": ("mcon", 170, 360), "met1": ("via1", 150, 320), "met2": ("via2", 200, 400),
                "met3": ("via3", 200, 400)}
        span = (count - 1) * 400
        for layer in order[order.index(bottom):order.index(top) + 1]:
            self.box(layer, x - 250, y - 250 - span // 2, x + 250, y + 250 + span // 2)
        for layer in order[order.index(bottom):order.index(top)]:
            cut, size, _ = vias[layer]
            for i in range(count):
                self.square(cut, x, y - span // 2 + i * 400, size)

    # TRANSISTOR
    def mos(self, x0, y0, finger, fingers, pmos, nets, bar_below, pad):
        """Draw one multi-finger device; return its source and drain strips and its gate."""
        pitch = SD + GATE_L
        length = (fingers + 1) * SD + fingers * GATE_L
        self.box("diff", x0, y0, x0 + length, y0 + finger)
        implant = db.Region(db.Box(x0, y0, x0 + length, y0 + finger).enlarged(125, 125))
        if pmos:
            self.psdm += implant
        else:
            self.nsdm += implant
            self.hvntm += db.Region(db.Box(x0, y0, x0 + length, y0 + finger).enlarged(185, 185))

        # source and drain strips
        strips = []
        for i in range(fingers + 1):
            x = x0 + i * pitch + SD // 2
            self.cuts("licon", x, y0 + 80, y0 + finger - 80, CUT, 340)
            self.box("li", x - 115, y0, x + 115, y0 + finger)
            self.cuts("mcon", x, y0 + 60, y0 + finger - 60, CUT, 360)
            self.box("met1", x - STRIPE // 2, y0, x + STRIPE // 2, y0 + finger)
            strips.append((nets[i % 2], x))

        # gates and bar
        if bar_below:
            bar_y1, bar_y2 = y0 - BAR_GAP - BAR, y0 - BAR_GAP
            far = y0 + finger + 150
        else:
            bar_y1, bar_y2 = y0 + finger + BAR_GAP, y0 + finger + BAR_GAP + BAR
            far = y0 - 150
        gate_x = [x0 + SD + j * pitch for j in range(fingers)]
        for x in gate_x:
            self.box("poly", x, far, x + GATE_L, bar_y1 if bar_below else bar_y2)
        bar_mid = (bar_y1 + bar_y2) // 2
        if pad:
            # single contact beside the device, for a pin that rises past it
            pad_x = x0 + length + 300
            self.box("poly", gate_x[0], bar_y1, pad_x + 185, bar_y2)
            self.square("licon", pad_x, bar_mid, CUT)
            self.square("li", pad_x, bar_mid, 330)
            self.square("mcon", pad_x, bar_mid, CUT)
            self.box("npc", pad_x - 285, bar_y1 - 100, pad_x + 285, bar_y2 + 100)
            gate = pad_x
        else:
            # strap along the whole bar, contact on every finger
            self.box("poly", gate_x[0], bar_y1, gate_x[-1] + GATE_L, bar_y2)
            centres = [x + GATE_L // 2 for x in gate_x]
            for x in centres:
                self.square("licon", x, bar_mid, CUT)
                self.square("mcon", x, bar_mid, CUT)
            self.box("li", centres[0] - 165, bar_mid - 165, centres[-1] + 165, bar_mid + 165)
            self.box("npc", gate_x[0] - 100, bar_y1 - 100, gate_x[-1] + GATE_L + 100, bar_y2 + 100)
            gate = (centres[0], centres[-1], bar_mid)
        return {"strips": strips, "gate": gate, "right": x0 + length, "bar": (bar_y1, bar_y2)}

    # TAPS
    def tap_box(self, x1, y1, x2, y2, ntype):
        self.box("tap", x1, y1, x2, y2)
        grown = db.Region(db.Box(x1, y1, x2, y2).enlarged(125, 125))
        if ntype:
            self.nsdm += grown
        else:
            self.psdm += grown
        horizontal = (x2 - x1) >= (y2 - y1)
        if horizontal:
            y = (y1 + y2) // 2
            self.box("li", x1 + 60, y - 165, x2 - 60, y + 165)
            count = (x2 - x1 - 240 - CUT) // 500 + 1
            for i in range(count):
                self.square("licon", x1 + 120 + CUT // 2 + i * 500, y, CUT)
        else:
            x = (x1 + x2) // 2
            self.box("li", x - 165, y1 + 60, x + 165, y2 - 60)
            count = (y2 - y1 - 240 - CUT) // 500 + 1
            for i in range(count):
                self.square("licon", x, y1 + 120 + CUT // 2 + i * 500, CUT)

    def ring(self, x1, y1, x2, y2, ntype):
        """Tap ring whose outer edge is the given box."""
        self.tap_box(x1, y1, x2, y1 + TAP, ntype)
        self.tap_box(x1, y2 - TAP, x2, y2, ntype)
        self.tap_box(x1, y1 + TAP, x1 + TAP, y2 - TAP, ntype)
        self.tap_box(x2 - TAP, y1 + TAP, x2, y2 - TAP, ntype)
        for x in (x1 + TAP // 2, x2 - TAP // 2):
            self.box("li", x - 165, y1 + 60, x + 165, y2 - 60)

    def implants(self):
        closing = 200
        nsdm = self.nsdm.merged().sized(closing).sized(-closing)
        psdm = self.psdm.merged().sized(closing).sized(-closing)
        hvntm = self.hvntm.merged().sized(350).sized(-350)
        self.top.shapes(self.index["nsdm"]).insert(nsdm - psdm)
        self.top.shapes(self.index["psdm"]).insert(psdm)
        self.top.shapes(self.index["hvntm"]).insert(hvntm - psdm.sized(185))


def fingers_for(width, limit):
    count = max(1, math.ceil(width / limit))
    finger = int(round(width / count / 5)) * 5
    return count, finger


# DRIVER ROW
def driver(stage, devices, x0, y_row):
    """Place one driver's devices in a row; return pins per net and the right edge."""
    pins = []
    pmos = [d for d in devices if d["p"]]
    nmos = [d for d in devices if not d["p"]]

    # n-tap under the PMOS group
    x = x0 + 700
    group_left = x
    pin_ntap = x0 + 200
    top = y_row
    for device in pmos + [None] + nmos:
        if device is None:
            p_right = x
            x += 1100
            n_left = x
            continue
        count, finger = fingers_for(device["w"], DRIVER_FINGER_MAX)
        drawn = stage.mos(x, y_row, finger, count, device["p"], (device["s"], device["d"]),
                          bar_below=True, pad=True)
        for net, strip_x in drawn["strips"]:
            pins.append((net, strip_x, y_row))
        pins.append((device["g"], drawn["gate"], y_row - BAR_GAP - BAR // 2 - 145))
        top = max(top, y_row + finger)
        x = drawn["right"] + 185 + 300 + 700
    n_right = x - 700

    # body taps below the gate bars
    tap_y2 = y_row - BAR_GAP - BAR - 500
    tap_y1 = tap_y2 - TAP
    p_right_edge = p_right - 700
    stage.tap_box(pin_ntap - 225, tap_y1, p_right_edge, tap_y2, ntype=True)
    pin_ptap = n_right + 300
    stage.tap_box(n_left, tap_y1, pin_ptap + 225, tap_y2, ntype=False)
    tap_mid = (tap_y1 + tap_y2) // 2
    for pin_x, net in ((pin_ntap, "VIN"), (pin_ptap, "GND")):
        stage.square("mcon", pin_x, tap_mid, CUT)
        pins.append((net, pin_x, tap_mid - 145))

    # well around the PMOS group
    stage.box("nwell", pin_ntap - 225 - 330, tap_y1 - 330, p_right_edge + 330, top + 330)
    exit_x = pin_ptap + 700
    return pins, exit_x


def main():
    devices = read_devices()
    stage = Stage()
    switches = {}
    drivers = {}
    for device in devices:
        match = re.match(r"XS(\d)_(\d)$", device["name"])
        if match:
            switches[(int(match.group(1)), int(match.group(2)))] = device
            continue
        match = re.match(r"X[A-Z]\d_(\d)_(\d)$", device["name"])
        drivers.setdefault((int(match.group(1)), int(match.group(2))), []).append(device)
    segments = sorted({seg for _, seg in switches})

    # FLOORPLAN
    # Margin verticals on met4, left to right: inputs, VIN spine, GND spine.
    inputs = ["P1", "P2", "FORCE", "ENA"] + [f"SEGH{k}" for k in range(1, 6)]
    input_x = {net: 1000 + i * 1000 for i, net in enumerate(inputs)}
    x_vin = input_x[inputs[-1]] + 2500
    x_gnd = x_vin + 3000
    x_start = x_gnd + 2000
    globals_ = ["VIN", "GND", "P1", "P2", "FORCE", "ENA"] + [f"SEGH{k}" for k in range(1, 6)]
    local_order = ["y", "gp", "gn", "a", "b", "c", "g"]

    # Driver bands sit beside the gate bars of their switches. CT and CB join their two switch
    # bands directly, so these swinging rails never cover a driver channel.
    bands = {"top": (1,), "middle": (2, 3), "bottom": (4,)}
    bar_below = {1: False, 2: False, 3: True, 4: True}
    rail_nets = {1: ("VIN", "CT"), 3: ("CT", "VOUT"), 2: ("VOUT", "CB"), 4: ("CB", "GND")}

    # driver columns
    column_x = {}
    x = x_start
    dry = Stage()
    for seg in segments:
        widths = []
        for members in bands.values():
            width = 0
            for sw in members:
                _, exit_x = driver(dry, drivers[(sw, seg)], 0, 0)
                width += exit_x + 1500
            widths.append(width)
        column_x[seg] = x
        x += max(widths) + 1000
    x_end = x

    finger_max = {1: FINGER_MAX_P, 2: FINGER_MAX_N, 3: FINGER_MAX_N, 4: FINGER_MAX_N}
    plan = {key: fingers_for(device["w"], finger_max[key[0]]) for key, device in switches.items()}
    band_finger = {sw: max(plan[(sw, seg)][1] for seg in segments) for sw in range(1, 5)}

    # on the 5 nm grid, since a band's widest finger may be an odd number of grid steps
    def half_height(sw):
        return snap(band_finger[sw] / 2) + BAR_GAP + BAR + 400

    # VERTICAL BUDGET, BOTTOM UP
    channel = (len(globals_) - 2) * TRACK_PITCH + 2 * (POWER_TRACK + 280) + len(local_order) * TRACK_PITCH
    guard = TAP + 600 + 330 + TAP + 330       # p ring, gap, n-well ring
    rows = {}
    tracks = {}
    centres = {}
    edge = {}

    def driver_rows(name, y):
        rows[name] = y + 1950
        tracks[name] = rows[name] + DRIVER_FINGER_MAX + 900
        return tracks[name] + channel + 1500

    y = driver_rows("bottom", 2000)
    edge["S4 bottom"] = y
    centres[4] = y + guard + 600 + half_height(4)
    y = centres[4] + half_height(4) + 600 + guard + 2500
    centres[2] = y + guard + 600 + half_height(2)
    y = centres[2] + half_height(2) + 600 + guard
    edge["S2 top"] = y
    y = driver_rows("middle", y + 2500)
    edge["S3 bottom"] = y
    centres[3] = y + TAP + 600 + half_height(3)
    y = centres[3] + half_height(3) + 600 + TAP + 1200
    centres[1] = y + 330 + TAP + 500 + half_height(1)
    y = centres[1] + half_height(1) + 500 + TAP + 330
    edge["S1 top"] = y
    y_top = driver_rows("top", y + 2500)

    # DRIVER BANDS
    exits = {}

    def driver_band(band):
        track_y = {}
        t = tracks[band]
        for name in local_order:
            track_y[name] = t + TRACK // 2
            t += TRACK_PITCH
        for net in globals_:
            if net in ("VIN", "GND"):
                track_y[net] = t + POWER_TRACK // 2 + 140
                t += POWER_TRACK + 280
            else:
                track_y[net] = t + TRACK // 2
                t += TRACK_PITCH
        for seg in segments:
            x = column_x[seg]
            for sw in bands[band]:
                pins, exit_x = driver(stage, drivers[(sw, seg)], x, rows[band])
                suffix = f"{sw}_{seg}"
                local = {}
                for net, pin_x, pin_y in pins:
                    key = net[: -len(suffix)] if net.endswith(suffix) else net
                    track = track_y[key]
                    stage.box("met1", pin_x - STRIPE // 2, pin_y, pin_x + STRIPE // 2, track + TRACK // 2)
                    stage.square("via1", pin_x, track, 150)
                    if key in local_order:
                        local.setdefault(key, []).append(pin_x)
                local["g"].append(exit_x)
                for key, xs in local.items():
                    stage.box("met2", min(xs) - 160, track_y[key] - TRACK // 2,
                              max(xs) + 160, track_y[key] + TRACK // 2)
                stage.square("via1", exit_x, track_y["g"], 150)
                exits[(sw, seg)] = (exit_x, track_y["g"])
                x = exit_x + 1500

        # global tracks
        for net in globals_:
            width = POWER_TRACK if net in ("VIN", "GND") else TRACK
            left = {"VIN": x_vin, "GND": x_gnd}.get(net, input_x.get(net))
            stage.box("met2", left - 500, track_y[net] - width // 2, x_end, track_y[net] + width // 2)
            stage.stack(left, track_y[net], "met4", bottom="met2", count=2 if net in ("VIN", "GND") else 1)
        return track_y

    track_y = {band: driver_band(band) for band in bands}

    # SWITCHES
    # Each switch sits on the exit of its own driver, gate bar towards the driver band.
    switch_right = 0
    for sw in range(1, 5):
        upper, lower = rail_nets[sw]
        yc = centres[sw]
        for seg in segments:
            device = switches[(sw, seg)]
            count, finger = plan[(sw, seg)]
            length = (count + 1) * SD + count * GATE_L
            exit_x, exit_y = exits[(sw, seg)]
            x0 = snap(exit_x - length // 2)
            y0 = snap(yc - finger // 2)
            drawn = stage.mos(x0, y0, finger, count, device["p"], (device["s"], device["d"]),
                              bar_below=bar_below[sw], pad=False)
            first, last, bar_mid = drawn["gate"]
            switch_right = max(switch_right, drawn["right"])
            stage.box("met1", min(first, exit_x) - 145, bar_mid - 145, max(last, exit_x) + 145, bar_mid + 145)
            stage.box("met1", exit_x - 145, min(exit_y, bar_mid) - 160, exit_x + 145, max(exit_y, bar_mid) + 160)

            # source and drain strips up to their rails
            for net, strip_x in drawn["strips"]:
                if net == upper:
                    y1, y2 = yc + 300, y0 + finger - 100
                else:
                    y1, y2 = y0 + 100, yc - 300
                count_v = stage.cuts("via2", strip_x, y1, y2, 200, 400)
                stage.cuts("via1", strip_x, y1, y2, 150, 400, count_v)
                span = (count_v - 1) * 400
                mid = (y1 + y2) // 2
                stage.box("met2", strip_x - STRIPE // 2, mid - span // 2 - 185,
                          strip_x + STRIPE // 2, mid + span // 2 + 185)

    # GUARD AND TAP RINGS
    ring_right = max(x_end, switch_right) + 1500
    # S1: n-tap ring inside its own well
    h1 = half_height(1)
    stage.ring(x_vin - 225, centres[1] - h1 - 500 - TAP, ring_right, centres[1] + h1 + 500 + TAP, ntype=True)
    stage.box("nwell", x_vin - 225 - 330, centres[1] - h1 - 500 - TAP - 330,
              ring_right + 330, centres[1] + h1 + 500 + TAP + 330)
    stage.stack(x_vin, centres[1] + h1 // 2, "met3", bottom="li")
    # S3: p-tap ring
    h3 = half_height(3)
    stage.ring(x_gnd - 225, centres[3] - h3 - 600 - TAP, ring_right, centres[3] + h3 + 600 + TAP, ntype=False)
    stage.stack(x_gnd, centres[3], "met4", bottom="li")
    # S2 and S4: grounded p+ ring, then an n-well ring on VIN that collects electrons
    # injected when CB swings below ground in phase 2
    for sw in (2, 4):
        h = half_height(sw)
        y1, y2 = centres[sw] - h - 600 - TAP, centres[sw] + h + 600 + TAP
        stage.ring(x_gnd - 225, y1, ring_right, y2, ntype=False)
        # the S4 ring meets the GND rail itself
        stage.stack(x_gnd, centres[sw] - h // 2, "met3" if sw == 4 else "met4", bottom="li")
        outer = 600 + 330 + TAP
        stage.ring(x_vin - 225, y1 - outer, ring_right + outer, y2 + outer, ntype=True)
        for box in (
            (x_vin - 225 - 330, y1 - outer - 330, ring_right + outer + 330, y1 - 600),
            (x_vin - 225 - 330, y2 + 600, ring_right + outer + 330, y2 + outer + 330),
            (x_vin - 225 - 330, y1 - outer - 330, x_vin + 225 + 330, y2 + outer + 330),
            (ring_right + 600, y1 - outer - 330, ring_right + outer + 330, y2 + outer + 330),
        ):
            stage.box("nwell", *box)
        stage.stack(x_vin, centres[sw] - h // 2, "met4", bottom="li")

    # RAILS
    rail_x1 = x_start - 500
    rail_x2 = ring_right + 3000
    edges = {
        "VIN": (centres[1] + 200, edge["S1 top"]),
        "CT": (centres[3] + 200, centres[1] - 200),
        "VOUT": (centres[2] + 200, centres[3] - 200),
        "CB": (centres[4] + 200, centres[2] - 200),
        "GND": (edge["S4 bottom"], centres[4] - 200),
    }
    for net, (y1, y2) in edges.items():
        left = {"VIN": x_vin - 1000, "GND": x_gnd - 1000}.get(net, rail_x1)
        if net == "VOUT":
            # VOUT crosses the middle driver band on straps only, to keep the driver tracks light
            stage.box("met3", left, y1, rail_x2, edge["S2 top"])
            stage.box("met3", left, edge["S3 bottom"], rail_x2, y2)
            for x in [rail_x1] + [column_x[seg] + 500 for seg in segments] + [rail_x2 - 3000]:
                stage.box("met3", x, edge["S2 top"], x + 3000, edge["S3 bottom"])
        else:
            stage.box("met3", left, y1, rail_x2, y2)
        stage.label("met3", net, rail_x2 - 1000, (y1 + y2) // 2)
    for x, (y1, y2) in ((x_vin, edges["VIN"]), (x_gnd, edges["GND"])):
        for column in (x - 400, x, x + 400):
            stage.cuts("via3", column, y1 + 300, y2 - 300, 200, 400)

    # SPINES AND INPUTS
    stage.box("met4", x_vin - 1000, 500, x_vin + 1000, y_top)
    stage.box("met4", x_gnd - 1000, 500, x_gnd + 1000, y_top)
    for net, x in input_x.items():
        y1, y2 = track_y["bottom"][net], track_y["top"][net]
        stage.box("met4", x - 200, y1 - 200, x + 200, y2 + 200)
        stage.label("met4", net, x, (track_y["middle"][net] + y2) // 2)

    # MARKERS
    stage.implants()
    stage.box("hvi", -1000, -1000, rail_x2 + 2000, y_top + 1500)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    stage.layout.write(str(OUTPUT))


if __name__ == "__main__":
    main()
