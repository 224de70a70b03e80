import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    pass


def environment(names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff")
    return {name: os.environ[name] for name in names}


def prepare(names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")):
    """The run folder with ngspice's start-up file, the environment, and the paths that every deck takes."""
    env = environment(names)
    folder = Path(env["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n")
    paths = {"SIGNOFF_HEADER": env["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT}
    return folder, env, paths


def write_deck(template, folder, values, output=None):
    """A deck from its template with every $NAME replaced; a name left over is an error."""
    template = Path(template)
    text = template.read_text()
    for key, value in values.items():
        text = text.replace(f"${key}", str(value))
    left = re.findall(r"\$[A-Z][A-Z0-9_]+", text)
    if left:
        raise BenchError(f"{template.name} keeps {', '.join(left)} after substitution")
    path = Path(folder) / f"{output or template.stem}.sp"
    path.write_text(text)
    return path


def run(deck, transient_op=False):
    """One ngspice run of one thread, in the deck's folder; returns its log and its wall time. An
    operating point that fell back to a transient one fails the run unless transient_op is set."""
    log = deck.with_suffix(".log")
    began = time.time()
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    errors = [line for line in text.splitlines() if "error" in line.lower() and "reltol" not in line.lower()]
    # an operating point that fails turns silently into a transient one, which leaves another circuit state
    if not transient_op:
        errors += [line for line in text.splitlines() if "transient op" in line.lower()]
    if code != 0 or errors:
        raise BenchError(f"{log.name}: ngspice exit {code}; {'; '.join(errors[:3])}")
    return text, time.time() - began


def printed(text, name):
    """The value that a deck printed as 'name = value'; missing, repeated or unreadable is an error."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the log prints {name} {len(found)} times, once expected")
    try:
        return float(found[0])
    except ValueError as error:
        raise BenchError(f"unreadable {name}: {found[0]}") from error
