"""ngspice runs of the benches: the corner's kit files, deck checks, runs and tables."""

import os
import pathlib
import re
import resource
import subprocess
import threading

import numpy as np

from .spicelog import failure

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ("dcc", "tspc_div2", "ser8to2", "cml_clkbuf", "cml_mux", "ffe_driver", "bias", "pad", "duty_det", "strongarm")


class SpiceError(RuntimeError):
    pass


class OperatingPointError(SpiceError):
    """A run whose operating point failed, with the CPU seconds that it took."""

    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


class SteppedOperatingPoint(OperatingPointError):
    """A run that finished, its operating point found by ngspice's transient op after gmin and source
    stepping failed."""


def kit_files(corner, standins):
    """Header and cell netlist: signoff's own when it runs the bench, else the kit's and spice/."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        if standins:
            raise SpiceError("stand-ins are for bring-up only, never under signoff")
        return pathlib.Path(header).read_text(), pathlib.Path(netlist).read_text()
    kit = ROOT / "build" / "kit" / f"{corner}.spice"
    if not kit.exists():
        subprocess.run(["bash", str(ROOT / "scripts" / "kit.sh")], check=True)
    cells = []
    for leaf in LEAVES:
        folder = ROOT / ("benches/standins" if leaf in standins else "spice")
        cells.append((folder / f"{leaf}.sp").read_text())
    return kit.read_text(), "\n".join(cells)


# the kit's FinFET models, by device line's model name: a leaf holds these, resistors, capacitors and
# instances of its own subcircuits, and nothing else
KIT_MODELS = {f"{kind}_{flavour}" for kind in ("nmos", "pmos") for flavour in ("lvt", "rvt", "slvt", "sram")}


def statements(body):
    """Lines of a subcircuit body with continuations joined and comments dropped."""
    joined = []
    for line in body.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def foreign(line):
    """The reason a subcircuit line is not one of the kit's FinFETs, a resistor, a capacitor, an
    instance or a .param line, or None."""
    kind = line[:1].lower()
    if kind in "rcx" or line.lower().startswith(".param"):
        return None
    if kind == "n":
        tokens = line.split()
        if len(tokens) >= 6 and tokens[5].lower() in KIT_MODELS:
            return None
        return f"a device that is not one of the kit's FinFETs: {line}"
    return f"an element that is not a FinFET, resistor, capacitor or instance: {line}"


def check_transistors(netlist, leaves):
    """Every listed leaf is present and holds, through its own subcircuits too, only the kit's FinFETs,
    resistors, capacitors and instances, and at least one FinFET."""
    bodies = {name.lower(): statements(body) for name, body in re.findall(
        r"^\.subckt\s+(\S+).*?\n(.*?)^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)}
    for leaf in leaves:
        if leaf.lower() not in bodies:
            raise SpiceError(f"the netlist has no subcircuit {leaf}")
        transistors, pending, seen = 0, [leaf.lower()], set()
        while pending:
            name = pending.pop()
            if name in seen:
                continue
            seen.add(name)
            if name not in bodies:
                raise SpiceError(f"{leaf} instances {name}, which the netlist does not hold")
            for line in bodies[name]:
                reason = foreign(line)
                if reason:
                    raise SpiceError(f"{leaf} holds {reason} (in {name})")
            transistors += sum(line[:1] in "Nn" for line in bodies[name])
            pending += [[token for token in line.split()[1:] if "=" not in token][-1].lower()
                        for line in bodies[name] if line[:1] in "Xx"]
        if leaf != "pad" and not transistors:
            raise SpiceError(f"{leaf} holds no transistor")


def cpu_seconds():
    """CPU seconds of every child process that has ended so far, ngspice runs among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_cpu(before):
    """Prints a bench's cpu_s, the children's CPU since cpu_seconds() read before; none is an error."""
    cpu = cpu_seconds() - before
    if cpu <= 0:
        raise SpiceError("no ngspice CPU time was recorded")
    print(f"cpu_s = {cpu:.1f}")


def check_corner(header, corner):
    """The header loads the models of the corner that the bench was asked for."""
    process = os.environ.get("SIGNOFF_PROCESS", corner)
    if f"7nm_{process.upper()}.pm" not in header:
        raise SpiceError(f"the header does not load the {process} models")


