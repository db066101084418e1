"""ngspice runs of the command benches."""

import os
import re
import subprocess


class BenchError(Exception):
    pass


def run_ngspice(deck, folder, name, timeout=1500):
    """Write a deck into the run folder, run it there and keep its log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {name}.sp within {timeout} s") from None
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise BenchError(f"ngspice failed on {name}.sp, see {name}.log")
    return log


def printed(log, name):
    """The one value that a run printed as 'name = value'."""
    values = re.findall(rf"(?m)^{name} = (\S+)", log)
    if len(values) != 1:
        raise BenchError(f"the run printed {len(values)} values of {name}")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{name} = {values[0]} is not a number") from None
