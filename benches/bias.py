#!/usr/bin/env python3
"""Bias bench: output currents, preset levels, supply power and start-up."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

SOURCE_OHMS = 100
RAMP = 1e-9
STARTUP_STOP = 1e-6
STARTUP_TOL = 0.02
SMOOTH = 2e-9


# measurements

def smoothed(t, y, width, step=None):
    """Box average of y over width on a uniform grid, which removes trap ringing."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise measure.MeasureError("waveform needs equal time and value vectors of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise measure.MeasureError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("time is not increasing")
    step = width / 10 if step is None else step
    if width <= 0 or step <= 0 or width > t[-1] - t[0]:
        raise measure.MeasureError("smoothing width %g s does not fit the waveform" % width)
    grid = np.arange(t[0], t[-1] + step / 2, step)
    taps = max(int(round(width / step)), 1)
    values = np.convolve(np.interp(grid, t, y), np.ones(taps) / taps, mode="valid")
    return grid[taps - 1:], values


def startup_time(t, traces, tol, window):
    """Time after which every trace stays within tol (a fraction) of its own final value.

    The final value of a trace is its mean over the last window of the run, so a trace
    that only settles in the last tenth of the run is taken as still moving.
    """
    if not traces:
        raise measure.MeasureError("no traces")
    worst = 0.0
    for name, y in traces.items():
        grid, values = smoothed(t, y, window)
        final = values[grid >= grid[-1] - window].mean()
        if final == 0:
            raise measure.MeasureError("%s ends at zero" % name)
        settled = measure.settle_time(grid, values, final, abs(final) * tol)
        if settled > grid[0] + 0.9 * (grid[-1] - grid[0]):
            raise measure.MeasureError("%s is still moving at the end of the run" % name)
        worst = max(worst, settled)
    return worst


# deck

def driver(name, node, level, vdd):
    """A logic pin driven like the kit's x1 inverter through a source resistance."""
    return ["v%s %s_in 0 %g" % (name, name, vdd * (1 - level)),
            "r%s %s_in %s_gate %d" % (name, name, name, SOURCE_OHMS),
            "Nd%sp %s %s_gate vlogic vlogic pmos_lvt nfin=3 l=21n" % (name, node, name),
            "Nd%sn %s %s_gate 0 0 nmos_lvt nfin=3 l=21n" % (name, node, name)]


def loads(suffix):
    # consumers: the gm's 2-fin diode, the charge pump's and the filter's 2-fin l=42n diodes
    return ["vam_gm%s ibgm%s gml%s 0" % (suffix, suffix, suffix),
            "Nlgm%s gml%s gml%s 0 0 nmos_lvt nfin=2 l=21n" % (suffix, suffix, suffix),
            "vam_cp%s ibcp%s cpl%s 0" % (suffix, suffix, suffix),
            "Nlcp%s cpl%s cpl%s 0 0 nmos_lvt nfin=2 l=42n" % (suffix, suffix, suffix),
            "vam_hold%s ibhold%s holdl%s 0" % (suffix, suffix, suffix),
            "Nlhold%s holdl%s holdl%s 0 0 nmos_lvt nfin=2 l=42n" % (suffix, suffix, suffix),
            # preset levels feed transistor gates and switches only
            "Cmid%s vmid%s 0 2f" % (suffix, suffix),
            "Clo%s vlo%s 0 2f" % (suffix, suffix),
            "Chi%s vhi%s 0 2f" % (suffix, suffix)]


def deck(corner):
    vdd = corner.vdd
    lines = [".options method=trap reltol=1e-4",
             "vlogic vlogic 0 %g" % vdd,

             "* static instance: en high, then en low, then both temperature ends",
             "vdd vdd 0 %g" % vdd]
    lines += driver("en", "en", 1, vdd)
    # pre_en follows en here, from an x4 buffer as the logic would put on the string's switch
    lines += ["rpre_en en_in pre_en_gate %d" % SOURCE_OHMS,
              "Ndpre_enp pre_en pre_en_gate vlogic vlogic pmos_lvt nfin=12 l=21n",
              "Ndpre_enn pre_en pre_en_gate 0 0 nmos_lvt nfin=12 l=21n"]
    lines += ["Xbias vdd 0 en pre_en ibgm ibcp ibhold vmid vlo vhi bias"]
    lines += loads("")

    # the second instance gets its supply from zero with every node at zero, en tied high
    lines += ["* start-up instance",
              "vdd_up vdd_up 0 pwl(0 0 %g %g)" % (RAMP, vdd),
              "ren_up vdd_up en_up %d" % SOURCE_OHMS,
              "Xbias_up vdd_up 0 en_up en_up ibgm_up ibcp_up ibhold_up vmid_up vlo_up vhi_up bias"]
    lines += loads("_up")

    static = "i(vam_gm) i(vam_cp) i(vam_hold) v(vmid) v(vlo) v(vhi) i(vdd)"
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              "dc ven 0 %g %g" % (vdd, vdd),
              "wrdata bias_static.txt %s" % static,
              "tran 0.1n %g 0 0.5n uic" % STARTUP_STOP,
              "wrdata bias_start.txt i(vam_gm_up) i(vam_cp_up) i(vam_hold_up) v(vmid_up)",
              "dc temp -40 125 165",
              "wrdata bias_temp.txt i(vam_gm) i(vam_cp) i(vam_hold)",
              ".endc"]
    return "\n".join(lines)


def row(data, k):
    return {name: float(values[k]) for name, values in data.items()}


def main():
    corner = spice.Corner()
    spice.run(corner, "bias", deck(corner))
    static = spice.read_wrdata(corner.folder / "bias_static.txt")
    start = spice.read_wrdata(corner.folder / "bias_start.txt")
    temps = spice.read_wrdata(corner.folder / "bias_temp.txt")
    if static["v-sweep"].size != 2 or temps["temp-sweep"].size != 2:
        raise spice.SimError("expected two points in each DC sweep")

    # the en source drives an inverter: its first point is en high
    active, standby = row(static, 0), row(static, 1)
    spice.emit("ibgm_ua", active["i(vam_gm)"] * 1e6)
    spice.emit("ibcp_ua", active["i(vam_cp)"] * 1e6)
    spice.emit("ibhold_ua", active["i(vam_hold)"] * 1e6)
    spice.emit("vmid_v", active["v(vmid)"])
    spice.emit("vlo_v", active["v(vlo)"])
    spice.emit("vhi_v", active["v(vhi)"])
    spice.emit("power_uw", -active["i(vdd)"] * corner.vdd * 1e6)
    spice.emit("standby_uw", -standby["i(vdd)"] * corner.vdd * 1e6)
    spice.emit("standby_ibhold_ua", standby["i(vam_hold)"] * 1e6)
    spice.emit("standby_ibgm_ua", standby["i(vam_gm)"] * 1e6)

    cold, hot = row(temps, 0), row(temps, 1)
    spice.emit("ibgm_cold_ua", cold["i(vam_gm)"] * 1e6)
    spice.emit("ibgm_hot_ua", hot["i(vam_gm)"] * 1e6)

    traces = {"ibgm": start["i(vam_gm_up)"], "ibcp": start["i(vam_cp_up)"],
              "ibhold": start["i(vam_hold_up)"], "vmid": start["v(vmid_up)"]}
    spice.emit("startup_ns", startup_time(start["time"], traces, STARTUP_TOL, SMOOTH) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError) as err:
        print("bias bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
