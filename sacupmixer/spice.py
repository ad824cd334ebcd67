# ngspice runner

import os
import re
import subprocess
from pathlib import Path

ITERATION_LIMITS = {"itl1": 500, "itl2": 200, "itl4": 50, "gminsteps": 20, "srcsteps": 20}
FAILURE = re.compile(r"Error|error:|failed")

# ngspice falls back to source stepping when gmin stepping fails, and says so again if that fails
# too, so this one warning alone is not a failed operating point.
RECOVERED = re.compile(r"^Warning: spice3 gmin stepping failed$")

# Start-up file of every run
# The kit's models are written for HSPICE-compatible parsing, and signoff runs ngspice with
# ngbehavior=hsa, so own runs do the same. Without it the quad's on-current reads 7 % high.
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"{path}: no such model library")
    return path


def run(deck, folder, name="deck", limits=None):
    folder = Path(folder)
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{name}: a deck must begin with a title line starting with '*'")
    if not any(line.strip() == "set num_threads=1" for line in lines):
        raise ValueError(f"{name}: the deck has no 'set num_threads=1' line")

    # bound the run by iteration counts
    # ngspice has no limit on wall-clock time of its own, so every run is held to Newton iteration
    # and stepping counts instead; the last .options card wins if the deck sets them again.
    counts = dict(ITERATION_LIMITS, **(limits or {}))
    options = ".options " + " ".join(f"{key}={value}" for key, value in counts.items())
    text = "\n".join([lines[0], options] + lines[1:]) + "\n"

    # write deck
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    console_path = folder / f"{name}.out"
    deck_path.write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    log_path.unlink(missing_ok=True)

    # run in the folder, so relative paths in the deck stay inside it
    with console_path.open("w") as console:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name, "-o", log_path.name],
            cwd=folder,
            stdout=console,
            stderr=subprocess.STDOUT,
            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve())),
        )

    # check return code and messages
    if result.returncode != 0:
        raise RuntimeError(f"{deck_path}: ngspice returned {result.returncode}, see {log_path}")
    if not log_path.is_file():
        raise RuntimeError(f"{deck_path}: ngspice wrote no log {log_path}")
    for path in (log_path, console_path):
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            if FAILURE.search(line) and not RECOVERED.match(line.strip()):
                raise RuntimeError(f"{path}:{number}: {line.strip()}")
    return folder
