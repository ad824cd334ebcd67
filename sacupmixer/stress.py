# Device-voltage bench

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sacupmixer import conversion, sideband, spice

F_BB = 10e6
TONE_PEAK = 0.1
# The baseband cycle is taken as two half cycles, run side by side, each read from 10 ns after its start:
# the second run's tone starts inverted, so at each time it stands half a tone cycle on from the first,
# and as half a cycle holds 122 LO cycles, each LO edge meets the tone as it would in one whole-cycle
# record. At ff_1v98_n40C (the signoff run of 2026-12-26) the halves read the swing row 1.6 mV lower
# than one record read from 20 to 120 ns (1.8302 against 1.8318 V, whose largest peak fell at 119.7 ns)
# and the other row and the junction figure the same (2.0648 V, 0.0848 V), each half simulating 60 ns in
# place of 120. Steps of 10 ps in place of 5 read the inverters' overshoot 10 mV low, so the step stays.
SETTLE = 10e-9
WINDOW = conversion.half_window(F_BB, 1 / F_BB)
# Steps of 5 ps resolve the 40 ps LO edges, where the switching overshoot peaks
MAX_STEP = 5e-12
FIXTURE_NETS = "bb_p bb_n lo_p lo_n trim0 trim1 trim2 en lp out_p out_n vdd 0".split()
PAIRS = {"ds": (0, 2), "gd": (1, 0), "gs": (1, 2)}
PAIR_WORDS = {"ds": "drain-source", "gd": "gate-drain", "gs": "gate-source"}


def log(message):
    print(message, file=sys.stderr, flush=True)


def mixer_devices(netlist):
    """Every kit device of the mixer in the fixture, from the netlist and the top-level cells it leaves out."""
    paths = [line.split(None, 1)[1] for line in conversion.cell_includes("header", netlist, load=False)[1:]]
    cells = spice.subcircuits("\n".join(Path(path).read_text() for path in paths))
    if "sacupmixer" not in cells:
        raise ValueError("no sacupmixer subcircuit in the netlist or the cells")
    return cells, spice.flatten(cells, "sacupmixer", FIXTURE_NETS, "xdut")


def output_nets(cells):
    """The nets that the core's out_p and out_n ports drive inside the mixer."""
    ports, _ = cells["core"]
    core = [nodes for _, nodes, model, _ in cells["sacupmixer"][1] if model == "core"]
    if len(core) != 1:
        raise ValueError(f"the mixer holds {len(core)} cores")
    local = dict(zip(ports, core[0]))
    return {local["out_p"] if local["out_p"] in FIXTURE_NETS else f"xdut.{local['out_p']}",
            local["out_n"] if local["out_n"] in FIXTURE_NETS else f"xdut.{local['out_n']}"}


def swing_nets(devices, outputs, supply="vdd"):
    """The outputs and every net that a MIM or a MOS with its gate on the supply joins to them."""
    nets = set(outputs)
    while True:
        found = set(nets)
        for _, model, nodes, _ in devices:
            if "cap_mim" in model:
                joined = nodes[:2]
            elif spice.MOS.match(model) and nodes[1] == supply:
                joined = [nodes[0], nodes[2]]
            else:
                continue
            if found.intersection(joined):
                found.update(joined)
        if found == nets:
            return nets
        nets = found


def mos_devices(devices, swing):
    """Each MOS with its type and whether a drain or source terminal carries the output swing."""
    found = []
    for name, model, nodes, parameters in devices:
        match = spice.MOS.match(model)
        if match:
            carries = nodes[0] in swing or nodes[2] in swing
            size = f"{parameters.get('w', '?')}/{parameters.get('l', '?')}"
            found.append({"name": name, "model": model, "size": size, "type": match[1], "nodes": nodes[:4],
                          "swing": carries})
    if not found:
        raise ValueError("the netlist holds no MOS")
    return found


