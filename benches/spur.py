"""Reference spur at 4.0 GHz from the edge times of the transistor ring in closed loop."""

import argparse
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import whole_loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

F_REF = whole_loop.F_REF
T_REF = whole_loop.T_REF
N_LOOP = whole_loop.N_LOOP
T_RING = whole_loop.T_RING

# The PFD sits outside the spur path and touches no ring node, and its kit flip-flops are the
# stiffest part of the deck, so it is the one block stood in (loop/spur_stand_ins.sp).
STAND_INS = ["pfd"]
STAND_IN_LIBRARY = ROOT / "loop/spur_stand_ins.sp"

# closed run: cycles left for the lock transient, then the window
SKIP_CYCLES = 5
WINDOW_CYCLES = 6
HARMONICS = 3
# the lock transient is still moving in the window: a cubic takes it out (measure.phase_spur),
# and a quadratic, on the whole window and on each half, shows how much it mattered
TREND = 3
CHECK_TREND = 2

# detector lock point: leads of the ring ahead of the pulse centre that bracket it at every corner
LOCK_LEADS = detector.CENTRE + 1e-12 * np.arange(-20.0, 20.5, 5.0)
LOCK_SPAN = 5e-12
DETECTOR_STEP = 3e-12
TIMING_EDGES = 1e-9 + T_REF * np.arange(3)

# vctrl ripple and Kvco of the budget's spur figure
BUDGET_RIPPLE = 1.5e-3
BUDGET_KVCO = 2e9


class SpurError(RuntimeError):
    pass


# operating point at 4.0 GHz

def bias_and_pulse(corner):
    """Pulse centre delay after a reference edge, and the bias cell's preset levels."""
    edges = TIMING_EDGES
    wave = detector.simulate(corner, [(0.0, 4, detector.V_OUT)], edges, edges[-1] + T_REF / 2,
                             "spur_timing", DETECTOR_STEP)
    start, end = detector.pulses(wave["time"], wave["v(pulse)"], edges, corner.vdd)
    levels = detector.bias_levels(wave, edges[1], edges[-1])
    return {"centre_delay_s": float(np.mean((start + end) / 2 - edges)),
            "tau_p_s": float(np.mean(end - start)),
            "vmid": levels["vmid_v"], "vlo": levels["vlo_v"], "vhi": levels["vhi_v"]}


def gm_code_for(tuning, band, levels):
    """The largest gm code that the logic's Kvco count can give, one count either way."""
    codes, count = whole_loop.gm_codes(tuning, band, levels)
    return codes[-1], count


def lock_delay(corner, code, v_out, centre_delay):
    """Reference edge to the ring's rising crossing at the detector's lock point."""
    blocks = [(code, v_out, LOCK_LEADS)]
    wanted, first = detector.block_plan(blocks)
    edges = detector.place_edges(centre_delay, wanted)
    wave = detector.simulate(corner, [(0.0, code, v_out)], edges, edges[-1] + 0.2e-9,
                             "spur_lock", DETECTOR_STEP)
    found = detector.cycles(wave, corner.vdd, edges.size)
    taken = slice(first[0] + 1, first[0] + 1 + len(LOCK_LEADS))
    lead_lock, _ = detector.local_gain(found["lead"][taken], found["charge"][taken], LOCK_SPAN)
    centres = (found["start"] + found["end"]) / 2
    return float(np.mean(centres[taken] - found["edges"][:-1][taken])) - lead_lock


def operating_point(corner):
    levels = bias_and_pulse(corner)
    _, tuning = fit.measure_tuning(corner)
    point = fit.measure_4g(corner, tuning, levels["vmid"])
    code, count = gm_code_for(tuning, point["band_4g"], levels)
    delay = lock_delay(corner, code, point["vctrl_4g"], levels["centre_delay_s"])
    return {"corner": corner.name, "band_4g": point["band_4g"], "vctrl_4g": point["vctrl_4g"],
            "kvco_4g": point["kvco_4g"], "lock_delay_s": delay, "gm_code": code,
            "kvco_count": count, "preset_v": [levels["vmid"], levels["vlo"], levels["vhi"]]}


