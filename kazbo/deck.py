# ==============================================================================
# deck.py                     ngspice runs inside a command bench
# ==============================================================================
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s+=\s+(\S+)")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)\s*$", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\s", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


class DeckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corner from the environment
# ------------------------------------------------------------------------------
def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError(f"not run by signoff: {' '.join(missing)} unset")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            raise DeckError(f"{name} names no file: {os.environ[name]}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise DeckError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}")
    return {
        "header":  Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir":     Path(os.environ["SIGNOFF_DIR"]),
        "name":    os.environ["SIGNOFF_CORNER"],
        "vdd":     vdd,
    }


def subckt_names(path):
    with open(path) as handle:
        return {match.group(1).lower() for match in map(SUBCKT.match, handle) if match}


# ------------------------------------------------------------------------------
# Deck composition
# ------------------------------------------------------------------------------
# A deck names the corner's models and cells as $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST. A project deck with its own .lib line and cell includes
# (benches/zcd.sp) loses them, and the corner's models and cells take their
# place. Other includes are inlined, so that their own cell includes are
# filtered the same way.
def expand(path, cells, seen=()):
    path = Path(path).resolve()
    if path in seen:
        raise DeckError(f"{path} includes itself")
    lines = []
    with open(path) as handle:
        for line in handle:
            if LIBRARY.match(line):
                continue
            match = INCLUDE.match(line)
            if match and not match.group(1).startswith("$"):
                target = (path.parent / match.group(1)).resolve()
                if not target.is_file():
                    raise DeckError(f"{path}: included file {match.group(1)} not found")
                provided = subckt_names(target)
                if provided and provided <= cells:
                    continue
                lines.append(f"* from {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}\n")
                lines.extend(expand(target, cells, seen + (path,)))
                continue
            lines.append(line)
    return lines


def compose(deck, site, params=None):
    cells = subckt_names(site["netlist"])
    body = expand(deck, cells)
    if not body:
        raise DeckError(f"{deck}: empty deck")

    text = "".join(body[1:])
    text = text.replace("$SIGNOFF_HEADER", str(site["header"])).replace("$SIGNOFF_NETLIST", str(site["netlist"]))
    if str(site["netlist"]) not in text:
        text = f".include {site['header']}\n.include {site['netlist']}\n" + text

    # The corner's supply follows the deck's own, as in a signoff deck.
    closing = f".param vdd={site['vdd']}\n"
    for name, value in (params or {}).items():
        closing += f".param {name}={value}\n"
    lines = text.splitlines(keepends=True)
    ends = [index for index, line in enumerate(lines) if END.match(line)]
    if not ends:
        raise DeckError(f"{deck}: no .end line")
    lines.insert(ends[-1], closing)
    return body[0] + "".join(lines)


# ------------------------------------------------------------------------------
# Run and figures
# ------------------------------------------------------------------------------
def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DeckError(f"figure {match.group(1)} is not a number: {match.group(2)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise DeckError(f"no figure {' '.join(missing)} in the log")
    return found


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, site, folder, names, params=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(deck, site, params)
    run_deck = folder / "run.sp"
    run_deck.write_text(text)
    spiceinit = folder / ".spiceinit"
    spiceinit.write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    started = children_cpu()
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    (folder / "cpu.txt").write_text(f"{children_cpu() - started:.3f}\n")
    if result.returncode != 0:
        raise DeckError(f"{deck}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    for line in log.splitlines():
        if re.search(r"\berror\b|simulation\(s\) aborted|timestep too small", line, re.IGNORECASE):
            raise DeckError(f"{deck}: {line.strip()}")
    return figures(log, names)
