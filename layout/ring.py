# Ring oscillator layout

import argparse
import pathlib

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Pitches of the drawn devices
SD = 0.29            # contacted source or drain between gates
GATE_BAR = 0.275     # diffusion edge to the centre of the gate's contact bar, nfet
P_GATE = 0.32        # the same for a pfet, whose poly contact keeps 0.235 from p+ diffusion
BAR = 0.13           # half height of a metal bar that takes vias

# Rows shared by every column
VSS_LOW = 0.24       # centre of the lower vss rail
N_ROW = 1.2          # bottom of the nfet diffusions
ROW_H = 3.75         # height of a full row device
NBIAS_Y = N_ROW + ROW_H + GATE_BAR
TRACK_Y = [NBIAS_Y + 0.5 * (k + 1) for k in range(7)]
PBIAS_Y = TRACK_Y[6] + 0.5
P_ROW = PBIAS_Y + P_GATE
P_TOP = P_ROW + ROW_H
VDD_Y = P_TOP + P_GATE + 0.63
NWELL = (PBIAS_Y - 0.33, VDD_Y + 0.4)
BAND_Y = [NWELL[1] + 0.7 + 0.5 * k for k in range(4)]
BANK_ROW = BAND_Y[3] + 0.9
VSS_HIGH = BANK_ROW + 2.74
CAP_TOP = VSS_HIGH - 0.1

# Band capacitors and switches, bit 0 to bit 3
BANK_CAPS = [2.26, 5.02, 10.95, 22.75]
BANK_SWITCHES = [(1, 0.88), (1, 1.9), (2, 2.03), (4, 2.1)]
CAP_L = 1.2
CAP_PITCH = 2.7


def snap(value):
    return int(round(value * 200)) * 5


