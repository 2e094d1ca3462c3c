#!/usr/bin/env python3
"""Layout of one gm_cell from the SG13G2 PCells, written to build/gds/gm_cell.gds."""

import argparse
import os
import shutil
import sys
import tempfile
from collections import defaultdict, namedtuple
from pathlib import Path

import klayout.db as db

OUTPUT = Path("build/gds/gm_cell.gds")

# Finger sizes, (w, l) in um; the patterns below set the finger counts
INPUT_UNIT = (1.85, 1.5)    # two fingers a unit, W/L 2.47 in all for IC 2.4 narrow and 14 wide
PASS_SWITCH = (3.0, 0.13)   # 2.7 kohm at slow_hot with the input 60 mV under vcm
PULL_DOWN = (0.5, 0.13)     # only holds the switched gates at vss in wide mode
TAIL = (8.0, 8.0)           # sink 24 fingers, its diode 12, each CMFB tail 6
LOAD = (7.0, 1.0)           # 4 fingers a side; L 1 um keeps the load-gate pole high
CMFB_DIODE = (7.0, 1.0)     # 2 fingers each, K = 2 to each load
DDA_HALF = (0.8, 2.0)       # each 1.6 um pair device is drawn as two halves for a common centroid

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "itail", "mode", "moden", "cmfb", "pgate"]

# GDS layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# Geometry (um)
FINGER_GAP = 0.4        # Activ to Activ between fingers
GROUP_GAP = 2.0
STUB = 0.16             # Metal1 of the PCell's source and drain columns
CONTACT = 0.16
CUT = 0.19              # Via1 and Via2
PAD = 0.29              # metal around a via cut, 0.05 on every side
TRACK = 0.3             # Metal2 and Metal3 lines, under the wide-metal width
TRACK_PITCH = 0.7
TAP = 0.6               # Activ width of tie bars and rings
TAP_METAL = 0.28
TAP_CONTACT_PITCH = 0.4
RING_MARGIN = 0.8

Finger = namedtuple("Finger", "kind w l gate left right")
# Source and drain tracks are listed from the tie bar up, gate tracks from the fingers up.
Band = namedtuple("Band", "groups tie sd_tracks gate_tracks")

# Devices by pattern key: gate, left column, right column
INPUT_ROW = {"U0P": ("inp", "tail", "outn"), "U1P": ("gsp", "tail", "outn"), "U2P": ("gsp", "tail", "outn"),
             "U0N": ("inn", "tail", "outp"), "U1N": ("gsn", "tail", "outp"), "U2N": ("gsn", "tail", "outp")}
TAIL_ROW = {"T": ("itail", "vss", "tail"), "D": ("itail", "vss", "itail")}
DDA_ROW = {"A1": ("outp", "csa", "cmfbs"), "A2": ("vcm", "csa", "cmfb"),
           "B1": ("outn", "csb", "cmfbs"), "B2": ("vcm", "csb", "cmfb")}
CMFB_TAIL_ROW = {"TA": ("itail", "vss", "csa"), "TB": ("itail", "vss", "csb")}
LOAD_ROW = {"LP": ("pgate", "vdd", "outp"), "LN": ("pgate", "vdd", "outn")}
CMFB_DIODE_ROW = {"CP": ("cmfb", "vdd", "cmfb"), "CS": ("cmfbs", "vdd", "cmfbs")}


def row(kind, size, pattern, devices, tie):
    """Fingers for a pattern of device keys, where x is a dummy tied to the band's supply."""
    return [Finger(kind, *size, *(devices[key] if key != "x" else (tie, tie, tie))) for key in pattern.split()]


def widths(band):
    return [sum(finger.l + 0.68 + FINGER_GAP for finger in group) - FINGER_GAP for group in band.groups]


