"""The simulation set-up that the characteriser and the benches share: the corners, the kit's model library and
its MOSFET subset, the ngspice start-up file, deck helpers, the batch runner and the output parsers.

char and every bench import this module; char imports no bench."""

import concurrent.futures
import dataclasses
import os
import pathlib
import re
import subprocess


class SimulationError(Exception):
    pass


# corners

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# tt and ss are signoff's corners; ff is where the block's hold is checked; sf is the overlap bench's alone
CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25),
    "ss": Corner("ss", "ss", 1.6, 100),
    "ff": Corner("ff", "ff", 1.95, 100),
    "sf": Corner("sf", "sf", 1.8, 25),
}


# the kit's models

def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set: it names the folder that holds the sky130A kit")
    kit = os.environ.get("PDK", "sky130A")
    return kit, pathlib.Path(os.environ["PDK_ROOT"]) / kit


def model_library():
    kit, folder = kit_root()
    path = folder / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"no combined models at {path}: is PDK={kit} a kit under PDK_ROOT?")
    return kit, path


# the parts of a corner's section that the MOSFET models need; the rest
# (bipolars, resistors, capacitors, legacy corners) take 7 s of every 7.5 s load
FET_INCLUDES = re.compile(r"continuous/(parameters_\w+|models_global|models_fet)\.spice$")


def fet_models(process):
    """The lines of the combined library's section for process that set up its MOSFETs: the section's
    parameters and its parameter and FET model files, each named by absolute path."""
    _, path = model_library()
    lines, inside, found = [], False, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1] == process:
            inside = found = True
            continue
        if keyword == ".endl" and inside:
            break
        if not inside:
            continue
        if keyword == ".param":
            lines.append(line.strip())
        elif keyword == ".include":
            name = words[1].strip("\"'")
            if FET_INCLUDES.search(name):
                lines.append(f".include {(path.parent / name).resolve()}")
    if not found:
        raise SimulationError(f"{path}: no section '.lib {process}'")
    if not any("models_fet" in line for line in lines):
        raise SimulationError(f"{path}: section {process} includes no continuous/models_fet.spice")
    return lines


def corner_lines(corner, params=None):
    """The kit's MOSFET subset for the corner's process, a fixed seed, and the corner's temperature and supply
    (with any more parameters on the same line)."""
    values = " ".join(f"{name}={value}" for name, value in (params or {}).items())
    return [*fet_models(corner.process), ".option seed=1", f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g} {values}".rstrip()]


# ngspice

# the kit's own ngspice settings (libs.tech/combined/spinit), and one thread: OMP_NUM_THREADS
# alone leaves the BSIM4 models of ngspice 45 on more than one
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# a guard against a hung batch run
TIMEOUT = 300


def cores():
    return len(os.sched_getaffinity(0))


def simulate(folder, text, timeout=TIMEOUT):
    """One ngspice batch run on one thread in its own folder, giving the exit code and the log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / "ngspice.log"
    with open(log, "w") as stream:
        try:
            process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream,
                                     stderr=subprocess.STDOUT, timeout=timeout,
                                     env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{folder}: ngspice ran longer than {timeout} s") from None
    return process.returncode, log.read_text()


def simulate_all(runs, jobs):
    """Run every deck, at most jobs at a time, and give each folder's exit code and log."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(runs)))) as pool:
        futures = {folder: pool.submit(simulate, folder, text) for folder, text in runs.items()}
        return {folder: future.result() for folder, future in futures.items()}


# deck helpers

def seconds(value):
    """A time in s as ngspice text in ps."""
    return f"{value * 1e12:.4f}p"


def transient(stop, max_step, step):
    # ngspice can stop with "timestep too small" on its last step when the stop
    # time is a whole number of maximum steps, so each run ends half a step late
    return f"tran {step} {seconds(stop + max_step / 2)} 0 {seconds(max_step)}"


def echo(names):
    """Control lines that print each vector as '@v NAME VALUE', for read_values."""
    return "\n".join(f'echo "@v {name} $&{name}"' for name in names)


# output parsers

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def parse(code, log, names, where):
    """Every named measurement of an ngspice batch log ('NAME = VALUE') as a number, or an error."""
    if code != 0:
        lines = log.splitlines()
        errors = [line for line in lines if "error" in line.lower()] or lines[-15:]
        raise SimulationError(f"{where}: ngspice exited with code {code}\n" + "\n".join(errors[:10]))
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log, re.MULTILINE | re.IGNORECASE)
        if not found:
            notes = [line.strip() for line in log.splitlines()
                     if re.search(rf"\b{re.escape(name)}\b", line, re.IGNORECASE)]
            raise SimulationError(f"{where}: no result for measurement {name}"
                                  + (f" ({notes[0]})" if notes else ""))
        if len(found) > 1:
            raise SimulationError(f"{where}: {len(found)} results for measurement {name}")
        words = found[0].split()
        if not words or not NUMBER.fullmatch(words[0]):
            text = words[0] if words else ""
            if text.lower().startswith("fail"):
                raise SimulationError(f"{where}: measurement {name} failed")
            raise SimulationError(f"{where}: measurement {name} is not a number: '{text}'")
        values[name] = float(words[0])
    return values


def read_values(text, names, where):
    """The values echoed as '@v NAME VALUE', one for each name; a missing or garbled one is an error."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "@v":
            if words[1] in found:
                raise SimulationError(f"{where}: {words[1]} given twice")
            found[words[1]] = words[2] if len(words) > 2 else ""
    values = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"{where}: no value for {name}")
        if not NUMBER.fullmatch(found[name]):
            notes = [line.strip() for line in text.splitlines() if name in line and "rror" in line]
            raise SimulationError(f"{where}: {name} is not a number: '{found[name]}'"
                                  + (f" ({notes[0]})" if notes else ""))
        values[name] = float(found[name])
    return values


def optional_values(text, names):
    """As read_values, but a measurement that failed (no crossing) gives None."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "@v":
            found[words[1]] = words[2] if len(words) > 2 else ""
    return {name: float(found[name]) if NUMBER.fullmatch(found.get(name, "")) else None for name in names}