def dcc_nodesets(path, vdd):
    """Nodesets for the DCC's two trim bias diodes at half supply (0.34 to 0.37 V at ff).

    Without them the operating point of the whole transmitter at ff failed in gmin and source
    stepping, the bias diodes going to NaN, on one of the dcc bench's two clocks.
    """
    return f".nodeset v({path}.bias_p)={vdd / 2:.4g} v({path}.bias_n)={vdd / 2:.4g}"


def pwl(times, levels, edge=10e-12, digits=4):
    """Points of a PWL source that holds levels[0] from time 0 and ramps to each level over edge, centred
    on its time."""
    points = [(0.0, levels[0])]
    for time, previous, level in zip(times[1:], levels[:-1], levels[1:]):
        if level != previous:
            points += [(time - edge / 2, previous), (time + edge / 2, level)]
    return " ".join(f"{time:.{digits}e} {level}" for time, level in points)


# runs other than those that decide the end of a signoff run (run_spice's critical) run at NICE, so
# that those get a whole core when more runs than cores are ready
NICE = 5


def write_init(folder, init):
    """.spiceinit, replaced in one step: several runs in one folder at once each write it, and a run
    that read it half written started without the kit's OSDI models."""
    path = folder / ".spiceinit"
    if path.exists() and path.read_text() == init:
        return
    own = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    own.write_text(init)
    os.replace(own, path)


def run_child(command, stdout, stderr, cwd=None):
    """(exit code, CPU seconds) of one child process, the CPU from its own wait.

    Runs in other threads end while this one runs, and the children's total would count them too.
    """
    process = subprocess.Popen(command, cwd=cwd, stdout=stdout, stderr=stderr)
    _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def simulate(folder, name, critical=False):
    """Run ngspice on name.sp in folder and return its own CPU seconds."""
    log = folder / f"{name}.log"
    command = ["ngspice", "-b", f"{name}.sp"]
    if not critical:
        command = ["nice", "-n", str(NICE), *command]
    with log.open("w") as out:
        returncode, cpu = run_child(command, out, subprocess.STDOUT, folder)
    text = log.read_text(errors="replace")
    line = failure(text)
    if returncode != 0 or line is not None:
        # stepping failures that a finished transient op recovered name no fault of their own
        later = failure(without_stepping(text))
        message = f"ngspice failed on {name} ({later or line or 'exit ' + str(returncode)}), log in {log}"
        finished = OPERATING_POINT_FINISHED.search(text)
        if OPERATING_POINT_FAILED.search(text) or (line and STEPPING_FAILED.search(line) and not finished):
            raise OperatingPointError(message, cpu)
        if finished and returncode == 0 and later is None:
            raise SteppedOperatingPoint(message, cpu)
        raise SpiceError(message)
    return cpu


# once gmin and source stepping fail, ngspice finds the operating point by a transient that ramps the
# supplies from zero, and that can end on a false solution
OPERATING_POINT_FINISHED = re.compile(r"^.*transient op finished successfully", re.IGNORECASE | re.MULTILINE)
STEPPING_FAILED = re.compile(r"stepping failed\s*$", re.IGNORECASE | re.MULTILINE)


def without_stepping(text):
    """The log without the stepping failures that come before a finished transient op."""
    finished = OPERATING_POINT_FINISHED.search(text)
    if finished is None:
        return text
    head = re.sub(r"^.*" + STEPPING_FAILED.pattern, "", text[:finished.start()], flags=re.IGNORECASE | re.MULTILINE)
    return head + text[finished.start():]


OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|transient op failed", re.IGNORECASE)
# the whole transmitter's operating point fails or converges by the path that ngspice's gmin and source
# stepping take, and rshunt, which alone holds the FinFETs' internal nodes, changes that path: at tt
# the lane failed at 1e12 and 1e9 and converged at 1e11 and 1e10, its pad run failed at 1e10 and
# converged at 1e12, 1e11 and 1e9, and at ff the lane failed at 1e11 and converged at 1e10 and 1e9
RSHUNTS = ("1e10", "1e11", "1e12", "1e9")