# closed run

def closed_run(corner, point, cycles):
    """Calibrate in the closed deck, then run cycles reference periods from lock.

    The reference runs at the calibrated ring frequency over N, so the run starts in lock
    whatever error the calibration left.
    """
    if not STAND_IN_LIBRARY.is_file():
        raise SpurError("stand-in library %s is missing" % STAND_IN_LIBRARY.relative_to(ROOT))
    setup = {"band": point["band_4g"], "gm_code": point["gm_code"], "stand_ins": STAND_INS,
             "library": ".include %s" % STAND_IN_LIBRARY}
    top = whole_loop.top_netlist(corner, STAND_INS)
    start = whole_loop.coarse_start(corner, top, setup, point, "spur")
    cal = whole_loop.calibrate(corner, top, setup, point, whole_loop.COARSE_CAL_TOL, "spur", start)

    def run(cal):
        t_ref = N_LOOP / cal["freq"]
        t_first = whole_loop.aligned_first_edge(cal["wave"], cal["freq"], point["lock_delay_s"], 0.0)
        edges = whole_loop.ref_edges_for(t_first, cycles + 1, t_ref=t_ref)
        closed = dict(setup, vctrl=cal["vctrl"], gm_on=True, ref_edges=edges, t_ref=t_ref,
                      t_stop=edges[-1] + 2 * T_RING, ic_offsets=cal["ic_offsets"])
        return edges, t_ref, whole_loop.simulate(corner, top, closed, "spur", cal["steps"])

    edges, t_ref, wave = run(cal)
    runs = cal["runs"]
    if wave["max_step"] != cal["steps"][0]:
        cal = whole_loop.calibrate(corner, top, setup, point, whole_loop.COARSE_CAL_TOL, "spur",
                                   dict(cal, steps=(wave["max_step"],)))
        edges, t_ref, wave = run(cal)
        runs += cal["runs"]
    return {"edges": edges, "t_ref": t_ref, "wave": wave, "cal": cal, "cal_runs": runs}


# analysis

