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


# Netlist reader
KIT_PREFIX = "sky130_fd_pr__"
MOS = re.compile(r"^sky130_fd_pr__([np])fet_", re.I)


def cards(text):
    """Logical lines of a netlist, lower-cased, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def instance(words):
    """Name, nodes, model and parameters of one X card split into words."""
    plain = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    if len(plain) < 3:
        raise ValueError(f"unparsed instance {' '.join(words)}")
    return plain[0], plain[1:-1], plain[-1], parameters


def subcircuits(text):
    """Every .subckt of a netlist: name to (ports, instances)."""
    found, current = {}, None
    for line in cards(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current[1].append(instance(words))
    return found


def flatten(cells, name, nets, path):
    """Every kit device under an instance of a cell, as (path, model, nets, parameters), inner nets named as ngspice does."""
    ports, members = cells[name]
    if len(ports) != len(nets):
        raise ValueError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {name}")
    mapping = dict(zip(ports, nets))
    devices = []
    for member, nodes, model, parameters in members:
        local = [mapping.get(node, f"{path}.{node}") for node in nodes]
        if model in cells:
            devices += flatten(cells, model, local, f"{path}.{member}")
        elif model.startswith(KIT_PREFIX):
            devices.append((f"{path}.{member}", model, local, parameters))
        else:
            raise ValueError(f"{path}.{member}: no subcircuit {model}")
    return devices


def instances(path):
    """Instance name, upper-cased, to (nodes, model, parameters) for every X card of a cell file's subcircuits."""
    found = {}
    for _, members in subcircuits(Path(path).read_text()).values():
        for name, nodes, model, parameters in members:
            found[name.upper()] = (nodes, model, parameters)
    if not found:
        raise ValueError(f"{path}: no instances")
    return found


# Sizes file
def read_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    groups = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if not text.lower().startswith(".param "):
            raise ValueError(f"{path}:{number}: not a .param card: {text}")
        body = text[len(".param "):]
        pairs = re.findall(r"(\w+)\s*=\s*([^\s=]+)", body)
        if not pairs or re.sub(r"(\w+)\s*=\s*([^\s=]+)", "", body).strip():
            raise ValueError(f"{path}:{number}: unparsed .param card: {text}")
        groups.append(pairs)
    if not groups:
        raise ValueError(f"{path}: no .param cards")
    names = [name for group in groups for name, _ in group]
    if len(names) != len(set(names)):
        raise ValueError(f"{path}: a parameter is defined twice")
    return groups


def size_values(path):
    values = {}
    for group in read_sizes(path):
        for name, text in group:
            try:
                values[name] = float(text)
            except ValueError:
                raise ValueError(f"{path}: {name}={text} is not a number") from None
    return values
