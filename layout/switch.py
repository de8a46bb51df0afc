# Drawing helpers for the sg13_hv switch cells, used by lna_bypass.py and switch_trials.py
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import GATPOLY, CONT, THICK_OXIDE, MIM, METAL, M1, M2, M3, M4, M5, TM1, TM2, Sheet, kit_layout  # noqa: E402,F401

# Sheet resistance at the high-resistance corner, ohm per square (the kit's Magic extraction deck)
SHEET = {M1: 0.135, M2: 0.103, M3: 0.103, M4: 0.103, M5: 0.103, TM1: 0.021, TM2: 0.0145}

# sg13_hv fingers in the PCell, l = 0.45 um
FINGER_PITCH = 0.83
ROW_EXTRA = 0.3


def sheet_ohm(low, high):
    """Sheet resistance of metals low to high in parallel."""
    return 1 / sum(1 / SHEET[level] for level in range(low, high + 1))


def mim(sheet, width, length, **place):
    """A cap_cmim: the MIM (top plate) and the Metal5 bottom plate."""
    device = sheet.device("cmim", {"w": width, "l": length}, **place)
    device.plate = device.boxes(METAL[TM1])[0]
    device.bottom = device.boxes(METAL[M5])[0]
    return device


def rppd(sheet, width, length, bends=0, **place):
    """An rppd with 'bar 0' and its two Metal1 heads in ends. With bends, length is that of one segment."""
    device = sheet.device("rppd", {"w": width, "l": length, "b": bends}, **place)
    device.ends = device.boxes(METAL[M1])
    return device


def tie_ring(sheet, left, bottom, right, top, width=1.0):
    """A ptap1 ring inside the box: full bars along the bottom and top, the sides between them.

    The side bars stop 0.5 um short of the others, because abutting bars put their
    contact arrays closer than Cnt.b allows. Metal1 runs on across the gaps."""
    gap = 0.5
    bars = [sheet.device("ptap1", {"w": right - left, "l": width}, left=left, bottom=bottom),
            sheet.device("ptap1", {"w": right - left, "l": width}, left=left, top_side=top)]
    height = top - bottom - 2 * width - 2 * gap
    bars += [sheet.device("ptap1", {"w": width, "l": height}, left=x, bottom=bottom + width + gap)
             for x in (left, right - width)]
    metals = [bar.boxes(METAL[M1])[0] for bar in bars]
    sheet.metal(M1, left + 0.2, bottom + 0.1, right - 0.2, bottom + width - 0.1)
    sheet.metal(M1, left + 0.2, top - width + 0.1, right - 0.2, top - 0.1)
    sheet.metal(M1, left + 0.1, bottom + 0.2, left + width - 0.1, top - 0.2)
    sheet.metal(M1, right - width + 0.1, bottom + 0.2, right - 0.1, top - 0.2)
    return metals


