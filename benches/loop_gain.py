"""Loop-gain bench: bandwidth and peaking at every N from the blocks measured at one corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import spice  # noqa: E402


def measure_blocks(corner):
    """Detector sweep, band map, lock points at every N and Kpd of the codes the logic can set.

    The model bench runs the same lock points and gain blocks with its tuning fit as the map.
    """
    data = {"corner": corner.name, "vdd": corner.vdd}
    data.update(fit.measure_detector(corner, ()))
    data["filter"] = fit.filter_values(corner.netlist.read_text(), corner.params)
    data["band_map"] = fit.measure_band_map(corner, data["preset_v"][0])
    fit.measure_loop_gain(corner, data, fit.map_estimate(data["band_map"]))
    return data


def main():
    corner = spice.Corner()
    data = measure_blocks(corner)
    fit.write(data, corner.folder / "loop_gain.json")

    rows = fit.loop_rows(data, fit.rtl_constants())
    for name, value in model_bench.row_figures(rows).items():
        spice.emit(name, value)
    vmid, vlo, vhi = data["preset_v"]
    spice.emit("vmid_v", vmid)
    spice.emit("vlo_v", vlo)
    spice.emit("vhi_v", vhi)
    model_bench.print_rows(rows)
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
