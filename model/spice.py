"""Block runs in ngspice through the sign-off header and netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERRORS = re.compile(r"^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", re.MULTILINE)


class RunError(RuntimeError):
    pass


def environment():
    """Header, netlist and folder of the corner in force."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: Path(os.environ[name]) for name in names}


def kit_cells(folder):
    """Copy the kit's buffers that the decks place into one file."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    parts = []
    for cell in KIT_CELLS:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise RunError(f"{cell} not found in {library}")
        parts.append(match.group(0))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "kit_cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def expand(text, depth=0):
    """Inline the project's own includes, with $ROOT set, as sign-off does."""
    if depth > 8:
        raise RunError("includes nested too deep")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = ROOT / match.group(1)
            if not path.is_file():
                raise RunError(f"missing include {path}")
            lines.extend(expand(path.read_text(), depth + 1))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def compose(deck_text, folder, setup):
    """Put the header, netlist and kit cells ahead of a deck's body."""
    lines = expand(deck_text)
    title, body = lines[0], lines[1:]
    head = [
        title,
        f".include {setup['SIGNOFF_HEADER']}",
        f".include {setup['SIGNOFF_NETLIST']}",
        f".include {folder.parent / 'kit_cells.spice'}",
    ]
    return "\n".join(head + body) + "\n"


def run(name, deck_text, setup, timeout=3600):
    """Run one deck in a folder of its own and return its printed figures."""
    folder = setup["SIGNOFF_DIR"] / "blocks" / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(compose(deck_text, folder, setup))
    print(f"running {name}", flush=True)
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=timeout
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or ERRORS.search(log):
        raise RunError(f"{name}: ngspice failed, see {folder / 'run.log'}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log, folder


def need(figures, name, run_name):
    if name not in figures:
        raise RunError(f"{run_name} printed no {name}")
    return figures[name]