def nmos_bands():
    """Bottom to top."""
    tail = Band([row("nmos", TAIL, "x T D T T D T T D T x", TAIL_ROW, "vss")], "vss", ["tail", "itail"], ["itail"])
    # the CMFB tails share the sink's diode, so the two rows cross their halves for a common centroid
    cmfb_tails = [Band([row("nmos", TAIL, pattern, CMFB_TAIL_ROW, "vss")], "vss", ["csa", "csb"], ["itail"])
                  for pattern in ("x TA TB TA TB TA TB x", "x TB TA TB TA TB TA x")]
    cmfb = Band([row("nmos", DDA_HALF, "x A1 A2 A2 A1 B1 B2 B2 B1 x", DDA_ROW, "vss")],
                "vss", ["cmfbs", "csa", "csb", "cmfb"], ["outp", "vcm", "outn"])
    switches = {"SP": ("mode", "vss", "gsp"), "SN": ("mode", "gsn", "vss")}
    inputs = Band([row("nmos", PULL_DOWN, "SP", switches, "vss"),
                   row("nmos", INPUT_UNIT, "x U2P U1N U2N U1P U0P U0N U0N U0P U1P U2N U1N U2P x", INPUT_ROW, "vss"),
                   row("nmos", PULL_DOWN, "SN", switches, "vss")],
                  "vss", ["gsp", "outp", "tail", "outn", "gsn"], ["gsp", "inp", "mode", "inn", "gsn"])
    return [tail, tail, tail, tail, *cmfb_tails, cmfb, inputs]


def pmos_bands():
    switches = {"SP": ("mode", "inp", "gsp"), "SN": ("mode", "gsn", "inn")}
    middle = Band([row("pmos", PASS_SWITCH, "SP", switches, "vdd"),
                   row("pmos", CMFB_DIODE, "x CP CS CS CP x", CMFB_DIODE_ROW, "vdd"),
                   row("pmos", PASS_SWITCH, "SN", switches, "vdd")],
                  "vdd", ["cmfbs", "gsp", "inp", "inn", "gsn", "cmfb"], ["cmfbs", "mode", "cmfb"])
    loads = Band([row("pmos", LOAD, "x LP LN LP LN LN LP LN LP x", LOAD_ROW, "vdd")],
                 "vdd", ["outp", "outn", "vdd"], ["pgate"])
    return [middle, loads]


# Metal3 columns outside the rings, from the cell outwards. A paired net has a column on its own
# side and the rest have one on both, so every track spans its band and both halves see the same
# neighbours.
PAIRED = {"left": ["outp", "inp", "gsp"], "right": ["outn", "inn", "gsn"]}
SHARED = ["mode", "cmfb", "itail", "cmfbs", "csa", "csb", "tail"]
COLUMN_PITCH = 1.0


