#!/usr/bin/env python3
"""Writes cells/ringload.sch: the ring's dummy loads, one column a ring node."""

import sys
from pathlib import Path

NODES = 8
PITCH = 600
ROW_CLOCK, ROW_SAMPLER, ROW_GATE = 150, 450, 850

# real loads in the loop: clkbuf on the odd nodes, sampler on ph0 and ph4, divider and the
# slip detector's data pin on ph2, the slip detector's inverter on ph0
CLOCK_DUMMY = (0, 2, 4, 6)
SAMPLER_DUMMY = (1, 2, 3, 5, 6, 7)
GATE_DUMMY = {0: (4, 5), 2: (1, 8)}
GATE_FULL = (5, 13)

WIRE = "\\{0.15f*wscale\\}"


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.wires = 0

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append("N %d %d %d %d {lab=%s}" % (x1, y1, x2, y2, net))

    def pin(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, flip, self.labels, net))

    def name(self, x, y, net):
        self.labels += 1
        self.lines.append("C {lab_wire.sym} %d %d 0 0 {name=l%d lab=%s}" % (x, y, self.labels, net))

    def text(self, x, y, words, size=0.2):
        self.lines.append("T {%s} %d %d 0 0 %s %s {}" % (words, x, y, size, size))

    def wire_cap(self, x, y):
        """0.15 fF from the wire at (x, y) to vss, hanging below it."""
        self.wires += 1
        self.lines.append("C {capa.sym} %d %d 0 0 {name=Cw%d value=%s m=1}" % (x, y + 30, self.wires, WIRE))
        self.pin(x, y + 60, "vss")

    def inverter(self, xg, y, name, fins, net_in, net_out, out_end, source="vss"):
        """Inverter with its gate bar at xg; the output runs right to out_end.

        With net_out None the pair is a gate load only, each drain tied to its own rail.
        """
        xd = xg + 40
        self.lines.append("C {sym/pfet.sym} %d %d 2 1 {name=N%sp model=pmos_lvt nfin=%d l=21n}"
                          % (xg + 20, y - 50, name, fins[0]))
        self.lines.append("C {sym/nfet.sym} %d %d 0 0 {name=N%sn model=nmos_lvt nfin=%d l=21n}"
                          % (xg + 20, y + 50, name, fins[1]))
        self.wire(xg, y - 50, xg, y + 50, net_in)
        if net_out is None:
            self.wire(xd, y - 20, xd, y - 80, "vdd")
            self.wire(xd, y + 20, xd, y + 80, "vss")
        else:
            self.wire(xd, y - 20, xd, y + 20, net_out)
            self.wire(xd, y, out_end, y, net_out)
        self.wire(xd, y - 80, xd, y - 100, "vdd")
        self.pin(xd, y - 100, "vdd", 1)
        self.wire(xd, y - 50, xd + 30, y - 50, "vdd")
        self.pin(xd + 30, y - 50, "vdd", 1)
        self.wire(xd, y + 50, xd + 30, y + 50, "vss")
        self.pin(xd + 30, y + 50, "vss", 1)
        if source == "vss":
            self.wire(xd, y + 80, xd, y + 100, "vss")
            self.pin(xd, y + 100, "vss", 1)


