# Corner headers

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sacupmixer.limits.toml"
KIT = "sky130A"
SEED = 1

# File suffixes of the kit's res and cap settings
PARAMETER_LEVELS = {None: "nom", "low": "low", "high": "high"}
RESCAP_LEVELS = {None: "typical", "low": "low", "high": "high"}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


def corners(limits=LIMITS):
    limits = Path(limits)
    if not limits.is_file():
        raise KitError(f"{limits}: no such limits file")
    try:
        table = tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{limits}: {error}") from None

    # read each corner as the limits give it
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(
                name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                temp=float(entry["temp"]), res=entry.get("res"), cap=entry.get("cap"),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{limits}: corner {entry!r} is incomplete ({error})") from None
        if corner.name in found:
            raise KitError(f"{limits}: corner {corner.name} is given twice")
        found[corner.name] = corner
    if not found:
        raise KitError(f"{limits}: no [[corner]] entries")
    return found


def corner(name, limits=LIMITS):
    known = corners(limits)
    if name not in known:
        raise KitError(f"unknown corner {name!r}, expected one of {', '.join(known)}")
    return known[name]


def corner_for_process(process, limits=LIMITS):
    known = corners(limits)
    matches = [entry for entry in known.values() if entry.process == process]
    if not matches:
        processes = sorted({entry.process for entry in known.values()})
        raise KitError(f"no corner of process {process!r}, the limits have {', '.join(processes)}")
    if len(matches) > 1:
        names = ", ".join(entry.name for entry in matches)
        raise KitError(f"process {process!r} is ambiguous: it names {names}; give the corner's full name")
    return matches[0]


def lookup(text, limits=LIMITS):
    """Return the corner named by its full name or, failing that, by its process alone."""
    known = corners(limits)
    if text in known:
        return known[text]
    if text in {entry.process for entry in known.values()}:
        return corner_for_process(text, limits)
    raise KitError(f"unknown corner {text!r}, expected one of {', '.join(known)} or a process name")


def kit_folder(pdk_root=None, kit=KIT):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root) / kit / "libs.tech" / "combined"
    if not folder.is_dir():
        raise KitError(f"{folder}: no such folder, so PDK_ROOT does not hold the {kit} kit")
    return folder


def header_lines(corner, pdk_root=None, kit=KIT):
    if corner.res not in PARAMETER_LEVELS or corner.cap not in PARAMETER_LEVELS:
        raise KitError(f"{corner.name}: res {corner.res!r} and cap {corner.cap!r} must be low, high or unset")
    if (corner.res is None) != (corner.cap is None):
        raise KitError(f"{corner.name}: the kit sets res and cap together, so give both or neither")
    folder = kit_folder(pdk_root, kit)

    # list the kit's files in signoff's order
    rescap = f"res_{RESCAP_LEVELS[corner.res]}__cap_{RESCAP_LEVELS[corner.cap]}"
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{PARAMETER_LEVELS[corner.res]}.spice",
        f"continuous/parameters_cap_{PARAMETER_LEVELS[corner.cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise KitError(f"{corner.name}: the kit under {folder} has no {', '.join(missing)}")

    # write the title, switches, includes and operating point
    title = f"* run at {corner.process}, {corner.vdd:g} V, {corner.temp:g} C"
    if corner.res is not None:
        title += f", res {corner.res}, cap {corner.cap}"
    lines = [title]
    lines += [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1),
    )]
    lines += [f".include {folder / name}" for name in files]
    # signoff ends its seed line with a space, which is kept so that both headers compare equal
    lines.append(f".option seed={SEED} ")
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return lines


def write_header(corner, path, pdk_root=None, kit=KIT):
    path = Path(path)
    text = "\n".join(header_lines(corner, pdk_root, kit)) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
