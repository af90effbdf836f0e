"""Tool runs and summary lines of the logic's RTL simulations."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class ToolError(RuntimeError):
    pass


def work_folder(environ):
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise ToolError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def sources(names):
    """Project paths of the named sources; a missing one is an error."""
    paths = [ROOT / name for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ToolError("missing %s" % ", ".join(missing))
    return paths


def run_tool(command, folder, log_name, refuse=(), env=None, timeout=None):
    """Run one tool in folder and keep its output; fail on a non-zero exit or a refused line."""
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, env=env, timeout=timeout)
    except FileNotFoundError:
        raise ToolError("%s is not installed" % command[0]) from None
    except subprocess.TimeoutExpired:
        raise ToolError("%s ran past %s s" % (command[0], timeout)) from None
    (Path(folder) / log_name).write_text(result.stdout)
    if result.returncode != 0:
        tail = result.stdout.strip().splitlines()[-3:]
        raise ToolError("%s exited %d: %s" % (command[0], result.returncode, " | ".join(tail)))
    bad = [line.strip() for line in result.stdout.splitlines()
           if any(word in line for word in refuse)]
    if bad:
        raise ToolError("%s: %s" % (command[0], "; ".join(bad[:3])))
    return result.stdout


def summary(text, prefix, keys):
    """Integer figures from the one line that starts with prefix, e.g. 'x test: a = 1 b = 2'."""
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        raise ToolError("no summary line starting %r" % prefix)
    if len(lines) > 1:
        raise ToolError("%d summary lines starting %r" % (len(lines), prefix))
    body = lines[0][len(prefix):]
    pairs = re.findall(r"(\w+)\s*=\s*(\S+)", body)
    if re.sub(r"(\w+)\s*=\s*(\S+)", "", body).strip():
        raise ToolError("garbled summary line: %s" % lines[0])
    values = {}
    for name, value in pairs:
        if name in values:
            raise ToolError("%s given twice in the summary" % name)
        if not re.fullmatch(r"\d+", value):
            raise ToolError("%s is not a count: %s" % (name, value))
        values[name] = int(value)
    missing = [key for key in keys if key not in values]
    if missing:
        raise ToolError("summary lacks %s" % ", ".join(missing))
    return {key: values[key] for key in keys}
