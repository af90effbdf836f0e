#!/usr/bin/env python3
"""Divider bench: division by every N at 5.4 GHz, reset release, power at 4 GHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

RING_HIGH = 0.5        # ring node swing is 0 to about 0.5 V
SOURCE_OHMS = 200
F_CHECK = 5.4e9
F_POWER = 4.0e9
N_POWER = 16
N_VALUES = tuple(range(12, 19))
N_LADDER = 17
LADDER = (6.5e9, 8.0e9, 10.0e9, 12.0e9)
PERIODS = 4
RELEASE_CYCLE = 3
# rstb is sampled on the next falling ck edge, and div rises after the ck edge that follows it
RELEASE_EDGES = 1


class BenchError(RuntimeError):
    pass


# measurements

def division_counts(ck_edges, div_edges):
    """Number of ck edges in each interval between successive div edges."""
    ck_edges = np.asarray(ck_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size < 2:
        raise measure.MeasureError("fewer than two div edges")
    if not np.all(np.isfinite(ck_edges)) or not np.all(np.isfinite(div_edges)):
        raise measure.MeasureError("edge times not finite")
    if ck_edges.size < 2 or ck_edges[0] > div_edges[0] or ck_edges[-1] < div_edges[-1]:
        raise measure.MeasureError("ck edges do not span the div edges")
    if np.any(np.diff(ck_edges) <= 0) or np.any(np.diff(div_edges) <= 0):
        raise measure.MeasureError("edge times are not increasing")
    return np.diff(np.searchsorted(ck_edges, div_edges))


def release_edges(ck_edges, t_release, div_edges):
    """Number of ck edges between the release of rstb and the first div edge after it."""
    ck_edges = np.asarray(ck_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    later = div_edges[div_edges > t_release]
    if later.size == 0:
        raise measure.MeasureError("no div edge after the release")
    return int(np.count_nonzero((ck_edges > t_release) & (ck_edges < later[0])))


def load_capacitance(t, i, v, swing, t0, t1):
    """Charge a clock source delivers while its voltage rises, per edge and per volt of swing."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    v = np.asarray(v, dtype=float)
    if swing <= 0:
        raise measure.MeasureError("swing must be positive")
    rises = measure.crossings(t, v, swing / 2, "rise")
    count = np.count_nonzero((rises > t0) & (rises < t1))
    if count == 0:
        raise measure.MeasureError("no rising clock edge between %.4g and %.4g s" % (t0, t1))
    inside = (t[:-1] >= t0) & (t[1:] <= t1) & (np.diff(v) > 0)
    charge = np.sum(((i[:-1] + i[1:]) / 2 * np.diff(t))[inside])
    if charge <= 0:
        raise measure.MeasureError("the source takes charge while it rises: current sign swapped")
    return charge / (count * swing)


def divides(counts, n, periods):
    counts = np.asarray(counts)
    return counts.size >= periods and bool(np.all(counts == n))


# deck

def timing(freq):
    period = 1.0 / freq
    edge = period / 4
    # rstb rises in the middle of the high phase of ck cycle RELEASE_CYCLE
    release = RELEASE_CYCLE * period + edge + edge / 2
    return period, edge, release


