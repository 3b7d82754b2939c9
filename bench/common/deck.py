import os
import re
import subprocess
import sys
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class DeckError(RuntimeError):
    pass


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise DeckError("not run by signoff: %s unset" % ", ".join(missing))
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def write_spiceinit(folder):
    """ngspice's start-up file in FOLDER.

    Benches run decks from several threads into one folder, so the file is replaced whole and
    never seen half written.
    """
    spiceinit = os.path.join(folder, ".spiceinit")
    scratch = "%s.%d.%d" % (spiceinit, os.getpid(), threading.get_ident())
    with open(scratch, "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))
    os.replace(scratch, spiceinit)


def run(name, body, title=None, netlist=None):
    """Write NAME.sp in the run folder around the corner header and cells, run ngspice, return its log.

    NETLIST, where given, stands in for the cells of $SIGNOFF_NETLIST.
    """
    folder, header, cells = environment()
    netlist = netlist or cells
    write_spiceinit(folder)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write((title or name) + "\n")
        handle.write(".include %s\n.include %s\n" % (header, netlist))
        handle.write(body)
        if not body.rstrip().endswith(".end"):
            handle.write("\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|.*simulation interrupted|.*Timestep too small|.*singular matrix)", line, re.I)]
    if result.returncode != 0 or errors:
        raise DeckError("%s: ngspice failed (exit %d): %s" % (name, result.returncode, "; ".join(errors[:3]) or "see " + name + ".log"))
    return log


def values(log, key):
    """Every number printed as 'KEY = number' or 'KEY index number' lines by echo."""
    found = re.findall(r"^%s\s*=\s*(\S+)" % re.escape(key), log, re.M)
    if not found:
        raise DeckError("no value of %s in the log" % key)
    return [float(item) for item in found]


def fail(message):
    print("error: " + message, file=sys.stderr)
    sys.exit(1)
