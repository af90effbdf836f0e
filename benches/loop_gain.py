"""Loop-gain bench: bandwidth and peaking at every N from the blocks measured at one corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402


def measure_blocks(corner):
    """Detector sweep, band map, lock points at every N and Kpd of the codes the logic can set."""
    data = {"corner": corner.name, "vdd": corner.vdd}
    data.update(fit.measure_detector(corner))
    data["filter"] = fit.filter_values(corner.netlist.read_text(), corner.params)
    data["band_map"] = fit.measure_band_map(corner, data["preset_v"][0])
    fit.measure_loop_gain(corner, data, fit.map_estimate(data["band_map"]))
    return data


PICK_NAMES = ("", "second_", "third_", "fourth_")


def row_figures(rows):
    """The three row figures and the table at each N.

    Band, lock vctrl, slopes, the count and the lower level of its side are printed for the
    band nearest at vmid, and under second_ and third_ names for other bands that band search
    can also pick. Codes, bandwidth and peaking take the extremes over all of them.
    """
    figures = {"bw_min_mhz": rows["bw_min_mhz"], "bw_max_mhz": rows["bw_max_mhz"],
               "peaking_db": rows["peaking_db"]}
    for n in sorted({row["n"] for row in rows["rows"]}):
        at_n = [row for row in rows["rows"] if row["n"] == n]
        bands = list(dict.fromkeys(row["band"] for row in at_n))
        if len(bands) > len(PICK_NAMES):
            raise ValueError("N = %d has %d bands, the table holds %d"
                             % (n, len(bands), len(PICK_NAMES)))
        for prefix, band in zip(PICK_NAMES, bands):
            first = next(row for row in at_n if row["band"] == band)
            figures["%sband_n%d" % (prefix, n)] = band
            figures["%svctrl_v_n%d" % (prefix, n)] = first["vctrl"]
            figures["%skvco_ghz_per_v_n%d" % (prefix, n)] = first["kvco"] * 1e-9
            figures["%schord_ghz_per_v_n%d" % (prefix, n)] = first["chord"] * 1e-9
            figures["%scount_n%d" % (prefix, n)] = first["count"]
            figures["%scount_from_v_n%d" % (prefix, n)] = first["count_from_v"]
        figures["gm_low_n%d" % n] = min(row["code"] for row in at_n)
        figures["gm_high_n%d" % n] = max(row["code"] for row in at_n)
        figures["bw_low_mhz_n%d" % n] = min(row["bandwidth_hz"] for row in at_n) * 1e-6
        figures["bw_high_mhz_n%d" % n] = max(row["bandwidth_hz"] for row in at_n) * 1e-6
        figures["peaking_db_n%d" % n] = max(row["peaking_db"] for row in at_n)
    return figures


def print_rows(rows, stream=sys.stderr):
    """The loop rows as a table for the log."""
    print("   N band  vctrl V  local GHz/V  counted from V  to V  counted chord GHz/V  count"
          "  bent  gm  Kpd uA/rad  bw MHz  peak dB", file=stream)
    for row in rows["rows"]:
        print("  %2d  %3d  %7.3f  %11.3f  %14.3f  %4.3f  %19.3f  %5.2f  %5.2f  %2d  %10.3f  %6.2f"
              "  %7.2f"
              % (row["n"], row["band"], row["vctrl"], row["kvco"] * 1e-9, row["count_from_v"],
                 row["count_to_v"], row["chord"] * 1e-9, row["count"], row["rule_count"],
                 row["code"], row["kpd"] * 1e6, row["bandwidth_hz"] * 1e-6, row["peaking_db"]),
              file=stream)



def print_kpd(data, stream=sys.stderr):
    """Kpd of every measured code and output voltage, and the ring advance at each one's own lock point."""
    print("  gm  output V  Kpd uA/rad  lock advance ps", file=stream)
    locks = data.get("kpd_lock_s", {})
    for code, points in sorted(data["kpd_vout"].items(), key=lambda item: int(item[0])):
        for v_out, kpd in points:
            key = "%d@%.2f" % (int(code), v_out)
            print("  %2d  %8.2f  %10s  %12s"
                  % (int(code), v_out, "-" if kpd is None else "%.4f" % (kpd * 1e6),
                     "%.2f" % (locks[key] * 1e12) if key in locks else "-"), file=stream)


def main():
    corner = spice.Corner()
    data = measure_blocks(corner)
    fit.write(data, corner.folder / "loop_gain.json")

    rows = fit.loop_rows(data, fit.rtl_constants())
    for name, value in row_figures(rows).items():
        spice.emit(name, value)
    for name, value in fit.kpd_figures(data).items():
        spice.emit(name, value)
    vmid, vlo, vhi = data["preset_v"]
    spice.emit("vmid_v", vmid)
    spice.emit("vlo_v", vlo)
    spice.emit("vhi_v", vhi)
    print_rows(rows)
    print_kpd(data)
    for band, points in sorted(data["lock_bands"].items()):
        print("band %2d  %s" % (band, "  ".join("%.3f V %.4f GHz" % (v, f * 1e-9)
                                                for v, f in points)), file=sys.stderr)
    spice.emit("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, fit.FitError, ValueError) as err:
        print("loop-gain bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
