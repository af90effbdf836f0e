"""ngspice runs for the command benches, and the corner they run at."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

# ngspice can stop a transient early and still exit 0, so the log is read as well. A singular
# matrix met during gmin or source stepping is only a warning: a failed operating point ends in
# an error line of its own. An initial condition on a node that is gone (a renamed inner net)
# is only warned about and ignored, so it fails here.
FATAL = re.compile(
    r"(^|\s)error\b|timestep too small|simulation\(s\) aborted"
    r"|no such vector|could not find|unknown subckt|unknown model|can't find"
    r"|ic on non-existent node",
    re.IGNORECASE)


class SimError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not environ.get(key)]
        if missing:
            raise SimError("not run by signoff: %s unset" % ", ".join(missing))
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimError("missing %s" % path)
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.params = self._read_params()
        self.vdd = float(self.params["vdd"])

    def _read_params(self):
        params = {}
        for line in self.header.read_text().splitlines():
            match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                params[match.group(1).lower()] = match.group(2)
        if "vdd" not in params:
            raise SimError("corner header sets no vdd")
        return params


def spiceinit(folder):
    if not OSDI.is_file():
        raise SimError("BSIM-CMG model not found at %s" % OSDI)
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nosdi %s\n" % OSDI)


def run(corner, name, body, title=None):
    """Run one deck in the corner's folder, return its log; fail on any error."""
    folder = corner.folder
    spiceinit(folder)
    deck = folder / (name + ".sp")
    log = folder / (name + ".log")
    text = [title or "* " + name,
            ".include %s" % corner.header,
            ".include %s" % corner.netlist,
            body.strip(),
            ".end", ""]
    deck.write_text("\n".join(text))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    bad = [line.strip() for line in result.stdout.splitlines() if FATAL.search(line)]
    if result.returncode != 0:
        bad.insert(0, "ngspice exit %d" % result.returncode)
    if bad:
        raise SimError("%s: %s (see %s)" % (name, "; ".join(bad[:3]), log))
    return result.stdout


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimError("no waveform file %s" % path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimError("%s holds no data" % path)
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as err:
        raise SimError("%s: unreadable number (%s)" % (path, err)) from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimError("%s: %d names but rows of another width" % (path, len(names)))
    if not np.all(np.isfinite(data)):
        raise SimError("%s: non-finite sample" % path)

    # A final step shorter than the printed precision writes the stop time twice, so of two
    # rows at one printed time only the later is kept.
    if names[0] == "time":
        keep = np.append(np.diff(data[:, 0]) != 0, True)
        data = data[keep]
    return {name: data[:, k] for k, name in enumerate(names)}


def emit(name, value):
    """Print one figure for signoff; a figure that is not a finite number is an error."""
    value = float(value)
    if not math.isfinite(value):
        raise SimError("figure %s is not finite" % name)
    print("%s = %.6g" % (name, value), flush=True)


def cpu_seconds():
    """User and system CPU of this process and every simulation it has run."""
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
