"""ngspice runs of the command benches."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor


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


def run_parallel(runs, timeout=1500):
    """run_ngspice on (deck, folder, name) triples at once, one process each; the logs in order."""
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(run_ngspice, deck, folder, name, timeout) for deck, folder, name in runs]
        return [future.result() for future in futures]


def local_macro(folder, root):
    """The macro and dut includes, copied into the run folder with the logic there.

    ngspice lowercases d_cosim's sim_args, so the controller is reached by a
    relative path from the run folder rather than through the project's root.
    """
    logic = os.path.join(root, "build/rtl/sar_ctrl.vvp")
    if not os.path.isfile(logic):
        raise BenchError(f"no controller build {logic}: run make first")
    shutil.copy(logic, os.path.join(folder, "sar_ctrl.vvp"))
    with open(os.path.join(root, "benches/macro.inc")) as handle:
        macro = handle.read()
    macro, cores = re.subn(r"(?m)^\.include \.\./analog/sar_core\.spice$",
                           f".include {root}/analog/sar_core.spice", macro)
    macro, logics = re.subn(r"\$ROOT/build/rtl/sar_ctrl\.vvp", "sar_ctrl.vvp", macro)
    if cores != 1 or logics != 1:
        raise BenchError("benches/macro.inc no longer holds one sar_core include and one controller path")
    with open(os.path.join(folder, "macro.inc"), "w") as handle:
        handle.write(macro)
    shutil.copy(os.path.join(root, "benches/dut.inc"), os.path.join(folder, "dut.inc"))


def standard_cells():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
