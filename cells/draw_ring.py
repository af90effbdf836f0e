#!/usr/bin/env python3
"""Writes cells/ring.sch: the four-stage pseudo-differential ring, drawn stage by stage."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw_ringload import Sheet  # noqa: E402

STAGES = 4
BANK_BITS = 5
PITCH = 260

# instances and fins of each forward output (p, n) and of each cross inverter; every instance
# draws its own threshold offset, so more of them average the stage delay's mismatch
FORWARD = ((12, 6), (14, 4))
CROSS = ((2, 22), (2, 15))
FORWARD_LENGTH = "32n"
CROSS_LENGTH = "32n"

# forward outputs of each stage as (output, input) nodes; stage s feeds ph(s+5) and ph(s+1)
STAGE_OUTPUTS = {s: [((s + 5) % 8, s), ((s + 1) % 8, (s + 4) % 8)] for s in range(STAGES)}
LETTERS = "abcdefghijklmnopqrstuvwxyz"


def device(sheet, kind, x, y, name, fins, length, flip=False):
    """A pmos (drawn source up) or nmos (source down) with its gate at x, centred at y."""
    if kind == "p":
        sheet.lines.append("C {sym/pfet.sym} %d %d 2 1 {name=%s model=pmos_lvt nfin=%d l=%s}"
                           % (x + 20, y, name, fins, length))
    else:
        sheet.lines.append("C {sym/nfet.sym} %d %d 0 0 {name=%s model=nmos_lvt nfin=%d l=%s}"
                           % (x + 20, y, name, fins, length))


def stacked_pairs(sheet, x, y, names, sizes, length, net_in, net_out, p_source, n_source):
    """Inverter devices stacked downwards from y in rows, gates and drains joined by wires.

    A row holds a pmos over an nmos while both counts last. Sources and bodies go to
    labelled rails, and the input and output leave as labels.
    """
    pitch = PITCH
    p_names, n_names = names
    rows = max(len(p_names), len(n_names))
    for k in range(rows):
        yc = y + k * pitch
        has_p, has_n = k < len(p_names), k < len(n_names)
        if has_p:
            device(sheet, "p", x, yc - 50, p_names[k], sizes[0][1], length)
            sheet.wire(x + 40, yc - 80, x + 40, yc - 100, p_source)
            sheet.pin(x + 40, yc - 100, p_source, 1)
            sheet.wire(x + 40, yc - 50, x + 70, yc - 50, "vdd")
            sheet.pin(x + 70, yc - 50, "vdd", 1)
        if has_n:
            device(sheet, "n", x, yc + 50, n_names[k], sizes[1][1], length)
            sheet.wire(x + 40, yc + 50, x + 70, yc + 50, "vss")
            sheet.pin(x + 70, yc + 50, "vss", 1)
            sheet.wire(x + 40, yc + 80, x + 40, yc + 100, n_source)
            sheet.pin(x + 40, yc + 100, n_source, 1)
        sheet.wire(x, yc - 50 if has_p else yc, x, yc + 50 if has_n else yc, net_in)
        sheet.wire(x + 40, yc - 20 if has_p else yc, x + 40, yc + 20 if has_n else yc, net_out)
        sheet.wire(x + 40, yc, x + 90, yc, net_out)
        if k:
            sheet.wire(x, yc - pitch + 50, x, yc - 50 if has_p else yc, net_in)
            sheet.wire(x + 90, yc - pitch, x + 90, yc, net_out)
    sheet.wire(x - 40, y, x, y, net_in)
    sheet.pin(x - 40, y, net_in)
    sheet.wire(x + 90, y, x + 130, y, net_out)
    sheet.pin(x + 130, y, net_out, 1)


def supply(sheet):
    """Header, floor, decoupling and the run inverter, left of the stages."""
    x, y = -900, -900
    device(sheet, "p", x, y, "Nheader", 450, "42n")
    sheet.wire(x - 40, y, x, y, "vctrl")
    sheet.pin(x - 40, y, "vctrl")
    sheet.wire(x + 40, y - 30, x + 40, y - 50, "vdd")
    sheet.pin(x + 40, y - 50, "vdd", 1)
    sheet.wire(x + 40, y, x + 70, y, "vdd")
    sheet.pin(x + 70, y, "vdd", 1)
    sheet.wire(x + 40, y + 30, x + 40, y + 80, "vring")
    sheet.wire(x + 40, y + 80, x + 420, y + 80, "vring")
    sheet.name(x + 120, y + 80, "vring")
    sheet.text(x - 40, y - 110, "450-fin header tunes each band by 16 to 24 % over vctrl 0.15 to 0.45 V")

    device(sheet, "p", x + 160, y, "Nfloor", 90, "42n")
    sheet.wire(x + 160, y, x + 130, y, "vss")
    sheet.pin(x + 130, y, "vss")
    sheet.wire(x + 200, y - 30, x + 200, y - 50, "vdd")
    sheet.pin(x + 200, y - 50, "vdd", 1)
    sheet.wire(x + 200, y, x + 230, y, "vdd")
    sheet.pin(x + 230, y, "vdd", 1)
    sheet.wire(x + 200, y + 30, x + 200, y + 80, "vring")
    sheet.text(x - 40, y - 85, "always-on floor device bounds Kvco and keeps vring above 0.5 V")

    sheet.lines.append("C {capa.sym} %d %d 0 0 {name=Cdec value=\\{0.3p*cscale\\} m=1}" % (x + 300, y + 110))
    sheet.pin(x + 300, y + 140, "vss")
    sheet.text(x - 40, y - 60, "decap smooths the ring supply")
    sheet.lines.append("C {capa.sym} %d %d 0 0 {name=Cw1 value=\\{0.15f*wscale\\} m=1}" % (x + 400, y + 110))
    sheet.pin(x + 400, y + 140, "vss")

    # run inverter
    y = -500
    device(sheet, "p", x, y - 50, "Nrunbp", 8, "21n")
    device(sheet, "n", x, y + 50, "Nrunbn", 6, "21n")
    sheet.wire(x, y - 50, x, y + 50, "run")
    sheet.wire(x - 40, y, x, y, "run")
    sheet.pin(x - 40, y, "run")
    sheet.wire(x + 40, y - 20, x + 40, y + 20, "runb")
    sheet.wire(x + 40, y, x + 160, y, "runb")
    sheet.pin(x + 160, y, "runb", 1)
    for yy, net in ((y - 80, "vdd"), (y + 80, "vss")):
        sheet.wire(x + 40, yy, x + 40, yy + (-20 if net == "vdd" else 20), net)
        sheet.pin(x + 40, yy + (-20 if net == "vdd" else 20), net, 1)
    sheet.wire(x + 40, y - 50, x + 70, y - 50, "vdd")
    sheet.pin(x + 70, y - 50, "vdd", 1)
    sheet.wire(x + 40, y + 50, x + 70, y + 50, "vss")
    sheet.pin(x + 70, y + 50, "vss", 1)
    sheet.lines.append("C {capa.sym} %d %d 0 0 {name=Cw2 value=\\{0.15f*wscale\\} m=1}" % (x + 120, y + 30))
    sheet.pin(x + 120, y + 60, "vss")
    sheet.text(x - 40, y - 140, "runb drives four 108-fin gates")


def stage(sheet, s):
    """Run devices of stage s and its two forward outputs."""
    x0 = s * 900
    xp, xn = "xp%d" % s, "xn%d" % s

    # run devices on the stage's supply rails
    y = -900
    device(sheet, "p", x0, y, "Nrunp%d" % s, 108, "21n")
    sheet.wire(x0 - 40, y, x0, y, "runb")
    sheet.pin(x0 - 40, y, "runb")
    sheet.wire(x0 + 40, y - 30, x0 + 40, y - 50, "vring")
    sheet.pin(x0 + 40, y - 50, "vring", 1)
    sheet.wire(x0 + 40, y, x0 + 70, y, "vdd")
    sheet.pin(x0 + 70, y, "vdd", 1)
    sheet.wire(x0 + 40, y + 30, x0 + 40, y + 60, xp)
    sheet.pin(x0 + 40, y + 60, xp, 1)
    sheet.lines.append("C {capa.sym} %d %d 0 0 {name=Cw%d value=\\{0.15f*wscale\\} m=1}"
                       % (x0 + 120, y + 90, 3 + 2 * s))
    sheet.wire(x0 + 40, y + 60, x0 + 120, y + 60, xp)
    sheet.pin(x0 + 120, y + 120, "vss")

    y = -650
    device(sheet, "n", x0, y, "Nrunn%d" % s, 72, "21n")
    sheet.wire(x0 - 40, y, x0, y, "run")
    sheet.pin(x0 - 40, y, "run")
    sheet.wire(x0 + 40, y + 30, x0 + 40, y + 50, "vss")
    sheet.pin(x0 + 40, y + 50, "vss", 1)
    sheet.wire(x0 + 40, y, x0 + 70, y, "vss")
    sheet.pin(x0 + 70, y, "vss", 1)
    sheet.wire(x0 + 40, y - 30, x0 + 40, y - 60, xn)
    sheet.pin(x0 + 40, y - 60, xn, 1)
    sheet.lines.append("C {capa.sym} %d %d 0 0 {name=Cw%d value=\\{0.15f*wscale\\} m=1}"
                       % (x0 + 120, y - 30, 4 + 2 * s))
    sheet.wire(x0 + 40, y - 60, x0 + 120, y - 60, xn)
    sheet.pin(x0 + 120, y + 0, "vss")

    for column, (out, inp) in enumerate(STAGE_OUTPUTS[s]):
        stacked_pairs(sheet, x0 + column * 400, FORWARD_TOP, instance_names("f", out, FORWARD),
                      FORWARD, FORWARD_LENGTH, "ph%d" % inp, "ph%d" % out, xp, xn)


def instance_names(group, out, sizes):
    return tuple(["N%s%s%d%s" % (group, kind, out, LETTERS[k]) for k in range(sizes[side][0])]
                 for side, kind in enumerate("pn"))


FORWARD_TOP = -300
CROSS_TOP = FORWARD_TOP + PITCH * max(FORWARD[0][0], FORWARD[1][0]) + 300
BANK_TOP = CROSS_TOP + PITCH * max(CROSS[0][0], CROSS[1][0]) + 400


def cross(sheet):
    """Cross inverters: each node driven from its complement, two instances each."""
    for out in range(8):
        inp = (out + 4) % 8
        stacked_pairs(sheet, out * 450, CROSS_TOP, instance_names("x", out, CROSS), CROSS, CROSS_LENGTH,
                      "ph%d" % inp, "ph%d" % out, "vring", "vss")


# Band bank, a segmented ladder in fF: band3 and band4 pick one of four segments and band0 to
# band2 add up to seven units, whose size grows with the segment so that the band steps stay
# close to equal in frequency ratio. Each group returns to vss through its own rail, and group 34
# through band3 and band4 in series, so no decoder is needed. A rail whose footer is off floats
# and leaves only its junction and wire load in series with its caps.
SEGMENT = {3: 9.7, 4: 39.5, 34: 26.9}
UNIT = {0: 1.72, 3: 1.09, 4: 3.03, 34: 0.18}
RAIL_BITS = {0: (), 3: (3,), 4: (4,), 34: (3, 4)}

# one nmos_lvt fin at 21 nm has about 5.6 kohm at tt (7.5 to 8.3 at ss, 125 C), so 0.9 fF a fin
# keeps Ron x C at 5 ps at tt and near 9 ps at ss. A path through a rail shares the 5 ps between
# its unit switch and the rail's footer.
CAP_PER_FIN = 0.9
BANK_PITCH = 520


def fins_for(cap, share):
    """Fins of a switch whose Ron x cap stays within share x 5 ps at tt."""
    return max(1, math.ceil(cap / (CAP_PER_FIN * share) - 1e-9))


def wire_cap(sheet, name, x, y):
    sheet.lines.append("C {capa.sym} %d %d 0 0 {name=%s value=\\{0.15f*wscale\\} m=1}" % (x, y + 30, name))
    sheet.pin(x, y + 60, "vss")


def switch(sheet, x, y, name, fins, bit):
    """nmos switch with its drain at (x + 40, y - 30) and source at (x + 40, y + 30)."""
    device(sheet, "n", x, y, name, fins, "21n")
    sheet.wire(x - 30, y, x, y, "band%d" % bit)
    sheet.pin(x - 30, y, "band%d" % bit)
    sheet.wire(x + 40, y, x + 70, y, "vss")
    sheet.pin(x + 70, y, "vss", 1)


def bank(sheet, k):
    """The segmented band bank on node k, with a wire load on every plate and rail."""
    x0, y0 = k * BANK_PITCH, BANK_TOP
    node = "ph%d" % k
    wires = 0

    def load(x, y):
        nonlocal wires
        wires += 1
        wire_cap(sheet, "Cw%d_%d" % (k, wires), x, y)

    sheet.pin(x0, y0 - 40, node)
    y = y0
    load(x0 + 20, y0 - 20)
    sheet.wire(x0, y0 - 20, x0 + 20, y0 - 20, node)
    for group in (0, 3, 4, 34):
        rail = "vss" if group == 0 else "cb%d_%d" % (k, group)
        rail_total = SEGMENT.get(group, 0.0) + 7 * UNIT[group]
        share = 0.5 if group else 1.0
        top = y

        # segment cap straight onto the rail
        if group:
            sheet.wire(x0, y, x0 + 30, y, node)
            sheet.lines.append("C {capa.sym} %d %d 3 0 {name=Cs%d_%d value=\\{%gf*cscale\\} m=1}"
                               % (x0 + 60, y, k, group, SEGMENT[group]))
            sheet.wire(x0 + 90, y, x0 + 340, y, rail)
            y += 160

        # units of band0 to band2
        for bit in range(3):
            cap = UNIT[group] * (1 << bit)
            plate = "cb%d_%d" % (k, bit) if group == 0 else "cb%d_%d_%d" % (k, group, bit)
            sheet.wire(x0, y, x0 + 30, y, node)
            sheet.lines.append("C {capa.sym} %d %d 3 0 {name=Cu%d_%d_%d value=\\{%gf*cscale\\} m=1}"
                               % (x0 + 60, y, k, group, bit, cap))
            sheet.wire(x0 + 90, y, x0 + 260, y, plate)
            load(x0 + 130, y)
            sheet.name(x0 + 180, y, plate)
            switch(sheet, x0 + 220, y + 30, "Nu%d_%d_%d" % (k, group, bit), fins_for(cap, share), bit)
            if group == 0:
                sheet.wire(x0 + 260, y + 60, x0 + 260, y + 80, "vss")
                sheet.pin(x0 + 260, y + 80, "vss", 1)
            else:
                sheet.wire(x0 + 260, y + 60, x0 + 340, y + 60, rail)
            y += 160

        if group == 0:
            continue

        # rail, its wire load and its footer
        sheet.wire(x0 + 340, top, x0 + 340, y, rail)
        load(x0 + 400, top)
        sheet.wire(x0 + 340, top, x0 + 400, top, rail)
        bits = RAIL_BITS[group]
        sheet.name(x0 + 370, top, rail)
        for position, bit in enumerate(bits):
            last = position == len(bits) - 1
            source = "vss" if last else "cb%d_%d_mid" % (k, group)
            footer_share = 0.5 / len(bits)
            switch(sheet, x0 + 300, y + 30, "Nf%d_%d_%d" % (k, group, bit),
                   fins_for(rail_total, footer_share), bit)
            sheet.wire(x0 + 340, y + 60, x0 + 340, y + 100, source)
            if last:
                sheet.pin(x0 + 340, y + 100, "vss", 1)
            else:
                load(x0 + 400, y + 80)
                sheet.wire(x0 + 340, y + 80, x0 + 400, y + 80, source)
                sheet.name(x0 + 370, y + 80, source)
            y += 100
        y += 60

    sheet.wire(x0, y0 - 40, x0, y - 160, node)


def main():
    sheet = Sheet()
    pins = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vctrl")]
    pins += [("ipin", "band%d" % bit) for bit in range(BANK_BITS)] + [("ipin", "run")]
    pins += [("opin", "ph%d" % k) for k in range(8)]
    for number, (kind, net) in enumerate(pins):
        sheet.lines.append("C {%s.sym} -1400 %d 0 0 {name=p%d lab=%s}" % (kind, -1300 + 20 * number, number + 1, net))
    sheet.text(-1400, -1400, "ring: four pseudo-differential stages, ph_k at k x 45 degrees, drawn by cells/draw_ring.py", 0.3)
    supply(sheet)
    sheet.text(0, -1100, "run devices shared by the two inverters of a stage, wide so that they add little delay or mismatch")
    sheet.text(0, -440, "forward inverters of 72 P and 56 N fins in %d and %d instances, so that threshold offsets average"
               % (FORWARD[0][0], FORWARD[1][0]))
    for s in range(STAGES):
        stage(sheet, s)
    sheet.text(0, CROSS_TOP - 200, "cross inverters at 0.6 of the forward drive, two instances each. Weaker ones let the ring latch with")
    sheet.text(0, CROSS_TOP - 180, "complementary nodes equal, and they hold each stage while run is low")
    cross(sheet)
    sheet.text(0, BANK_TOP - 100, "segmented band bank: band3 and band4 pick the segment, band0 to band2 add units that grow with it")
    for k in range(8):
        bank(sheet, k)
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("ring.sch")
    target.write_text("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main()
