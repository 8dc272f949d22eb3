import os
import re
import shutil
import subprocess
import sys

import swing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import params  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ngspice goes on after a failed analysis, so its log is searched for the failure.
FAILURE = re.compile(r"error|timestep too small|aborted", re.IGNORECASE)


class SimulationError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def compose(deck, folder, name, replace=None, netlist=None):
    """Write the deck with the corner's header and netlist in place of its own models and cells."""
    with open(environment("SIGNOFF_HEADER")) as handle:
        header = handle.read()
    netlist = netlist or environment("SIGNOFF_NETLIST")
    with open(deck) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace("$ROOT", ROOT)
    for old, new in (replace or {}).items():
        if body.count(old) != 1:
            raise SimulationError(f"{deck}: '{old}' is not there exactly once")
        body = body.replace(old, new)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n{header}\n.include {netlist}\n{body}")
    return path


def spiceinit(folder):
    """Put the kit's .spiceinit in the folder, which every ngspice started there reads at start-up.

    Decks of one bench start side by side in one folder. Copying over the file in place would
    empty it for a moment, and an ngspice starting in that moment would load no device models, so
    the copy is written under another name and renamed, which no reader can see half done.
    """
    source = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    target = os.path.join(folder, ".spiceinit")
    if os.path.isfile(target):
        with open(source, "rb") as wanted, open(target, "rb") as present:
            if wanted.read() == present.read():
                return
    partial = f"{target}.{os.getpid()}"
    shutil.copyfile(source, partial)
    os.replace(partial, target)


def start(deck, folder, name, replace=None, netlist=None):
    """Start one deck in ngspice, one thread, and return what finish() needs."""
    path = compose(deck, folder, name, replace, netlist)
    spiceinit(folder)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    return name, log, process


def finish(started):
    """Wait for a deck and return its log; any error voids the run."""
    name, log, process = started
    status = process.wait()
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if FAILURE.search(line)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise SimulationError(f"{name}: {detail} (see {log})")
    return text


def run(deck, folder, name, replace=None, netlist=None):
    return finish(start(deck, folder, name, replace, netlist))


def figures(text):
    """Lines printed as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def subcircuit(lines, cell, source):
    """First and last line numbers of a cell's body in a netlist's lines."""
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {cell} ")), None)
    if start is None:
        raise SimulationError(f"{source}: no {cell} subcircuit")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), len(lines))
    return start + 1, end


# STEERING SWITCH PROBES
# lane.sp reads the current of each steering switch by its schematic name. An extracted dac_steer
# numbers its devices afresh and may swap drain and source, so each switch is found by the nets
# it joins. The kit's model gives a switch with swapped terminals the same positive channel
# current, so its magnitude is taken either way.
STEERING_SWITCHES = {f"msd{bit}": ("DUMP", f"Y{bit}") for bit in range(7)}
STEERING_SWITCHES.update(msdh=("DUMP", "YH"), msi0=("IIN", "Y0"), msi6=("IIN", "Y6"))
LANE_PROBE = "@n.xch1.xdac.xsteer.x{name}.nsg13_lv_nmos[ids]"


def steering_probes(netlist):
    """Lane probe replacements for each steering switch, found by its nets in the netlist."""
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    first, end = subcircuit(lines, "dac_steer", netlist)
    devices = []
    for line in lines[first:end]:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[5] == "sg13_lv_nmos":
            devices.append((fields[0].lower()[1:], fields[1], fields[3]))
    replacements = {}
    for switch, (outer, inner) in STEERING_SWITCHES.items():
        found = [name for name, drain, source in devices if {drain, source} == {outer, inner}]
        if len(found) != 1:
            raise SimulationError(f"{netlist}: {len(found)} steering switches between {outer} and {inner}")
        replacements[LANE_PROBE.format(name=switch)] = f"abs({LANE_PROBE.format(name=found[0])})"
    return replacements


# CHANNEL MODEL PARAMETERS
# The lane testbench gives the offset, Rf, the DAC bits, the bandwidth and the noise; the
# cmp_offset testbench gives the comparator threshold in place, as VOUT - VCMF, and the swing
# testbench the OTA's linear output range. The model compares VOUT with VCM, so the threshold is
# moved by VCMF - VCM.

def block_parameters(folder):
    """The model's parameters from the lane, cmp_offset and swing testbenches, run one after another.

    signoff already runs as many benches side by side as the machine has cores, so each bench
    keeps to one ngspice at a time here: three at once put up to 18 runs on 8 cores in CI and
    slowed every run on the machine, the channel's among them, by about half.
    """
    probes = steering_probes(environment("SIGNOFF_NETLIST"))
    lane, comparator, _ = (run(os.path.join(ROOT, "benches", f"{name}.sp"), folder, name,
                               probes if name == "lane" else None)
                           for name in ("lane", "cmp_offset", "swing"))
    comparator = figures(comparator)
    lane_figures = figures(lane)
    for name in ("lane_vcm_v", "lane_vcmf_v"):
        if name not in lane_figures:
            raise SimulationError(f"lane: {name} is missing")
    if "cmp_thr_mv" not in comparator:
        raise SimulationError("cmp_offset: cmp_thr_mv is missing")
    threshold = comparator["cmp_thr_mv"] * 1e-3 + lane_figures["lane_vcmf_v"] - lane_figures["lane_vcm_v"]
    try:
        floor, top = swing.linear_range(*swing.read_sweep(os.path.join(folder, "swing.dat")))
    except swing.SwingError as error:
        raise SimulationError(f"swing: {error}") from None

    blocks = os.path.join(folder, "blocks.log")
    with open(blocks, "w") as handle:
        handle.write(lane)
        handle.write(f"lane_cmp_thr_v = {threshold:.9g}\n")
        handle.write(f"lane_floor_v = {floor:.9g}\n")
        handle.write(f"lane_top_v = {top:.9g}\n")
    try:
        values = params.model_params(blocks)
        path = os.path.join(folder, "model.params")
        params.write_params(values, path, "benches/command.py from lane.sp, cmp_offset.sp and swing.sp")
    except params.ParamsError as error:
        raise SimulationError(f"parameters: {error}") from None
    return path, values, lane_figures, comparator