def grid(value):
    return snap(value) / 1000


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, layer, x, y, size):
        half = snap(size / 2)
        box = db.Box(snap(x) - half, snap(y) - half, snap(x) + half, snap(y) + half)
        self.cell.shapes(self.index[layer]).insert(box)

    def hwire(self, layer, x1, x2, y, half=BAR):
        self.box(layer, x1, y - half, x2, y + half)

    def vwire(self, layer, x, y1, y2, half=BAR):
        self.box(layer, x - half, y1, x + half, y2)

    def label(self, name, layer, x, y):
        text = db.Text(name, db.Trans(db.Vector(snap(x), snap(y))))
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(text)
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(
            db.Box(snap(x) - 70, snap(y) - 70, snap(x) + 70, snap(y) + 70))

    # Vias with their landing pads
    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def stack(self, x, y, low, high):
        levels = ["met1", "met2", "met3", "met4"]
        for level in range(levels.index(low), levels.index(high)):
            [self.via1, self.via2, self.via3][level](x, y)

    # Contacts in a column along a diffusion or poly strip
    def contacts(self, y1, y2, pitch=0.34):
        count = max(1, int((y2 - y1 - 0.17) / pitch + 1e-6) + 1)
        span = (count - 1) * pitch + 0.17
        start = (y1 + y2 - span) / 2
        return [start + 0.085 + k * pitch for k in range(count)]

    def mos(self, kind, x0, y0, fingers, height, length, gate="top", source=None, bars=(0.25, 0.75),
            gate_span=None):
        """Draw a multi-finger transistor and return its terminals.

        source is a rail's y to run the source strips to, "open" to leave them for the
        caller, or None for a metal 2 bar. The drain is always a metal 2 bar, and even
        regions are sources."""
        length_x = (fingers + 1) * SD + fingers * length
        x1, y1 = x0 + length_x, y0 + height
        self.box("diff", x0, y0, x1, y1)
        implant = "nsdm" if kind.startswith("n") else "psdm"
        self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if kind.endswith("lvt"):
            self.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

        # Gates and their contact bar
        centres = [x0 + SD + k * (SD + length) + length / 2 for k in range(fingers)]
        offset = P_GATE if kind.startswith("p") else GATE_BAR
        bar_y = y1 + offset if gate == "top" else y0 - offset
        for centre in centres:
            low, high = (y0 - 0.13, bar_y + 0.165) if gate == "top" else (bar_y - 0.165, y1 + 0.13)
            self.box("poly", centre - length / 2, low, centre + length / 2, high)
        left, right = centres[0] - 0.165, centres[-1] + 0.165
        self.hwire("poly", left, right, bar_y, 0.165)
        self.hwire("npc", left - 0.02, right + 0.02, bar_y, 0.185)
        self.hwire("li", left, right, bar_y, 0.085)
        for centre in centres:
            self.square("licon", centre, bar_y, 0.17)
            self.square("mcon", centre, bar_y, 0.17)
        start, end = gate_span or (None, None)
        self.hwire("met1", min(left - 0.02, start or left), max(right + 0.02, end or right), bar_y)

        # Source and drain strips
        strips = []
        for region in range(fingers + 1):
            centre = x0 + region * (SD + length) + SD / 2
            strips.append(centre)
            for y in self.contacts(y0 + 0.06, y1 - 0.06):
                self.square("licon", centre, y, 0.17)
            self.vwire("li", centre, y0 + 0.06 - 0.08 + 0.0, y1 - 0.06 + 0.08, 0.085)
            mcons = self.contacts(y0 + 0.1, y1 - 0.1, 0.36)
            for y in mcons:
                self.square("mcon", centre, y, 0.17)
            self.vwire("met1", centre, min(mcons) - 0.145, max(mcons) + 0.145)

        terminals = {"gate": bar_y, "x0": x0, "x1": x1, "strips": strips}
        sources, drains = strips[0::2], strips[1::2]
        if source == "open":
            terminals["source_strips"] = sources
        elif source is not None:
            for centre in sources:
                self.vwire("met1", centre, min(source, y0 + 0.1), max(source, y1 - 0.1))
        else:
            terminals["source"] = self.bar(sources, grid(y0 + bars[0] * height))
        terminals["drain"] = self.bar(drains, grid(y0 + (bars[1] if source is None else 0.5) * height))
        return terminals

    def reach(self, device, terminal, x):
        strips = device["strips"][0::2] if terminal == "source" else device["strips"][1::2]
        near = min(strips, key=lambda strip: abs(strip - x))
        self.hwire("met2", min(near, x) - 0.13, max(near, x) + 0.13, device[terminal], 0.16)

    def bar(self, strips, y):
        for centre in strips:
            self.via1(centre, y)
        self.hwire("met2", strips[0] - 0.13, strips[-1] + 0.13, y, 0.16)
        return y

    # Rails with their substrate or well taps
    def rail(self, x1, x2, y, well):
        self.hwire("met1", x1, x2, y, 0.24)
        self.hwire("tap", x1 + 0.1, x2 - 0.1, y, 0.205)
        self.hwire("nsdm" if well else "psdm", x1 - 0.025, x2 + 0.025, y, 0.33)
        self.hwire("li", x1 + 0.1, x2 - 0.1, y, 0.085)
        x = x1 + 0.3
        while x < x2 - 0.3:
            self.square("licon", x, y, 0.17)
            self.square("mcon", x, y, 0.17)
            x += 0.38

    # Metal-insulator-metal capacitor, top plate on metal 4
    def mim(self, x1, y1, width, height):
        x2, y2 = x1 + width, y1 + height
        self.box("capm", x1, y1, x2, y2)
        self.box("met3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
        return x1, y1, x2, y2

    def top_contacts(self, x1, x2, y):
        x = x1 + 0.4
        while x <= x2 - 0.4 + 1e-6:
            self.square("via3", x, y, 0.2)
            x += 0.5

    # High-resistance poly resistor along x, heads contacted on metal 1
    def resistor(self, x0, y, width, body):
        head = 2.08
        x1, x2 = x0 + head, x0 + head + body
        half = width / 2
        self.hwire("poly", x0, x2 + head, y, half)
        self.hwire("polyres", x1, x2, y, half)
        self.hwire("psdm", x0 - 0.11, x2 + head + 0.11, y, half + 0.11)
        self.hwire("npc", x0 - 0.095, x2 + head + 0.095, y, half + 0.095)
        self.hwire("rpm", x0 - 0.2, x2 + head + 0.2, y, 0.635)
        ends = []
        # Keep each head's 2.0 um contact 0.08 um inside the poly's outer end and 0.175 um
        # inside the npc, against the body, for the poly and npc enclosure of poly contacts
        contact = 2.0
        for start, inner in ((x0, x0 + head - contact), (x2, x2)):
            self.box("licon", inner, y - 0.095, inner + contact, y + 0.095)
            self.box("li", start, y - half, start + head, y + half)
            rows = [0.0] if width < 0.5 else [-0.18, 0.18]
            for offset in rows:
                x = start + 0.17
                while x + 0.085 <= start + head - 0.08:
                    self.square("mcon", x, y + offset, 0.17)
                    x += 0.36
            metal = 0.125 if width < 0.5 else 0.295
            self.box("met1", start + 0.025, y - metal, start + head - 0.025, y + metal)
            ends.append(start + head / 2)
        return ends


# Column and region widths
CONTROL_W = 23.6
MUX_W = 43.6
STAGE_W = 14.6
STARVE_W = 36.0
STAGE_ORDER = [4, 1, 3, 2]


class Ring(Drawing):
    def __init__(self):
        super().__init__("ring")
        self.x_mux = CONTROL_W
        self.x_stage = {stage: self.x_mux + MUX_W + STAGE_W * slot for slot, stage in enumerate(STAGE_ORDER)}
        self.x_starve = self.x_mux + MUX_W + STAGE_W * len(STAGE_ORDER)
        self.outputs = {}
        self.inputs = {}

    def rows(self):
        right = self.x_starve + STARVE_W + 2 * 34.5
        self.rail(0.0, right, VSS_LOW, well=False)
        self.rail(0.0, self.x_starve + STARVE_W, VDD_Y, well=True)
        self.box("nwell", -0.3, NWELL[0], self.x_starve + STARVE_W + 0.3, NWELL[1])
        self.rail(self.x_mux, self.x_starve - 0.4, VSS_HIGH, well=False)
        self.label("vss", "met1", 0.3, VSS_LOW)
        self.label("vdd", "met1", 0.3, VDD_Y)

    # Band bank of one ring node, caps over the stage
    def bank(self, x, node_x):
        cap_x = []
        for bit, (fingers, height) in enumerate(BANK_SWITCHES):
            x0 = x + 0.5 + CAP_PITCH * bit
            switch = self.mos("n", x0, BANK_ROW, fingers, height, 0.15, gate="bottom", source=VSS_HIGH,
                              gate_span=(x0 - 0.33, None))
            gate_x = x0 - 0.2
            self.via1(gate_x, switch["gate"])
            self.vwire("met2", gate_x, BAND_Y[bit], switch["gate"])
            self.via1(gate_x, BAND_Y[bit])

            # Bottom plate reaches down past the cap's top edge
            capm_x = x + 0.7 + CAP_PITCH * bit
            self.mim(capm_x, CAP_TOP - BANK_CAPS[bit], CAP_L, BANK_CAPS[bit])
            plate_y = CAP_TOP + 0.45
            drain_x = switch["strips"][1]
            self.box("met3", capm_x - 0.14, CAP_TOP, capm_x + CAP_L + 0.14, plate_y + 0.2)
            self.vwire("met2", drain_x, switch["drain"], plate_y)
            self.via2(drain_x, plate_y)
            self.square("via3", capm_x + CAP_L / 2, CAP_TOP - 0.5, 0.2)
            cap_x.append(capm_x)

        # Join the top plates to the node
        strap_y = CAP_TOP - 0.5
        self.hwire("met4", cap_x[0] + 0.3, node_x + 0.2, strap_y, 0.3)
        self.via3(node_x, strap_y)
        return strap_y

    # Starved inverter stage with its bank
    def stage(self, index):
        x = self.x_stage[index]
        starve_p = self.mos("plvt", x + 0.5, P_ROW, 12, ROW_H, 0.5, gate="bottom", source=VDD_Y)
        starve_n = self.mos("n", x + 5.24, N_ROW, 6, ROW_H, 0.5, gate="top", source=VSS_LOW)
        core_p = self.mos("p", x + 11.3, P_TOP - ROW_H, 4, ROW_H, 0.15, gate="top", gate_span=(None, x + 14.13))
        core_n = self.mos("n", x + 11.3, N_ROW, 2, ROW_H, 0.15, gate="bottom", gate_span=(None, x + 14.13))

        # Starving devices to the core
        jog = x + 10.785
        for starving, core in ((starve_p, core_p), (starve_n, core_n)):
            self.reach(starving, "drain", jog)
            self.reach(core, "source", jog)
            self.vwire("met2", jog, core["source"] - 0.16, starving["drain"] + 0.16)

        # Output up to the caps, input down the right edge
        out_x = x + 11.885
        top = self.bank(x, out_x)
        self.vwire("met3", out_x, core_n["drain"] - 0.2, top + 0.2, 0.19)
        self.via2(out_x, core_n["drain"])
        self.via2(out_x, core_p["drain"])
        in_x = x + 14.0
        self.vwire("met2", in_x, core_n["gate"] - 0.16, core_p["gate"] + 0.16)
        self.via1(in_x, core_n["gate"])
        self.via1(in_x, core_p["gate"])
        self.outputs[index] = (out_x, "met3")
        self.inputs[(index + 4) % 5] = in_x

    # Mux stage: reference path on the left, feedback path mirrored on the right
    def mux(self):
        x = self.x_mux
        devices = {}
        for side, offset in (("r", 0.0), ("f", 30.46)):
            devices["starve_p" + side] = self.mos("plvt", x + 0.5 + offset, P_ROW, 15, 3.6, 0.5, gate="bottom",
                                                  source=VDD_Y)
            nx = x + (7.61 if side == "r" else 30.96)
            devices["starve_n" + side] = self.mos("n", nx, N_ROW, 6, ROW_H, 0.5, gate="top", source=VSS_LOW)
        slots = {"data_r": 13.67, "sel_r": 17.63, "sel_f": 23.04, "data_f": 27.0}
        spans = {"data_r": (13.9, 14.6), "sel_r": (17.9, 20.2), "sel_f": (23.3, 25.7), "data_f": (27.3, 28.0)}
        for name, slot in slots.items():
            low, high = spans[name]
            devices[name + "_p"] = self.mos("p", x + slot, P_TOP - ROW_H, 6, ROW_H, 0.15, gate="top",
                                            gate_span=(x + low, x + high))
            devices[name + "_n"] = self.mos("n", x + slot, N_ROW, 2, ROW_H, 0.15, gate="bottom",
                                            gate_span=(x + low, x + high))

        # Series joins in the gaps between devices
        chains = [("starve_{}r", "drain", "data_r_{}", "source", 13.155),
                  ("data_r_{}", "drain", "sel_r_{}", "source", 17.115),
                  ("sel_f_{}", "source", "data_f_{}", "drain", 26.485),
                  ("data_f_{}", "source", "starve_{}f", "drain", 30.445)]
        for left, left_end, right, right_end, gap in chains:
            for row in "pn":
                a, b = devices[left.format(row)], devices[right.format(row)]
                self.reach(a, left_end, x + gap)
                self.reach(b, right_end, x + gap)
                self.vwire("met2", x + gap, min(a[left_end], b[right_end]) - 0.16,
                           max(a[left_end], b[right_end]) + 0.16)

        # Hold device for n0 while disabled
        hold = self.mos("n", x + 21.215, N_ROW, 1, 0.42, 0.15, gate="bottom", source="open",
                        gate_span=(None, x + 22.75))
        strip = hold["source_strips"][0]
        self.box("met1", x + 20.55, N_ROW + 0.065, strip + 0.13, N_ROW + 0.355)
        self.vwire("met1", x + 20.68, VSS_LOW, N_ROW + 0.355)

        # Output n0 between the select devices
        out_x = x + 21.8
        top = self.bank(x, out_x)
        self.vwire("met3", out_x, hold["drain"] - 0.2, top + 0.2, 0.19)
        self.via2(out_x, hold["drain"])
        for row in "np":
            self.reach(devices["sel_r_" + row], "drain", out_x)
            self.reach(devices["sel_f_" + row], "drain", out_x)
            self.via2(out_x, devices["sel_r_" + row]["drain"])
        self.outputs[0] = (out_x, "met3")

        # Gate lines on metal 3 down to the rows
        self.gates = {}
        for name, gx, low, high in (("ref", 14.25, devices["data_r_n"]["gate"], devices["data_r_p"]["gate"]),
                                    ("n4", 27.6, devices["data_f_n"]["gate"], devices["data_f_p"]["gate"]),
                                    ("sel", 18.2, devices["sel_r_n"]["gate"], None),
                                    ("selb_p", 19.9, None, devices["sel_r_p"]["gate"]),
                                    ("selb_n", 23.6, devices["sel_f_n"]["gate"], None),
                                    ("seld", 25.4, None, devices["sel_f_p"]["gate"]),
                                    ("enb", 22.6, hold["gate"], None)):
            self.gates[name] = (x + gx, low, high)

        # Mux starving gates
        pbias0_x = self.x_mux - 2.4
        self.hwire("met1", pbias0_x - 0.13, x + 43.2, PBIAS_Y)
        return devices

    # Gate line from a track to a row's gate bar, on metal 3
    def gate_line(self, name, track):
        gx, low, high = self.gates[name]
        y = TRACK_Y[track]
        ends = [end for end in (low, high) if end is not None]
        self.vwire("met3", gx, min(ends + [y]) - 0.2, max(ends + [y]) + 0.2, 0.19)
        for end in ends + [y]:
            self.stack(gx, end, "met1", "met3")
        return gx

    # Inverter with its gates on the channel side
    def inverter(self, x0, n_shape, p_shape, out_top=None):
        (n_fingers, n_height), (p_fingers, p_height) = n_shape, p_shape
        n = self.mos("n", x0, N_ROW + ROW_H - n_height, n_fingers, n_height, 0.15, gate="top", source=VSS_LOW,
                     gate_span=(x0 - 0.53, None))
        p = self.mos("p", x0, P_ROW, p_fingers, p_height, 0.15, gate="bottom", source=VDD_Y,
                     gate_span=(x0 - 0.53, None))
        in_x = x0 - 0.4
        self.vwire("met2", in_x, NBIAS_Y - 0.16, PBIAS_Y + 0.16)
        self.via1(in_x, NBIAS_Y)
        self.via1(in_x, PBIAS_Y)
        out_x = max(n["x1"], p["x1"]) + 0.45
        for device in (n, p):
            self.reach(device, "drain", out_x)
        self.vwire("met2", out_x, n["drain"] - 0.16, (out_top or p["drain"]) + 0.16)
        return in_x, out_x

    # Band, select and enable inverters and the mux's starving gate switches
    def control(self):
        for slot, bit in enumerate((3, 2, 1, 0)):
            in_x, out_x = self.inverter(0.8 + 2.2 * slot, (1, 0.42), (1, 0.84), out_top=BAND_Y[bit])
            self.via1(out_x, BAND_Y[bit])
            self.hwire("met1", out_x - 0.13, self.x_starve - 0.4, BAND_Y[bit])
            self.label(f"band{bit}", "met2", in_x, 7.0)
        sel_in, sel_out = self.inverter(10.0, (2, 2.0), (4, 2.0))
        seld_in, seld_out = self.inverter(13.6, (2, 2.0), (4, 2.0))
        en_in, en_out = self.inverter(17.2, (1, 0.42), (1, 0.84))
        self.label("sel", "met2", sel_in, 7.0)
        self.label("en", "met2", en_in, 7.0)

        # Starving gate switches: pbias0 follows pbias while enabled, else vdd
        gate_n = self.mos("n", 19.6, N_ROW + ROW_H - 2.0, 1, 2.0, 0.15, gate="top", gate_span=(None, 20.93))
        gate_p = self.mos("p", 19.6, P_TOP - 2.0, 2, 2.0, 0.15, gate="top")
        pull = self.mos("p", 22.0, P_TOP - 0.42, 1, 0.42, 0.15, gate="top", source="open", gate_span=(None, 23.23))
        for device in (gate_n, gate_p):
            self.reach(device, "source", 19.2)
            self.reach(device, "drain", 21.2)
        self.reach(pull, "drain", 21.2)
        self.vwire("met2", 19.2, gate_n["source"] - 0.16, gate_p["source"] + 0.16)
        self.vwire("met2", 21.2, gate_n["drain"] - 0.16, max(gate_p["drain"], pull["drain"]) + 0.16)
        self.via1(21.2, PBIAS_Y)
        strip = pull["source_strips"][0]
        self.box("met1", 21.52, P_TOP - 0.355, strip + 0.13, P_TOP - 0.065)
        self.vwire("met1", 21.65, P_TOP - 0.355, VDD_Y)
        self.vwire("met2", 20.8, gate_n["gate"] - 0.16, TRACK_Y[0] + 0.16)
        self.via1(20.8, gate_n["gate"])
        self.vwire("met2", 23.1, TRACK_Y[0] - 0.16, pull["gate"] + 0.16)
        self.via1(23.1, pull["gate"])
        self.vwire("met3", 20.0, TRACK_Y[4] - 0.2, gate_p["gate"] + 0.2, 0.19)
        self.stack(20.0, gate_p["gate"], "met1", "met3")
        self.stack(20.0, TRACK_Y[4], "met1", "met3")

        # Control tracks into the mux
        self.track(0, [en_in, 20.8, 23.1])
        self.track(1, [sel_in, self.gate_line("sel", 1)])
        self.track(2, [sel_out, seld_in, self.gate_line("selb_p", 2), self.gate_line("selb_n", 2)])
        self.track(3, [seld_out, self.gate_line("seld", 3)])
        self.track(4, [en_out, 20.0, self.gate_line("enb", 4)])
        self.track(6, [19.2, self.x_stage[4] + 0.3])
        for x, index in ((sel_in, 1), (sel_out, 2), (seld_in, 2), (seld_out, 3), (en_in, 0), (en_out, 4),
                         (20.8, 0), (23.1, 0), (19.2, 6)):
            self.via1(x, TRACK_Y[index])
        ref_x = self.x_mux + 12.0
        self.track(0, [ref_x, self.gate_line("ref", 0)])
        self.label("ref", "met1", ref_x + 0.2, TRACK_Y[0])

    def track(self, index, xs):
        self.hwire("met1", min(xs) - 0.13, max(xs) + 0.13, TRACK_Y[index])

    # Starving bias: followers, tap string, subtraction and mirrors
    def starve(self):
        x = self.x_starve
        mirror_p = self.mos("plvt", x + 0.5, P_ROW, 2, 1.4, 0.5, gate="bottom", source=VDD_Y)
        copy_p = self.mos("plvt", x + 3.3, P_ROW, 2, 2.25, 0.5, gate="bottom", source=VDD_Y)
        sub = self.mos("plvt", x + 6.2, P_ROW, 10, 3.6, 1.0, gate="bottom", source=VDD_Y)
        sub_diode = self.mos("plvt", x + 20.3, P_ROW, 10, 3.6, 1.0, gate="bottom", source=VDD_Y)
        mirror_n = self.mos("n", x + 0.5, N_ROW + ROW_H - 2.25, 1, 2.25, 0.5, gate="top", source=VSS_LOW)
        fix = self.mos("n", x + 6.4, N_ROW + ROW_H - 0.7, 1, 0.7, 1.0, gate="top", source=VSS_LOW,
                       gate_span=(x + 6.9, x + 7.9))
        control = self.mos("nlvt", x + 9.2, N_ROW, 2, 2.15, 1.0, gate="bottom", gate_span=(x + 8.9, None))
        high = self.mos("nlvt", x + 13.0, N_ROW, 7, 3.2, 1.0, gate="bottom")
        middle = self.mos("nlvt", x + 23.4, N_ROW, 4, 3.5, 1.0, gate="bottom")
        self.hwire("met1", x + 6.3, x + 34.03, PBIAS_Y)
        self.label("vctrl", "met1", x + 9.0, control["gate"])
        self.label("vbias", "met1", x + 7.7, fix["gate"])

        # Drains to their nets
        drains = [(mirror_p, 2.8, PBIAS_Y, TRACK_Y[0]), (copy_p, 5.6, NBIAS_Y, None),
                  (sub, 19.7, TRACK_Y[0], None), (sub_diode, 33.9, PBIAS_Y, None),
                  (mirror_n, 2.0, NBIAS_Y, None), (fix, 8.4, TRACK_Y[0], None),
                  (control, 12.5, TRACK_Y[0], None), (high, 22.75, TRACK_Y[0], None),
                  (middle, 29.3, PBIAS_Y, None)]
        for device, drain_x, end, further in drains:
            self.reach(device, "drain", x + drain_x)
            far = further if further is not None else end
            self.vwire("met2", x + drain_x, min(device["drain"], far) - 0.16, max(device["drain"], far) + 0.16)
            self.via1(x + drain_x, end)
            if further is not None:
                self.via1(x + drain_x, further)
        self.track(0, [x + 2.8, x + 22.75])

        # Resistor rows, tap string from the bottom
        rows = {name: 15.5 + 2.2 * k for k, name in
                enumerate(["top_a", "top_b", "mid", "bot_a", "bot_b", "ctl", "hi", "midf"])}
        shapes = {"top_a": (0.35, 15.75), "top_b": (0.35, 15.75), "mid": (0.35, 14.1), "bot_a": (0.35, 20.95),
                  "bot_b": (0.35, 20.95), "ctl": (0.35, 9.77), "hi": (0.69, 8.96), "midf": (0.69, 5.85)}
        heads = {name: self.resistor(x + 0.5, rows[name], *shapes[name]) for name in rows}

        # Join the string
        self.via1(x + 1.0, rows["top_a"])
        self.vwire("met2", x + 1.0, VDD_Y, rows["top_a"])
        self.via1(x + 1.0, VDD_Y)
        self.vwire("met1", heads["top_a"][1], rows["top_a"], rows["top_b"], 0.125)
        self.vwire("met1", heads["top_b"][0], rows["top_b"], rows["mid"], 0.125)
        self.vwire("met1", heads["bot_a"][0], rows["bot_a"], rows["bot_b"], 0.125)
        join_y = rows["mid"] + 1.2
        self.via1(heads["mid"][1], rows["mid"])
        self.vwire("met2", heads["mid"][1], rows["mid"], join_y)
        self.hwire("met2", heads["mid"][1] - 0.13, heads["bot_a"][1] + 0.13, join_y)
        self.vwire("met2", heads["bot_a"][1], join_y, rows["bot_a"])
        self.via1(heads["bot_a"][1], rows["bot_a"])

        # Resistor ends to vss on one column
        vss_x = x + 34.5
        self.vwire("met2", vss_x, VSS_LOW - 0.16, rows["midf"] + 0.16)
        self.via1(vss_x, VSS_LOW)
        for name in ("bot_b", "ctl", "hi", "midf"):
            self.via1(heads[name][1], rows[name])
            self.hwire("met2", heads[name][1] - 0.13, vss_x + 0.13, rows[name])

        # Follower sources and tap gates up on metal 3
        lines = [(control["source"], 9.9, "ctl", False), (high["gate"], 14.5, "top_b", True),
                 (high["source"], 17.0, "hi", False), (middle["source"], 26.5, "midf", False)]
        for y, line_x, row, on_gate in lines:
            top = rows[row] + 1.0
            if on_gate:
                self.stack(x + line_x, y, "met1", "met3")
            else:
                self.via2(x + line_x, y)
            self.vwire("met3", x + line_x, y - 0.2, top + 0.2, 0.19)
            self.stack(x + line_x, top, "met2", "met3")
            self.hwire("met2", heads[row][0] - 0.13, x + line_x + 0.13, top)
            self.vwire("met2", heads[row][0], rows[row], top)
            self.via1(heads[row][0], rows[row])
        tapmid_x = heads["bot_a"][1]
        self.stack(tapmid_x, middle["gate"], "met1", "met3")
        self.vwire("met3", tapmid_x, middle["gate"] - 0.2, rows["bot_a"] + 0.7, 0.19)
        self.stack(tapmid_x, rows["bot_a"], "met1", "met3")

        # Tap filter caps beside the bias
        for index, (net_x, net_y) in enumerate(((x + 14.5, rows["top_b"] + 1.0), (tapmid_x, rows["bot_a"] + 0.5))):
            x1 = x + 36.0 + 34.0 * index
            self.mim(x1, 1.0, 32.0, 32.0)
            self.box("met3", x1 - 0.14, 0.1, x1 + 32.14, 1.0)
            for via_x in (x1 + 1.0, x1 + 11.0, x1 + 21.0, x1 + 31.0):
                self.via2(via_x, 0.5)
                self.via1(via_x, VSS_LOW)
                self.vwire("met2", via_x, VSS_LOW, 0.5, 0.185)
            self.via3(net_x, net_y)
            self.hwire("met4", net_x - 0.2, x1 + 31.6, net_y, 0.3)
            self.top_contacts(x1, x1 + 32.0, net_y)
        return heads

    def nodes(self):
        # Ring nodes on every other track, so that no two run side by side
        for node, track in ((0, 1), (4, 3), (1, 3), (2, 5), (3, 5)):
            out_x, _ = self.outputs[node]
            in_x = self.gates["n4"][0] if node == 4 else self.inputs[node]
            self.track(track, [out_x, in_x])
            self.stack(out_x, TRACK_Y[track], "met1", "met3")
            if node == 4:
                self.gate_line("n4", track)
            else:
                self.via1(in_x, TRACK_Y[track])
        self.label("n0", "met3", self.outputs[0][0], 3.0)
        self.label("n4", "met3", self.outputs[4][0], 8.0)

    def buses(self):
        # Join the two vss rails beside the bias
        self.vwire("met2", self.x_starve + 0.1, VSS_LOW, VSS_HIGH)
        self.via1(self.x_starve + 0.1, VSS_LOW)
        self.via1(self.x_starve + 0.1, VSS_HIGH)
        self.hwire("met1", self.x_stage[2], self.x_starve + 0.23, VSS_HIGH, 0.24)

        # Starving bias buses through every column
        mux_left = self.x_mux + 7.61 + SD + 0.25 - 0.165
        self.hwire("met1", mux_left, self.x_starve + 5.73, NBIAS_Y)
        self.hwire("met1", self.x_stage[4] + 0.17, self.x_starve + 5.0, PBIAS_Y)
        self.vwire("met2", self.x_stage[4] + 0.3, TRACK_Y[6] - 0.16, PBIAS_Y + 0.16)
        self.via1(self.x_stage[4] + 0.3, TRACK_Y[6])
        self.via1(self.x_stage[4] + 0.3, PBIAS_Y)

    def draw(self):
        self.rows()
        self.mux()
        for index in STAGE_ORDER:
            self.stage(index)
        self.control()
        self.starve()
        self.buses()
        self.nodes()


def main():
    parser = argparse.ArgumentParser(description="Draw the ring oscillator's layout.")
    parser.add_argument("--out", default="build/layout/ring.gds")
    args = parser.parse_args()
    ring = Ring()
    print("layout: drawing the ring")
    ring.draw()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ring.layout.write(str(out))
    box = ring.cell.bbox()
    width, height = box.width() / 1000, box.height() / 1000
    print(f"layout: wrote {out}, {width:.2f} x {height:.2f} um, area {width * height:.1f} um2")


if __name__ == "__main__":
    main()
