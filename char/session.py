"""One ngspice process per job, driven through a pipe so that the models load once."""

import os
import pathlib
import subprocess
import threading

from simsetup import SPICEINIT, SimulationError

# a guard against a hung process, far above any job's run
TIMEOUT = 1800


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