def window_edges(ring_edges, ref_edge, cycles):
    """Ring edges from the first after ref_edge over cycles reference periods, closing edge included."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    first = int(np.searchsorted(ring_edges, ref_edge))
    count = N_LOOP * cycles + 1
    if first + count > ring_edges.size:
        raise measure.MeasureError("the run ends %d ring edges short of its window"
                                   % (first + count - ring_edges.size))
    return ring_edges[first:first + count]


def analyse(vdd, wave, placed, t_ref, skip=SKIP_CYCLES, cycles=WINDOW_CYCLES):
    """Spur, its harmonics and the vctrl ripple over the window after skip cycles."""
    ref_edges = whole_loop.measured_ref_edges(vdd, wave, placed)
    if ref_edges.size < skip + cycles + 1:
        raise measure.MeasureError("%d reference edges, the window needs %d"
                                   % (ref_edges.size, skip + cycles + 1))
    edges = window_edges(wave["ring_edges"], ref_edges[skip], cycles)
    spur = measure.phase_spur(edges, t_ref, cycles, HARMONICS, TREND)
    check = measure.phase_spur(edges, t_ref, cycles, 1, CHECK_TREND)["spur_dbc"]
    half = N_LOOP * (cycles // 2)
    halves = [measure.phase_spur(part, t_ref, cycles // 2, 1, CHECK_TREND)["spur_dbc"]
              for part in (edges[:half + 1], edges[half:])]

    t0 = ref_edges[skip]
    ripple = measure.tone_amplitudes(wave["time"], wave["v(xtop.vctrl)"], t0, t_ref, cycles,
                                     trend=TREND)[0]
    vtune = measure.tone_amplitudes(wave["time"], wave["v(xtop.vtune)"], t0, t_ref, cycles,
                                    trend=TREND)[0]
    offsets = measure.phase_offsets(ref_edges[skip:skip + cycles], wave["ring_edges"], T_RING)
    return {"spur": spur, "edges": edges, "check_dbc": check, "halves_dbc": halves, "ripple_v": ripple,
            "vtune_ripple_v": vtune, "offset_mean_s": float(np.mean(offsets)),
            "offset_drift_s": float(offsets[-1] - offsets[0])}


def predicted_dbc(ripple_v, kvco_hz_per_v, f_ref=F_REF):
    """Sideband of the phase modulation that a sinusoidal ripple on vctrl gives."""
    ripple_v = measure._scalar("ripple", ripple_v)
    kvco_hz_per_v = measure._scalar("kvco", kvco_hz_per_v)
    beta = abs(kvco_hz_per_v * ripple_v) / f_ref
    return 20 * math.log10(max(beta, measure.PHASE_FLOOR) / 2)


def write_edges(path, edges, residual):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["edge", "time_s", "residual_s"])
        for k, (t, r) in enumerate(zip(edges, np.append(residual, 0.0))):
            writer.writerow([k, "%.15e" % t, "%.6e" % r])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skip", type=int, default=SKIP_CYCLES,
                        help="reference cycles left for the lock transient")
    parser.add_argument("--cycles", type=int, default=WINDOW_CYCLES,
                        help="reference cycles in the window (even)")
    args = parser.parse_args()
    if args.skip < 1 or args.cycles < 2 * (CHECK_TREND + 1) or args.cycles % 2:
        parser.error("--skip must be at least 1, and --cycles even and at least %d"
                     % (2 * (CHECK_TREND + 1)))

    started = time.time()
    corner = spice.Corner()
    point = operating_point(corner)
    whole_loop.check_fit(point)
    print("spur at %s: band %d, vctrl %.4f V, Kvco %.3f GHz/V, gm code %d (count %.2f), "
          "lock delay %.1f ps" % (corner.name, point["band_4g"], point["vctrl_4g"],
                                  point["kvco_4g"] * 1e-9, point["gm_code"], point["kvco_count"],
                                  point["lock_delay_s"] * 1e12), file=sys.stderr, flush=True)

    run = closed_run(corner, point, args.skip + args.cycles)
    result = analyse(corner.vdd, run["wave"], run["edges"], run["t_ref"], args.skip, args.cycles)
    spur = result["spur"]
    write_edges(corner.folder / "spur_edges.csv", result["edges"], spur["residual"])

    figures = {
        "spur_dbc": spur["spur_dbc"],
        "spur_h2_dbc": spur["harmonics_dbc"][1],
        "spur_h3_dbc": spur["harmonics_dbc"][2],
        "spur_quadratic_dbc": result["check_dbc"],
        "spur_first_half_dbc": result["halves_dbc"][0],
        "spur_second_half_dbc": result["halves_dbc"][1],
        "ripple_mv": result["ripple_v"] * 1e3,
        "vtune_ripple_mv": result["vtune_ripple_v"] * 1e3,
        "ripple_spur_dbc": predicted_dbc(result["vtune_ripple_v"], point["kvco_4g"]),
        "budget_spur_dbc": predicted_dbc(BUDGET_RIPPLE, BUDGET_KVCO),
        "cycles": args.cycles,
        "skip_cycles": args.skip,
        "ring_ghz": 1e-9 / spur["period"],
        "freq_error_ppm": run["cal"]["error_ppm"],
        "offset_ps": result["offset_mean_s"] * 1e12,
        "offset_drift_ps": result["offset_drift_s"] * 1e12,
        "band": point["band_4g"],
        "gm_code": point["gm_code"],
        "kvco_ghz_per_v": point["kvco_4g"] * 1e-9,
        "vctrl_v": run["cal"]["vctrl"],
        "cal_runs": run["cal_runs"],
        "max_step_ps": run["wave"]["max_step"] * 1e12,
        "cpu_s": spice.cpu_seconds(),
        "wall_s": time.time() - started,
    }
    for key, value in figures.items():
        spice.emit(key, value)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasureError, ValueError, KeyError) as err:
        print("spur bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