def print_operating_point(deck, name, bounds):
    """The deck printing each vector of bounds at time 0 straight after its run."""
    lines = "\n".join(f"print {vector}[0]" for vector in bounds)
    text, count = re.subn(r"^run\s*$", lambda found: f"{found.group(0)}\n{lines}", deck, count=1,
                          flags=re.IGNORECASE | re.MULTILINE)
    if not count:
        raise SpiceError(f"{name} has no run line in its .control to print its operating point after")
    return text


def operating_point_fault(text, bounds):
    """The first vector of bounds whose printed value at time 0 lies outside its bounds, as a phrase,
    or None. A vector that the log does not print fails the run."""
    for vector, (low, high) in bounds.items():
        printed = re.findall(rf"^\s*{re.escape(vector)}\[0\]\s*=\s*(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
        if len(printed) != 1:
            raise SpiceError(f"the log does not print {vector} at time 0 once")
        try:
            value = float(printed[0])
        except ValueError:
            raise SpiceError(f"the log prints {vector} at time 0 as {printed[0]!r}") from None
        if not low <= value <= high:
            return f"{vector} at {value:.4g} V, outside {low:g} to {high:g} V"
    return None


def run_transient(folder, name, deck, critical=False, bounds=None):
    """run_spice of a deck whose .options hold rshunt, run again at the next of RSHUNTS while its operating
    point fails; returns the CPU seconds of every try. The log of each failed try is kept as name.opN.log.

    bounds maps a vector, such as v(xtx.vbn), to the (low, high) volts that it must lie within at time 0.
    A run whose operating point ngspice reached only after stepping failed is accepted when every vector
    lies within its bounds, and with no bounds it is not accepted. With bounds, any run whose vectors
    leave them is tried again as a failed operating point."""
    if not re.search(r"^\.options\b.*\brshunt=\S+", deck, flags=re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"{name} has no rshunt in its .options to step")
    bounds = bounds or {}
    for vector, (low, high) in bounds.items():
        if not low < high:
            raise SpiceError(f"the bounds of {vector} are empty ({low:g} to {high:g} V)")
    if bounds:
        deck = print_operating_point(deck, name, bounds)
    cpu, faults = 0.0, []
    for attempt, value in enumerate(RSHUNTS):
        text = re.sub(r"^(\.options\b.*\brshunt=)\S+", rf"\g<1>{value}", deck, flags=re.IGNORECASE | re.MULTILINE)
        log = folder / f"{name}.log"
        try:
            run_cpu = run_spice(folder, name, text, critical)
            fault = operating_point_fault(log.read_text(errors="replace"), bounds) if bounds else None
        except SteppedOperatingPoint as error:
            run_cpu = error.cpu
            fault = (operating_point_fault(log.read_text(errors="replace"), bounds) if bounds
                     else "stepping failed and no bounds judge the transient op")
        except OperatingPointError as error:
            run_cpu, fault = error.cpu, "operating point failed"
        cpu += run_cpu
        if fault is None:
            return cpu
        faults.append(f"{value}: {fault}")
        os.replace(log, folder / f"{name}.op{attempt}.log")
    raise SpiceError(f"the operating point of {name} failed at every rshunt ({'; '.join(faults)}), "
                     f"logs {name}.op*.log in {folder}")


def run_spice(folder, name, deck, critical=False):
    """Run the deck in folder and return its CPU seconds; critical keeps ngspice at normal priority
    (the lane's transistor run, the longest single run)."""
    folder.mkdir(parents=True, exist_ok=True)
    init = "set num_threads=1\n" f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n"
    write_init(folder, init)
    (folder / f"{name}.sp").write_text(deck)
    return simulate(folder, name, critical)


def read_table(path, names, stop=None):
    """Columns of an ngspice wrdata file written with one time scale and vector names."""
    if not path.exists():
        raise SpiceError(f"ngspice wrote no {path.name}")
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[0] < 10 or len(header) != data.shape[1] or len(header) != len(names) + 1:
        raise SpiceError(f"{path.name} is not the table that was asked for")
    if stop is not None and data[-1, 0] < 0.999 * stop:
        raise SpiceError(f"{path.name} ends at {data[-1, 0]:.3e} s, before {stop:.3e} s")
    return data[:, 0], {name: data[:, column + 1] for column, name in enumerate(names)}
