#!/usr/bin/env python3
"""Writes cells/ring_bank.sch: the segmented band bank of one ring node."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw_ringload import Sheet  # noqa: E402

# segment caps and units in fF; the unit of bit i is 2^i units
SEGMENT = {3: 9.7, 4: 39.5, 34: 26.9}
UNIT = {0: 1.72, 3: 1.09, 4: 3.03, 34: 0.18}
FOOTERS = {0: (), 3: (3,), 4: (4,), 34: (3, 4)}
UNIT_BITS = 3

# The ring bench's start snapshot sets plate0 to plate4, the nets that band0 to band4 switch
# straight to vss, so those keep their names: group 0's plates and the rails of groups 3 and 4.
RAIL = {3: "plate3", 4: "plate4", 34: "rail34"}

# One nmos_lvt fin at 21 nm is about 5.6 kohm at tt, so 0.9 fF a fin holds Ron x C to 5 ps there
# (about 9 ps at ss). On a rail the unit switch and the footer get half of it each.
CAP_PER_FIN = 0.9

ROW = 160
NOTES = {
    0: ["group 0: units of 1.72 fF, each switched straight to vss"],
    3: ["group 3: 9.7 fF segment and 1.09 fF units on a rail footed by band3"],
    4: ["group 4: 39.5 fF segment and 3.03 fF units on a rail footed by band4",
        "37.7 fF let band 16 run 0.7 % faster than band 15 at ff"],
    34: ["group 34: 26.9 fF segment and 0.18 fF units, footed by band3 and band4 in series",
         "each footer gets a quarter of the 5 ps, so 126 fins"],
}


def fins_for(cap, share):
    """Fins of a switch whose Ron x cap stays within share x 5 ps at tt."""
    return max(1, math.ceil(cap / (CAP_PER_FIN * share) - 1e-9))


class Bank(Sheet):
    def wire(self, x1, y1, x2, y2, net):
        self.lines.append("N %d %d %d %d {%s}" % (x1, y1, x2, y2, "lab=" + net if net else ""))

    def wire_load(self, x, y):
        """Wire load hanging below the wire at (x, y)."""
        self.wires += 1
        self.lines.append("C {capa.sym} %d %d 0 0 {name=Cw%d value=\\{0.15f*wscale\\} m=1}"
                          % (x, y + 30, self.wires))
        self.pin(x, y + 60, "vss")

    def capacitor(self, x, y, name, value):
        """Capacitor lying along y, its node side at x - 30."""
        self.lines.append("C {capa.sym} %d %d 3 0 {name=%s value=\\{%gf*cscale\\} m=1}" % (x, y, name, value))

    def switch(self, x, y, name, fins, bit):
        """nmos switch with its gate at (x, y), drain 30 above and source 30 below x + 40."""
        self.lines.append("C {sym/nfet.sym} %d %d 0 0 {name=%s model=nmos_lvt nfin=%d l=21n m=1}"
                          % (x + 20, y, name, fins))
        self.wire(x - 30, y, x, y, "band%d" % bit)
        self.pin(x - 30, y, "band%d" % bit)
        self.wire(x + 40, y, x + 70, y, "vss")
        self.pin(x + 70, y, "vss", 1)


def draw():
    sheet = Bank()
    sheet.text(-400, -300, "ring_bank: segmented band bank of one ring node", 0.3)
    sheet.text(-400, -270, "drawn by cells/draw_ring_bank.py", 0.25)
    pins = [("iopin", "vss")] + [("ipin", "band%d" % bit) for bit in range(5)]
    for number, (kind, net) in enumerate(pins):
        sheet.lines.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (kind, -200 + 20 * number, number + 2, net))
    sheet.lines.append("C {iopin.sym} 0 -80 0 0 {name=p1 lab=node}")

    sheet.text(460, -260, "band3 and band4 pick one of four segments, band0 to band2 add up to seven units", 0.25)
    sheet.text(460, -235, "whose size grows with the segment, so band steps stay near equal in frequency ratio", 0.25)
    sheet.text(460, -200, "Every group returns to vss through its own rail and footer, so no decoder is needed.", 0.2)
    sheet.text(460, -180, "An open rail floats, and its junctions and wire load then sit in series with its caps.", 0.2)
    sheet.text(460, -160, "They set the top band in place of a fixed cap, and move the segment edges by corner.", 0.2)
    sheet.text(460, -125, "switches: one 21 nm fin for each 0.9 fF closed, Ron C 5 ps at tt, about 9 ps at ss", 0.2)
    sheet.text(460, -105, "on a rail the unit switch and the footer share the 5 ps", 0.2)
    sheet.text(460, -70, "plate0 to plate4 name the nets that band0 to band4 switch straight to vss,", 0.2)
    sheet.text(460, -50, "because the ring bench's start snapshot sets them", 0.2)

    sheet.wire(0, -20, 20, -20, "node")
    sheet.wire_load(20, -20)
    y, last = 0, 0
    for group in (0, 3, 4, 34):
        rail = RAIL.get(group)
        share = 0.5 if group else 1.0
        top = y
        for line, words in enumerate(NOTES[group]):
            sheet.text(460, top + 20 * line, words, 0.2)

        if group:
            sheet.wire(0, y, 30, y, "node")
            sheet.capacitor(60, y, "Cs%d" % group, SEGMENT[group])
            sheet.wire(90, y, 340, y, rail)
            last, y = y, y + ROW

        # units
        for bit in range(UNIT_BITS):
            cap = UNIT[group] * (1 << bit)
            sheet.wire(0, y, 30, y, "node")
            sheet.capacitor(60, y, "Cu%d_%d" % (group, bit), cap)
            plate = "" if group else "plate%d" % bit
            sheet.wire(90, y, 260, y, plate)
            sheet.wire_load(130, y)
            if plate:
                sheet.name(190, y, plate)
            sheet.switch(220, y + 30, "Nu%d_%d" % (group, bit), fins_for(cap, share), bit)
            if group:
                sheet.wire(260, y + 60, 340, y + 60, rail)
            else:
                sheet.wire(260, y + 60, 260, y + 80, "vss")
                sheet.pin(260, y + 80, "vss", 1)
            last, y = y, y + ROW
        if not group:
            continue

        # rail and its footers
        sheet.wire(340, top, 340, y, rail)
        sheet.wire(340, top, 400, top, rail)
        sheet.wire_load(400, top)
        sheet.name(370, top, rail)
        bits = FOOTERS[group]
        rail_cap = SEGMENT[group] + (2 ** UNIT_BITS - 1) * UNIT[group]
        for position, bit in enumerate(bits):
            sheet.switch(300, y + 30, "Nf%d_%d" % (group, bit), fins_for(rail_cap, 0.5 / len(bits)), bit)
            sheet.wire(340, y + 60, 340, y + 100, "")
            if position == len(bits) - 1:
                sheet.pin(340, y + 100, "vss", 1)
            else:
                sheet.wire(340, y + 80, 400, y + 80, "")
                sheet.wire_load(400, y + 80)
            y += 100
        y += 60

    sheet.wire(0, -80, 0, last, "node")
    return sheet


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("ring_bank.sch")
    target.write_text("\n".join(draw().lines) + "\n")


if __name__ == "__main__":
    main()
