"""ngspice runs of the block benches."""

import importlib.util
import os
import pathlib
import re
import resource
import sys
import tomllib

from gangtrack import cputime

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
FAILURE = re.compile(r"(?im)^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|doanalyses:")


class SimulationError(RuntimeError):
    """A block run that failed, stopped short or could not be read."""


def bench_module(name):
    """A bench script of benches/ as a module, so that its functions are shared rather than copied."""
    key = f"gangtrack_bench_{name}"
    if key in sys.modules:
        return sys.modules[key]
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(key, path)
    if spec is None:
        raise SimulationError(f"no bench {path}")
    module = importlib.util.module_from_spec(spec)
    sys.modules[key] = module
    spec.loader.exec_module(module)
    return module


class Corner:
    """Header, cells and supply of one corner, from signoff or written from the locked limits file."""

    def __init__(self, name, header, netlist, vdd, folder, scales):
        self.name = name
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.vdd = float(vdd)
        self.folder = pathlib.Path(folder)
        self.scales = scales

    @classmethod
    def from_signoff(cls):
        try:
            name = os.environ["SIGNOFF_CORNER"]
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            vdd = float(os.environ["SIGNOFF_VDD"])
            folder = os.environ["SIGNOFF_DIR"]
        except (KeyError, ValueError) as error:
            raise SimulationError(f"missing or bad signoff environment: {error}") from None
        return cls(name, header, netlist, vdd, folder, corner_scales(name))

    @classmethod
    def by_hand(cls, name, folder):
        lane = bench_module("lane")
        folder = pathlib.Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        try:
            header, vdd = lane.corner_header(folder, name)
            netlist = lane.own_netlist(folder, False, [])
        except lane.BenchError as error:
            raise SimulationError(str(error)) from None
        return cls(name, header, netlist, vdd, folder, corner_scales(name))

    def environment(self, folder):
        """The signoff variables of this corner with a run folder of its own, for bench functions that read them."""
        return {"SIGNOFF_CORNER": self.name, "SIGNOFF_HEADER": str(self.header),
                "SIGNOFF_NETLIST": str(self.netlist), "SIGNOFF_VDD": repr(self.vdd), "SIGNOFF_DIR": str(folder)}


def fet(name, drain, gate, source, bulk, model, nfin, length="20n"):
    """A bench FinFET line with the junction geometry of the kit's fin and gate pitch (27 nm x 34 nm a fin)."""
    area = nfin * 918e-18
    perimeter = 2 * (nfin * 27 + 34)
    return (f"{name} {drain} {gate} {source} {bulk} {model} nfin={nfin} l={length} "
            f"asej={area:.4g} adej={area:.4g} psej={perimeter}n pdej={perimeter}n")


def corner_scales(name):
    limits = tomllib.loads((ROOT / "signoff" / "gangtrack.limits.toml").read_text())
    found = [entry for entry in limits["corner"] if entry["name"] == name]
    if not found:
        raise SimulationError(f"no corner {name} in the limits file")
    scales = {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0}
    scales.update({key: float(value) for key, value in found[0].get("params", {}).items()})
    return scales


def run(folder, name, lines, stop=None):
    """Write the deck, run ngspice once, check its log, and return the CPU seconds it took."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    for old in folder.glob(f"{name}*.dat"):
        old.unlink()
    with open(folder / f"{name}.log", "w") as log:
        code, cpu = cputime.run_child(["ngspice", "-b", f"{name}.sp"], folder, log)

    # ngspice can exit 0 after an aborted analysis, so the log is read as well
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0 or FAILURE.search(text):
        raise SimulationError(f"ngspice failed in {folder / name}.log")
    return cpu


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parallel_cell(netlist_text, cell, count):
    """A copy of a leaf cell whose every device, resistor and capacitor carries m=count, which stands for
    count instances of the cell on the same nets. It is named cell_xcount.

    ngspice does not pass a subcircuit's m to OSDI devices, so the multiplier is set on each element.
    """
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+(.*?)\n(.*?)^\.ends", netlist_text)
    if not match:
        raise SimulationError(f"{cell} is not in the netlist")
    ports = match.group(1).split()
    if any("=" in port or port.lower() == "params:" for port in ports):
        raise SimulationError(f"{cell} takes parameters, which the copy does not carry")
    lines = [f".subckt {cell}_x{count} {' '.join(ports)}"]
    for line in match.group(2).splitlines():
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        kind = text[0].lower()
        if kind == "+":
            raise SimulationError(f"{cell} has continuation lines, which the copy does not follow")
        if kind not in "nrc":
            raise SimulationError(f"{cell} holds {text.split()[0]}, which the copy does not multiply")
        if re.search(r"(?i)\bm\s*=", text):
            raise SimulationError(f"{text.split()[0]} of {cell} carries its own multiplier")
        lines.append(f"{text} m={count}")
    return lines + [f".ends {cell}_x{count}"]