class Switch:
    """An sg13_hv_nmos switch of the given width as rows of PCells, l = 0.45 um.

    Rows run along x in pairs that face each other across a shared drain bus, with
    a source bus between pairs. A ptap1 ring on VSS encloses the rows and the Metal1
    gate line on their left, which joins the gate bars and leaves below the ring on
    Metal2. Outside the ring, sources leave on a strap on the left and drains on
    one on the right, Metal2 up to source_top and drain_top. Buses reach bus_top.
    """

    def __init__(self, sheet, width, finger, rows, x, y, bus=1.2, strap=3.0, bus_top=M3,
                 source_top=M5, drain_top=M5):
        fingers = round(width / finger)
        per_row = fingers // rows
        if per_row * rows != fingers or rows % 2:
            raise ValueError(f"{fingers} fingers do not fill {rows} rows in pairs")
        self.width, self.finger, self.rows, self.per_row = width, finger, rows, per_row
        self.sheet, self.bus, self.bus_top = sheet, bus, bus_top
        self.source_top, self.drain_top = source_top, drain_top
        length = per_row * FINGER_PITCH + ROW_EXTRA
        self.x, self.length = x, length
        self.gate_x = (x - 1.3, x - 0.8)
        self.source_x = (x - 3.5 - strap, x - 3.5)
        self.drain_x = (x + length + 2.2, x + length + 2.2 + strap)
        params = {"w": finger * per_row, "l": 0.45, "ng": per_row}

        # Rows from the bottom: source bus, row facing up, drain bus, row facing down
        self.sources, self.drains, gate_bars = [], [], []
        level = y
        for pair in range(rows // 2):
            self.sources.append((level, level + bus))
            activ = level + bus + 0.3
            device = sheet.device("nmosHV", params, x, activ)
            drain_bus = (activ + finger + 0.86, activ + finger + 0.86 + bus)
            gate_bars.append(self._row(device, activ, finger, self.sources[-1], drain_bus, up=True))
            self.drains.append(drain_bus)
            activ = drain_bus[1] + 0.86
            device = sheet.device("nmosHV", params, x, activ)
            source_bus = (activ + finger + 0.3, activ + finger + 0.3 + bus)
            gate_bars.append(self._row(device, activ, finger, source_bus, drain_bus, up=False))
            level = source_bus[0]
        self.sources.append((level, level + bus))
        self.bottom, self.top = y, level + bus

        # Buses: sources from Metal1 under the rows, drains from Metal2, each carried
        # on over the ring to its strap, whose own cuts join them
        for low, high in self.sources:
            sheet.stack(x, low, x + length, high, M1, bus_top)
            for level in range(M2, bus_top + 1):
                sheet.metal(level, self.source_x[0], low, x, high)
        for low, high in self.drains:
            sheet.stack(x, low, x + length, high, M2, bus_top)
            for level in range(M2, bus_top + 1):
                sheet.metal(level, x + length, low, self.drain_x[1], high)
        sheet.stack(self.source_x[0], self.bottom, self.source_x[1], self.top, M2, source_top)
        sheet.stack(self.drain_x[0], self.bottom, self.drain_x[1], self.top, M2, drain_top)

        # Gate line, leaving through the ring on Metal2
        for bar in gate_bars:
            sheet.metal(M1, self.gate_x[0], bar.bottom, bar.left, bar.top)
        self.gate_pad = db.DBox(self.gate_x[0] - 0.1, self.bottom - 1.6, self.gate_x[1] + 0.1, self.bottom - 0.8)
        sheet.metal(M1, self.gate_x[0], self.gate_pad.bottom, self.gate_x[1], max(bar.top for bar in gate_bars))
        sheet.stack(self.gate_pad.left, self.gate_pad.bottom, self.gate_pad.right, self.gate_pad.top, M1, M2)

        sheet.rect(THICK_OXIDE, x - 0.27, self.bottom, x + length + 0.27, self.top)
        self.ring = db.DBox(x - 2.9, self.bottom - 3.2, x + length + 1.6, self.top + 1.6)
        tie_ring(sheet, self.ring.left, self.ring.bottom, self.ring.right, self.ring.top)
        self.left, self.right = self.source_x[0], self.drain_x[1]

    def _row(self, device, activ, finger, source_bus, drain_bus, up):
        sheet = self.sheet
        strips = sorted(device.boxes(METAL[M1]), key=lambda box: box.left)
        fingers = sorted(device.boxes(GATPOLY), key=lambda box: box.left)

        # sources straight onto their bus on Metal1
        for strip in strips[0::2]:
            if up:
                sheet.metal(M1, strip.left, source_bus[1], strip.right, strip.bottom)
            else:
                sheet.metal(M1, strip.left, strip.top, strip.right, source_bus[0])

        # drains up to Metal2 and across the gate bar to their bus
        for strip in strips[1::2]:
            sheet.stack(strip.left - 0.065, strip.bottom + 0.3, strip.right + 0.065, strip.top - 0.3, M1, M2)
            if up:
                sheet.metal(M2, strip.left - 0.065, strip.bottom + 0.3, strip.right + 0.065, drain_bus[0])
            else:
                sheet.metal(M2, strip.left - 0.065, drain_bus[1], strip.right + 0.065, strip.top - 0.3)

        # poly bar on the fingers' drain-bus ends, one contact a finger
        first, last = fingers[0], fingers[-1]
        low = first.top if up else first.bottom - 0.42
        sheet.rect(GATPOLY, first.left, low, last.right, low + 0.42)
        for poly in fingers:
            middle = (poly.left + poly.right) / 2
            sheet.rect(CONT, middle - 0.08, low + 0.13, middle + 0.08, low + 0.29)
        return sheet.metal(M1, first.left, low + 0.04, last.right, low + 0.38)

    def strap_ohm(self, source_exit, drain_exit):
        """Source plus drain strap resistance (ohm) at the high-resistance corner.

        The current is taken as spread evenly over the fingers. A bus carries its rows'
        share along the rows (a third of its end-to-end resistance) and over its run to
        the strap, and a strap carries the buses' shares along its height to its exit,
        a y coordinate. Each piece counts with its current's share squared."""
        rows, length, bus = self.rows, self.length, self.bus
        last = len(self.sources) - 1
        source_shares = [(1 if index in (0, last) else 2) / rows for index in range(len(self.sources))]
        drain_shares = [2 / rows] * len(self.drains)
        x = self.gate_x[1] + 0.8
        top = self.bus_top
        source_bus = sheet_ohm(M1, top) * length / bus / 3 + sheet_ohm(M2, top) * (x - self.source_x[1]) / bus
        drain_bus = sheet_ohm(M2, top) * length / bus / 3 + sheet_ohm(M2, top) * (self.drain_x[0] - x - length) / bus
        total = sum(share ** 2 for share in source_shares) * source_bus
        total += sum(share ** 2 for share in drain_shares) * drain_bus
        total += self._strap(self.sources, source_shares, self.source_x, source_exit, self.source_top)
        total += self._strap(self.drains, drain_shares, self.drain_x, drain_exit, self.drain_top)
        return total

    def _strap(self, buses, shares, span, exit, top):
        sheet = sheet_ohm(M2, top) / (span[1] - span[0])
        taps = [((low + high) / 2, share) for (low, high), share in zip(buses, shares)]
        points = sorted([centre for centre, _ in taps] + [exit])
        total = 0.0
        for lower, upper in zip(points, points[1:]):
            if upper <= exit:
                carried = sum(share for centre, share in taps if centre <= lower)
            else:
                carried = sum(share for centre, share in taps if centre >= upper)
            total += carried ** 2 * sheet * (upper - lower)
        return total