def deck(corner, runs, folder):
    vdd = corner.vdd
    period, edge, release = timing(F_CHECK)
    lines = [
        ".options method=trap",
        ".param per=%g edge=%g trel=%g" % (period, edge, release),
        "Vdd vdd 0 %g" % vdd,
        "Vdrv vdrv 0 %g" % vdd,
        "* ring-like clock: trapezoid from 0 to the ring swing through a stage-like impedance",
        "Vck cks 0 PULSE(0 %g 0 {edge} {edge} {edge} {per})" % RING_HIGH,
        "Rck cks ck %g" % SOURCE_OHMS,
        "* rstb comes from logic: source, series R and a logic inverter",
        "Vrst rsts 0 PWL(0 %g {trel-7.5p} %g {trel+7.5p} 0)" % (vdd, vdd),
        "Rrst rsts rstd 100",
        "Nrstp rstb rstd vdrv vdrv pmos_lvt nfin=1 l=21n",
        "Nrstn rstb rstd 0 0 nmos_lvt nfin=1 l=21n",
        "Vn0 n0 0 0",
        "Vn1 n1 0 0",
        "Vn2 n2 0 0",
        "Vn3 n3 0 0",
        "Vn4 n4 0 0",
        "Xdut vdd 0 ck n0 n1 n2 n3 n4 rstb div divider",
        "* next stage: PFD clock pin and a logic input, about 1 fF",
        "Cload div 0 1f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for name, n, freq, stop, vectors in runs:
        period, edge, release = timing(freq)
        lines.append("alterparam per=%g" % period)
        lines.append("alterparam edge=%g" % edge)
        lines.append("alterparam trel=%g" % release)
        lines.append("reset")
        for bit in range(5):
            lines.append("alter vn%d dc=%g" % (bit, vdd if (n >> bit) & 1 else 0.0))
        # no operating point: ngspice finds none at ff and -40 C, so the run starts from
        # zero with rstb low, which resets every flip-flop within picoseconds
        lines.append("tran %g %g 0 %g uic" % (period / 400, stop, period / 100))
        lines.append("wrdata %s %s" % (folder / (name + ".txt"), " ".join(vectors)))
        lines.append("destroy all")
    lines += [".endc"]
    return "\n".join(lines)


def stop_time(n, freq, periods):
    period, _, release = timing(freq)
    return release + (periods + 0.6) * n * period


def check_run(data, n, freq, periods, vdd):
    """Division counts and release edges of one run."""
    period, _, release = timing(freq)
    t = data["time"]
    ck_edges = measure.crossings(t, data["v(cks)"], RING_HIGH / 2, "rise")
    div_edges = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    div_edges = div_edges[div_edges > release]
    counts = division_counts(ck_edges, div_edges)
    latency = release_edges(ck_edges, release, div_edges)
    return counts, latency


def main():
    corner = spice.Corner()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)

    runs = []
    for n in N_VALUES:
        runs.append(("div%d" % n, n, F_CHECK, stop_time(n, F_CHECK, PERIODS),
                     ["v(cks)", "v(div)"]))
    runs.append(("power", N_POWER, F_POWER, stop_time(N_POWER, F_POWER, 3),
                 ["v(cks)", "v(div)", "i(vdd)", "i(vck)"]))
    for freq in LADDER:
        runs.append(("ladder%d" % round(freq / 1e8), N_LADDER, freq,
                     stop_time(N_LADDER, freq, 3), ["v(cks)", "v(div)"]))
    spice.run(corner, "divider", deck(corner, runs, folder))

    # every N at the check frequency
    errors = 0
    for n in N_VALUES:
        data = spice.read_wrdata(folder / ("div%d.txt" % n))
        counts, latency = check_run(data, n, F_CHECK, PERIODS, corner.vdd)
        good = divides(counts, n, PERIODS) and latency == RELEASE_EDGES
        print("N %d: counts %s, release after %d ck edges%s"
              % (n, " ".join(str(c) for c in counts), latency, "" if good else "  FAIL"))
        errors += 0 if good else 1

    # power over whole div periods
    data = spice.read_wrdata(folder / "power.txt")
    counts, _ = check_run(data, N_POWER, F_POWER, 3, corner.vdd)
    if not divides(counts, N_POWER, 3):
        raise BenchError("power run does not divide by %d: %s" % (N_POWER, counts))
    div_edges = measure.crossings(data["time"], data["v(div)"], corner.vdd / 2, "rise")
    div_edges = div_edges[div_edges > timing(F_POWER)[2]]
    power = measure.average_power(data["time"], -data["i(vdd)"], corner.vdd,
                                  div_edges[0], div_edges[-1])
    load = load_capacitance(data["time"], -data["i(vck)"], data["v(cks)"], RING_HIGH,
                            div_edges[0], div_edges[-1])

    # highest ladder frequency below which every step divides
    fmax = F_CHECK if errors == 0 else 0.0
    for freq in LADDER:
        data = spice.read_wrdata(folder / ("ladder%d.txt" % round(freq / 1e8)))
        try:
            counts, _ = check_run(data, N_LADDER, freq, 3, corner.vdd)
        except measure.MeasureError:
            counts = []
        if fmax < F_CHECK or not divides(counts, N_LADDER, 3):
            break
        fmax = freq

    spice.emit("fmax_ok", 1 if errors == 0 else 0)
    spice.emit("n_errors", errors)
    spice.emit("power_uw_4g", power * 1e6)
    spice.emit("fmax_ghz", fmax / 1e9)
    spice.emit("ck_load_ff", load * 1e15)
    if errors:
        raise BenchError("%d of %d division ratios fail at %.1f GHz"
                         % (errors, len(N_VALUES), F_CHECK / 1e9))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, BenchError) as err:
        print("divider bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
