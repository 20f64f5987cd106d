"""Model loading and ngspice runs for the design scripts (tables, studies)."""

import os
import re
import subprocess
from pathlib import Path

CORNERS = {
    "tt": dict(process="tt", vdd=3.3, temp=27, res="typ", cap="typ"),
    "ss_cold": dict(process="ss", vdd=2.2, temp=0, res="high", cap="high"),
    "ff_hot": dict(process="ff", vdd=3.6, temp=70, res="low", cap="low"),
}


def library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def models(process="tt", res="typ", cap="typ", mismatch=False):
    """The kit's model cards for one process corner, with the passive corner swapped in."""
    path = library()
    section = process + ("_mm" if mismatch else "")
    text = path.read_text()
    match = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise ValueError(f"no section {section} in {path}")
    lines = []
    for line in match[1].split("\n"):
        if line.startswith(".include "):
            lines.append(f".include {path.parent / line.split()[1].strip(chr(34))}")
        elif line.startswith("."):
            lines.append(line)
    body = "\n".join(lines)
    if res != "typ":
        body = body.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        body = body.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return body


def header(process="tt", temp=27, res="typ", cap="typ", vdd=3.3, seed=None):
    lines = [models(process, res, cap, seed is not None), f".option seed={seed or 1}",
             f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice start-up file for one-thread runs in folder."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")


ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector")


def ngspice(folder, deck, log):
    """Run the deck file in folder in batch, writing its log there; return the exit status, the
    log and the log's error lines. A start-up file already named by the environment (sign-off's)
    is kept, otherwise the folder gets one for a single thread."""
    folder = Path(folder)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        spiceinit(folder)
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    return done.returncode, text, [line for line in text.split("\n") if ERRORS.search(line)]


def run(deck, folder, name="run"):
    """Run a deck text in folder; return the log. A failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    status, log, bad = ngspice(folder, path.name, f"{name}.log")
    if status != 0 or bad:
        raise RuntimeError(f"ngspice failed on {path}: {bad[:3] or status}")
    return log