class Drawing:
    def __init__(self):
        tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
        if not tech.is_dir():
            raise SystemExit(f"gm_cell: no SG13G2 KLayout technology at {tech}")
        sys.path.append(str(tech / "python"))
        sys.path.append(str(tech / "python/pycell4klayout-api/source/python"))

        # The PCell library writes its preprocessed modules to the temporary folder under fixed
        # names and deletes them after import, so two runs at once race: give each run its own.
        private = tempfile.mkdtemp(prefix="gm_cell_")
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = None
            shutil.rmtree(private, ignore_errors=True)

        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("gm_cell")
        self.devices = {}
        self.tracks = defaultdict(list)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def device(self, kind, w, l):
        key = (kind, w, l)
        if key not in self.devices:
            cell = self.layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"})
            contacts = self.layout.find_layer(*CONT)
            if cell is None or cell.bbox().empty() or contacts is None or cell.shapes(contacts).is_empty():
                raise SystemExit(f"gm_cell: the {kind} PCell came out empty for w={w} l={l}")
            self.devices[key] = cell
        return self.devices[key]

    def stub(self, x, y0, y1):
        self.box(METAL1, x - STUB / 2, min(y0, y1), x + STUB / 2, max(y0, y1))

    def via(self, lower, cut, upper, x, y):
        self.box(cut, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        for metal in (lower, upper):
            self.box(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def tap(self, left, bottom, right, top, implant):
        """Tie strip along its long side, with one row of contacts kept clear of its ends."""
        self.box(ACTIV, left, bottom, right, top)
        if implant:
            self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        upright = right - left < top - bottom
        length = (top - bottom) if upright else (right - left)
        count = int((length - 0.7 - CONTACT) / TAP_CONTACT_PITCH) + 1
        start = (length - (count - 1) * TAP_CONTACT_PITCH) / 2
        middle = (left + right) / 2 if upright else (bottom + top) / 2
        for k in range(count):
            along = snap(start + k * TAP_CONTACT_PITCH) + (bottom if upright else left)
            x, y = (middle, along) if upright else (along, middle)
            self.box(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        if upright:
            self.box(METAL1, middle - TAP_METAL / 2, bottom, middle + TAP_METAL / 2, top)
        else:
            self.box(METAL1, left, middle - TAP_METAL / 2, right, middle + TAP_METAL / 2)

    def ring(self, left, bottom, right, top, implant):
        """Tie ring whose inner edge is the given box."""
        self.tap(left - TAP, bottom - TAP, left, top + TAP, implant)
        self.tap(right, bottom - TAP, right + TAP, top + TAP, implant)
        self.tap(left - TAP / 2, bottom - TAP, right + TAP / 2, bottom, implant)
        self.tap(left - TAP / 2, top, right + TAP / 2, top + TAP, implant)

    def finger(self, finger, x, y, tie):
        """One finger with its Activ at (x, y); returns its gate and column stubs as (net, x)."""
        cell = self.device(finger.kind, finger.w, finger.l)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        # centres of the PCell's contact columns and gate
        left, right, gate = x + 0.15, x + finger.l + 0.53, x + 0.34 + finger.l / 2
        top = y + finger.w

        # gate contact
        poly = max(finger.l, 0.3)
        self.box(GATPOLY, gate - poly / 2, top + 0.18, gate + poly / 2, top + 0.6)
        self.box(CONT, gate - CONTACT / 2, top + 0.31, gate + CONTACT / 2, top + 0.47)
        self.box(METAL1, gate - 0.13, top + 0.26, gate + 0.13, top + 0.52)

        # a dummy's gate is strapped to its left column
        if finger.gate == finger.left == finger.right == tie:
            self.box(METAL1, left - STUB / 2, top - 0.1, gate + 0.13, top + 0.52)
            return [], [(tie, left), (tie, right)]
        return [(finger.gate, gate)], [(finger.left, left), (finger.right, right)]

    def band(self, band, bottom, left_edge, right_edge, implant):
        """Draws a band from its tie bar up and returns its top."""
        # The bar runs into the ring's sides so that their Metal1 joins.
        self.tap(left_edge - TAP / 2, bottom, right_edge + TAP / 2, bottom + TAP, implant)
        bar = bottom + TAP / 2
        sd_rows = [bottom + TAP + 0.55 + k * TRACK_PITCH for k in range(len(band.sd_tracks))]
        activ = sd_rows[-1] + 0.5
        tallest = max(finger.w for group in band.groups for finger in group)
        gate_rows = [activ + tallest + 0.97 + k * TRACK_PITCH for k in range(len(band.gate_tracks))]

        # A net listed twice gets its vias on the first track, and the second one is a shield
        # joined through the net's columns.
        tracks = {(net, y): [] for net, y in zip(band.sd_tracks + band.gate_tracks, sd_rows + gate_rows)}
        sd_row = {net: y for net, y in reversed(list(zip(band.sd_tracks, sd_rows)))}
        gate_row = {net: y for net, y in reversed(list(zip(band.gate_tracks, gate_rows)))}

        # fingers, centred on x = 0
        x = first = snap(-self.half_width(band))
        gates, sources = [], []
        for group, width in zip(band.groups, widths(band)):
            if group[0].kind == "pmos":
                # one pSD over the group, since each PCell's own leaves slivers between fingers
                self.box(PSD, x - 0.18, activ - 0.3, x + width + 0.18, activ + group[0].w + 0.8)
            for finger in group:
                gate_stubs, sd_stubs = self.finger(finger, x, activ, band.tie)
                gates += [(net, stub, activ + finger.w + 0.52) for net, stub in gate_stubs]
                sources += sd_stubs
                x = snap(x + finger.l + 0.68 + FINGER_GAP)
            x = snap(x - FINGER_GAP + GROUP_GAP)
        last = x - GROUP_GAP

        # stubs down to the source and drain tracks and the tie bar, up to the gate tracks
        for net, stub in sources:
            if net in sd_row:
                self.via(METAL1, VIA1, METAL2, stub, sd_row[net])
                tracks[net, sd_row[net]].append(stub)
            self.stub(stub, activ, bar if net == band.tie else sd_row[net])
        for net, stub, pad in gates:
            self.stub(stub, pad, gate_row[net])
            self.via(METAL1, VIA1, METAL2, stub, gate_row[net])
            tracks[net, gate_row[net]].append(stub)

        # every track spans the band, a supply shield included
        for (net, y), xs in tracks.items():
            left, right = min([first, *xs]), max([last, *xs])
            if net == band.tie:
                self.box(METAL2, left - 0.2, y - TRACK / 2, right + 0.2, y + TRACK / 2)
            else:
                self.tracks[net].append((y, left, right))
        return max([*gate_rows, activ + tallest + 0.6]) + 0.65

    def stack(self, bands, bottom, implant):
        """Bands inside one tie ring; returns the ring's outer box."""
        half = snap(max(self.half_width(band) for band in bands) + RING_MARGIN)
        y = bottom + TAP + 0.6
        for band in bands:
            y = self.band(band, y, -half, half, implant)
        self.ring(-half, bottom + TAP, half, y, implant)
        return -half - TAP, bottom, half + TAP, y + TAP

    @staticmethod
    def half_width(band):
        return (sum(widths(band)) + GROUP_GAP * (len(band.groups) - 1)) / 2

    def channels(self, edge):
        """Metal3 columns that join each net's tracks, outside the rings."""
        columns = defaultdict(list)
        for side, sign in (("left", -1), ("right", 1)):
            for k, net in enumerate(PAIRED[side] + SHARED):
                columns[net].append(sign * snap(edge + 1.0 + k * COLUMN_PITCH))
        for net, tracks in self.tracks.items():
            if len(tracks) > 1 and net not in columns:
                raise SystemExit(f"gm_cell: net {net} runs on {len(tracks)} tracks but has no column")

        for net, tracks in self.tracks.items():
            xs = columns.get(net, [])
            for y, left, right in tracks:
                for column in xs:
                    self.via(METAL2, VIA2, METAL3, column, y)
                left, right = min([left, *xs]), max([right, *xs])
                self.box(METAL2, left - 0.2, y - TRACK / 2, right + 0.2, y + TRACK / 2)
            ys = [y for y, _, _ in tracks]
            for column in xs:
                self.box(METAL3, column - TRACK / 2, min(ys) - 0.2, column + TRACK / 2, max(ys) + 0.2)
        return columns

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    drawing = Drawing()

    # NMOS under a substrate ring, PMOS above in one well with its own ring
    nmos = drawing.stack(nmos_bands(), 0.0, True)
    pmos = drawing.stack(pmos_bands(), nmos[3] + 2.0, False)
    drawing.box(NWELL, pmos[0] - 0.4, pmos[1] - 0.4, pmos[2] + 0.4, pmos[3] + 0.4)

    columns = drawing.channels(max(nmos[2], pmos[2] + 0.4))

    # moden drives nothing in this cell, so its pin is a bare piece of Metal3 beside the channel.
    x = snap(max(max(xs) for xs in columns.values()) + COLUMN_PITCH)
    drawing.box(METAL3, x - TRACK / 2, pmos[3] - 2.0, x + TRACK / 2, pmos[3])

    # pins
    pins = {"vss": (METAL1, 0.0, nmos[1] + TAP / 2), "vdd": (METAL1, 0.0, pmos[3] - TAP / 2),
            "moden": (METAL3, x, pmos[3] - 1.0)}
    for port in PORTS:
        if port in pins:
            drawing.label(pins[port][0], port, *pins[port][1:])
        elif port in columns:
            drawing.label(METAL3, port, columns[port][0], max(y for y, _, _ in drawing.tracks[port]))
        elif port in drawing.tracks:
            y, left, right = drawing.tracks[port][0]
            drawing.label(METAL2, port, (left + right) / 2, y)
        else:
            raise SystemExit(f"gm_cell: port {port} has no wire to label")

    drawing.write(args.output)
    box = drawing.top.dbbox()
    count = drawing.top.child_instances()
    print(f"gm_cell: {box.width():.2f} x {box.height():.2f} um, {count} instances, {args.output}")


if __name__ == "__main__":
    main()
