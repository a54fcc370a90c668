"""One ngspice process per job, driven through a pipe so that the models load once."""

import os
import pathlib
import re
import subprocess
import threading

from benches.kit_compare.bench import NUMBER, SPICEINIT, BenchError, model_library

# a guard against a hung process, far above any job's run
TIMEOUT = 1800


class SimulationError(Exception):
    pass


def kit_models():
    try:
        return model_library()[1]
    except BenchError as error:
        raise SimulationError(str(error)) from None


# the parts of a corner's section that the MOSFET models need; the rest
# (bipolars, resistors, capacitors, legacy corners) take 7 s of every 7.5 s load
FET_INCLUDES = re.compile(r"continuous/(parameters_\w+|models_global|models_fet)\.spice$")


def fet_models(process):
    """The lines of the combined library's section for process that set up its MOSFETs: the section's
    parameters and its parameter and FET model files, each named by absolute path."""
    path = kit_models()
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


class Session:
    """ngspice on one thread in its own folder, with a deck that holds the circuit and no analysis.

    Each call to run() sends control commands and gives back what they printed.
    Everything is logged to ngspice.log in the folder."""

    def __init__(self, folder, deck):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.log = open(self.folder / "ngspice.log", "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", "deck.sp"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, bufsize=1, env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            self.log.close()
            raise SimulationError("ngspice is not on PATH") from None
        loaded = self.run("")
        if "rror" in loaded or "Circuit:" not in loaded:
            lines = [line for line in loaded.splitlines() if "rror" in line] or loaded.splitlines()[-10:]
            self.close()
            raise SimulationError(f"{self.folder}: the deck did not load\n" + "\n".join(lines[:10]))

    def run(self, commands):
        self.count += 1
        marker = f"@@done {self.count}"
        if self.process.poll() is not None:
            raise SimulationError(f"{self.folder}: ngspice has stopped (exit code {self.process.returncode})")
        timer = threading.Timer(TIMEOUT, self.process.kill)
        timer.start()
        try:
            self.process.stdin.write(f"{commands}\necho {marker}\n")
            self.process.stdin.flush()
            lines = []
            for line in self.process.stdout:
                self.log.write(line)
                if line.strip() == marker:
                    break
                lines.append(line)
            else:
                raise SimulationError(f"{self.folder}: ngspice stopped before '{marker}' "
                                      f"(exit code {self.process.wait()}); see ngspice.log")
        except BrokenPipeError:
            raise SimulationError(f"{self.folder}: ngspice closed its input; see ngspice.log") from None
        finally:
            timer.cancel()
        self.log.flush()
        return "".join(lines)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        for line in self.process.stdout or ():
            self.log.write(line)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