def column(sheet, k):
    xb = k * PITCH
    node = "ph%d" % k
    sheet.lines.append("C {ipin.sym} %d -20 0 0 {name=p%d lab=%s}" % (xb, k + 4, node))
    sheet.wire(xb, -20, xb, ROW_GATE, node)

    if k in CLOCK_DUMMY:
        y = ROW_CLOCK
        sheet.wire(xb, y, xb + 100, y, node)
        sheet.inverter(xb + 100, y, "ci%d" % k, (24, 24), node, "cm%d" % k, xb + 260)
        sheet.name(xb + 190, y, "cm%d" % k)
        sheet.wire_cap(xb + 230, y)
        sheet.inverter(xb + 260, y, "cd%d" % k, (60, 48), "cm%d" % k, None, None)

    if k in SAMPLER_DUMMY:
        y = ROW_SAMPLER
        coupled, mid, foot = ("sc%d" % k, "sm%d" % k, "sf%d" % k)
        sheet.wire(xb, y, xb + 30, y, node)
        sheet.lines.append("C {capa.sym} %d %d 3 0 {name=Csc%d value=\\{6f*cscale\\} m=1}" % (xb + 60, y, k))
        sheet.wire(xb + 90, y, xb + 160, y, coupled)
        sheet.name(xb + 100, y, coupled)
        sheet.wire_cap(xb + 140, y)
        sheet.wire(xb + 120, y, xb + 120, y - 150, coupled)
        sheet.wire(xb + 120, y - 150, xb + 170, y - 150, coupled)
        sheet.lines.append("C {res.sym} %d %d 3 0 {name=Rsf%d value=\\{200k*rscale\\} m=1}" % (xb + 200, y - 150, k))
        sheet.wire(xb + 230, y - 150, xb + 260, y - 150, mid)
        sheet.wire(xb + 260, y - 150, xb + 260, y, mid)
        sheet.inverter(xb + 160, y, "sa%d" % k, (4, 4), coupled, mid, xb + 330, source=foot)
        sheet.name(xb + 290, y, mid)
        sheet.wire_cap(xb + 310, y)
        sheet.wire(xb + 200, y + 80, xb + 200, y + 130, foot)
        sheet.wire(xb + 200, y + 105, xb + 250, y + 105, foot)
        sheet.name(xb + 230, y + 105, foot)
        sheet.wire_cap(xb + 250, y + 105)
        sheet.lines.append("C {sym/nfet.sym} %d %d 0 0 {name=Nsf%d model=nmos_lvt nfin=64 l=21n}"
                           % (xb + 180, y + 160, k))
        sheet.wire(xb + 130, y + 160, xb + 160, y + 160, "en")
        sheet.pin(xb + 130, y + 160, "en")
        sheet.wire(xb + 200, y + 160, xb + 220, y + 160, "vss")
        sheet.pin(xb + 220, y + 160, "vss", 1)
        sheet.wire(xb + 200, y + 190, xb + 200, y + 210, "vss")
        sheet.pin(xb + 200, y + 210, "vss", 1)
        sheet.inverter(xb + 330, y, "sd%d" % k, (24, 24), mid, None, None)

    y = ROW_GATE
    sheet.wire(xb, y, xb + 100, y, node)
    sheet.inverter(xb + 100, y, "g%d" % k, GATE_DUMMY.get(k, GATE_FULL), node, None, None)


def main():
    sheet = Sheet()
    sheet.lines.append("C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}")
    sheet.lines.append("C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}")
    sheet.lines.append("C {ipin.sym} -400 -240 0 0 {name=p3 lab=en}")
    sheet.text(-400, -420, "ringload: dummy loads that give all eight ring nodes the loop's gate and wire load", 0.3)
    sheet.text(-400, -390, "drawn by cells/draw_ringload.py", 0.25)
    sheet.text(-400, 60, "clkbuf input dummy on the even nodes", 0.25)
    sheet.text(-400, 90, "24 + 24 fins: the clkbuf's eight 3-fin first stages", 0.2)
    sheet.text(-400, 115, "60 + 48 fins, gates only: its six drivers' input, so the first stage's Miller load matches", 0.2)
    sheet.text(-400, 300, "sampler input dummy where no sampler sits", 0.25)
    sheet.text(-400, 330, "6 fF, 200 k, 4 + 4 fins, 64-fin footer, 24 + 24 fins of gate:", 0.2)
    sheet.text(-400, 355, "a copy of one sampler input, footed by en for standby", 0.2)
    sheet.text(-400, 700, "small gates: divider input 1 + 2, slip inverter 1 + 8,", 0.2)
    sheet.text(-400, 725, "flip-flop data pin 3 + 3 fins; each node is topped up to 5 + 13", 0.2)
    sheet.text(-400, 750, "ph0 carries the slip inverter (dummy 4 + 5), ph2 the divider and", 0.2)
    sheet.text(-400, 775, "data pin (dummy 1 + 8), the rest none (dummy 5 + 13)", 0.2)
    sheet.text(-400, 810, "Every dummy ends in gates with drains on their rails: a driven node", 0.2)
    sheet.text(-400, 835, "with only wire load stalled the time step at 0.15 fF", 0.2)
    for k in range(NODES):
        column(sheet, k)
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("ringload.sch")
    target.write_text("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main()