def deck(header, netlist, nets, code, tone):
    probes = " ".join(f"v({net})" for net in nets)
    return "\n".join([
        f"* sacupmixer device voltages, a {F_BB / 1e6:g} MHz tone of {tone:g} V peak (negative: started inverted)",
        conversion.fixture(header, netlist),
        "",
        f".save {probes}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=16",
        f"alterparam trim_code={code}",
        f"alterparam tone={tone:g}",
        f"alterparam f_bb={F_BB:g}",
        "reset",
        f"tran {MAX_STEP:g} {SETTLE + WINDOW:g} 0 {MAX_STEP:g}",
        f"wrdata stress.txt {probes}",
        ".endc",
        ".end",
        "",
    ])


def peaks(mos, waves):
    """The largest drain-source, gate-drain and gate-source magnitude of each MOS, and its most forward junction."""
    results = []
    for device in mos:
        volts = [waves[node] for node in device["nodes"]]
        peak = {pair: float(np.max(np.abs(volts[a] - volts[b]))) for pair, (a, b) in PAIRS.items()}
        sign = 1 if device["type"] == "n" else -1
        forward = max(float(np.max(sign * (volts[3] - volts[index]))) for index in (0, 2))
        results.append(dict(device, peak=peak, forward=forward))
    return results


def worst(results, swing):
    """The worst device of each model and size in one class, largest voltage first, each with its pair."""
    kinds = {}
    for result in results:
        if result["swing"] != swing:
            continue
        volts = max(result["peak"].values())
        key = (result["model"], result["size"])
        if key not in kinds or volts > kinds[key][0]:
            kinds[key] = (volts, max(result["peak"], key=result["peak"].get), result)
    if not kinds:
        raise ValueError("no swing-carrying MOS" if swing else "no MOS outside the swing")
    return sorted(kinds.values(), key=lambda item: -item[0])


def describe(device):
    drain, gate, source, _ = (node.removeprefix("xdut.") for node in device["nodes"])
    return (f"{device['name']} {device['model'].removeprefix(spice.KIT_PREFIX)} {device['size']} "
            f"d={drain} g={gate} s={source}")


def waveforms(path, nets, start):
    time, columns = sideband.read_wrdata(path, [f"v({net})" for net in nets])
    if time[-1] < start + WINDOW * (1 - 1e-6):
        raise ValueError(f"{path}: the record ends at {time[-1]:.4g} s, before the window")
    keep = time >= start
    waves = {net: columns[f"v({net})"][keep] for net in nets}
    waves["0"] = np.zeros(int(np.count_nonzero(keep)))
    return waves


def main():
    env = conversion.environment()
    work = Path(env["SIGNOFF_DIR"])
    header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    tone = float(os.environ.get("SIGNOFF_STRESS_TONE", TONE_PEAK))

    # Find every MOS and the nets that carry the output swing
    cells, devices = mixer_devices(netlist)
    swing = swing_nets(devices, output_nets(cells))
    mos = mos_devices(devices, swing)
    nets = sorted({node for device in mos for node in device["nodes"]} - {"0"})
    log(f"stress: {len(mos)} MOS on {len(nets)} nets, {sum(d['swing'] for d in mos)} of them on the output swing")

    # Trim as the conversion bench does, then run the tone
    code, _, _ = conversion.trim_search(work / "trim", header, netlist)
    log(f"stress: {tone:g} V peak at code {code}, two half cycles side by side")

    def half(name):
        folder = work / f"tone_{name}"
        spice.run(deck(header, netlist, nets, code, conversion.HALVES[name] * tone), folder, name="stress")
        return waveforms(folder / "stress.txt", nets, SETTLE)

    with ThreadPoolExecutor(max_workers=len(conversion.HALVES)) as pool:
        halves = list(pool.map(half, conversion.HALVES))
    results = peaks(mos, {net: np.concatenate([waves[net] for waves in halves]) for net in halves[0]})

    # Report each class's worst devices
    print(f"trim_code = {code}")
    print(f"tone_v = {tone:g}")
    for label, swing_class in (("swing", True), ("other", False)):
        ranked = worst(results, swing_class)
        for volts, pair, device in ranked:
            print(f"stress {label}: {volts:.3f} V {PAIR_WORDS[pair]} on {describe(device)}")
        print(f"{label}_max_v = {ranked[0][0]:.4f}")
    junction = max(results, key=lambda r: r["forward"])
    print(f"stress junction: {junction['forward']:.3f} V forward on {describe(junction)}")
    print(f"junction_forward_v = {junction['forward']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
