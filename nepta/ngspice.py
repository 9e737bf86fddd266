"""Batch ngspice runs and the values they print."""

import re
import shutil
import subprocess
from pathlib import Path


class SimulationError(Exception):
    pass


FAILURE_LINE = re.compile(
    r"^\s*(Error|ERROR)\b"
    r"|simulation\(s\) aborted"
    r"|Timestep too small"
    r"|no such command available",
    re.MULTILINE,
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.()\[\]#:+\-]*)\s*=\s*({NUMBER})(?=\s|$)", re.MULTILINE)


def run(deck_text, folder, name, timeout_s=600):
    """Write folder/name.sp, run it with ngspice -b in folder and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)

    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError(f"ngspice is not on PATH, so {deck} was not run")
    try:
        with open(log, "w") as stream:
            result = subprocess.run([program, "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {timeout_s} s, see {log}") from None
    except OSError as error:
        raise SimulationError(f"ngspice could not be started ({error.strerror}), see {log}") from None

    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with status {result.returncode}, see {log}")
    check_log(text, log)
    return text


def check_log(log_text, log_path):
    """Raise SimulationError on the first failure line of an ngspice log."""
    match = FAILURE_LINE.search(log_text)
    if match:
        start = log_text.rfind("\n", 0, match.start()) + 1
        end = log_text.find("\n", match.end())
        line = log_text[start:end if end >= 0 else None].strip()
        raise SimulationError(f"ngspice reported a failure in {log_path}: {line}")


def values(log_text):
    """{name: value} of the 'name = number' lines that print, echo and meas write; the last one wins."""
    return {name: float(number) for name, number in VALUE_LINE.findall(log_text)}
