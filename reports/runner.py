import shlex
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Simulation:
    command: list
    returncode: int
    stdout: str
    stderr: str
    seconds: float

    def last_line(self):
        """Last line of stderr, or of stdout where stderr is empty."""
        for text in (self.stderr, self.stdout):
            lines = [line.strip() for line in text.splitlines() if line.strip()]
            if lines:
                return lines[-1]
        return ""

    def reason(self):
        return self.last_line() or f"exit {self.returncode} with no output"


def command(config, bench, corner, out, schematic=False, at=None):
    words = ["signoff", "sim", str(config), bench, "--corner", corner]
    if schematic:
        words.append("--schematic")
    if at is not None:
        words += ["--at", at]
    return words + ["--out", str(out)]


def simulate(config, bench, corner, out, schematic=False, at=None, timeout=None):
    """One `signoff sim` from the project's root. A run that exits non-zero is returned, not raised."""
    words = command(config, bench, corner, out, schematic, at)
    began = time.monotonic()
    try:
        result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except OSError as error:
        raise RunError(f"{shlex.join(words)}: signoff did not start ({error})") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{shlex.join(words)}: stopped after {timeout:g} s") from None
    return Simulation(words, result.returncode, result.stdout, result.stderr, time.monotonic() - began)
