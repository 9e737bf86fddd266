"""An interactive ngspice session, for searches that change parameters between analyses."""

import itertools
import shutil
import subprocess
import threading
import time
from pathlib import Path

from nepta.ngspice import SimulationError, check_log


class Session:
    """ngspice in pipe mode on one deck. Each command waits for its own marker line."""

    def __init__(self, deck_text, folder, name, timeout_s=600):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck = self.folder / f"{name}.sp"
        self.log = self.folder / f"{name}.log"
        self.deck.write_text(deck_text)
        self.timeout_s = timeout_s
        self.markers = itertools.count()
        program = shutil.which("ngspice")
        if program is None:
            raise SimulationError(f"ngspice is not on PATH, so {self.deck} was not run")
        self.stream = open(self.log, "w")
        # stdbuf keeps ngspice's output in line with the commands that made it.
        launcher = [shutil.which("stdbuf"), "-oL", "-eL"] if shutil.which("stdbuf") else []
        self.process = subprocess.Popen([*launcher, program, "-p", self.deck.name], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("set num_threads=1")

    def command(self, text, allow_fallback=False):
        """Send one or more lines and return what ngspice printed for them.

        An operating point that only ngspice's transient fallback found raises, unless the
        caller allows it and checks the state itself.
        """
        marker = f"nepta_done_{next(self.markers)}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice stopped before '{text}', see {self.log}") from None
        lines = []
        started = time.monotonic()
        watchdog = threading.Timer(self.timeout_s, self.process.kill)
        watchdog.start()
        for line in self.process.stdout:
            self.stream.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            watchdog.cancel()
            self.stream.flush()
            raise SimulationError(f"ngspice stopped or timed out after {self.timeout_s} s during '{text}', see {self.log}")
        watchdog.cancel()
        # each command's time in the log, to show where a bench spends its run
        self.stream.write(f"nepta: {time.monotonic() - started:.2f} s\n")
        self.stream.flush()
        output = "".join(lines)
        check_log(output, self.log)
        # ngspice falls back to a transient operating point without an error, and that can
        # leave a loop or latch unsettled.
        if "Transient op started" in output and not allow_fallback:
            raise SimulationError(f"the operating point of '{text.splitlines()[0]}' needed ngspice's transient fallback, see {self.log}")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.stream.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


class SessionHolder:
    """A measurement object that owns a session in self.session and closes it with itself."""

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
