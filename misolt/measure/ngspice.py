"""ngspice runs on the kit's own models, outside signoff, for hand checks and studies."""

import contextlib
import os
import shutil
import subprocess
from pathlib import Path

from misolt import kit as kitmod

# a guard against a hung ngspice only; reaching it fails the run
CRASH_GUARD_S = 300


class SpiceError(RuntimeError):
    pass


@contextlib.contextmanager
def guard(seconds):
    """Raises the crash guard to at least seconds while the block runs, for runs known to be long."""
    kept = globals()["CRASH_GUARD_S"]
    globals()["CRASH_GUARD_S"] = max(kept, seconds)
    try:
        yield
    finally:
        globals()["CRASH_GUARD_S"] = kept


def kit_header(process, vdd, temp):
    """Model, supply and temperature lines of one corner, as signoff would supply them."""
    return [
        f".lib cornerMOShv.lib mos_{process}",
        f".param vdd = {vdd:g}",
        f".temp {temp:g}",
    ]


def start(deck, folder):
    """Writes deck into its run folder beside the kit's .spiceinit and starts ngspice there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = shutil.which("ngspice")
    if binary is None:
        raise SpiceError("ngspice is not on PATH")
    root = Path(os.environ.get("PDK_ROOT", "")) / kitmod.KIT_NAME
    spiceinit = root / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"{spiceinit} is missing")
    shutil.copy(spiceinit, folder / ".spiceinit")
    path = folder / "run.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK=kitmod.KIT_NAME)
    return subprocess.Popen([binary, "-b", path.name], cwd=folder, env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(process, folder):
    """Waits for a run that start began, keeps its log and returns the output."""
    folder = Path(folder)
    try:
        output, _ = process.communicate(timeout=CRASH_GUARD_S)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise SpiceError(f"ngspice did not finish in {folder} within {CRASH_GUARD_S} s; the run has failed") from None
    (folder / "run.log").write_text(output)
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with {process.returncode} in {folder}, see run.log")

    # ngspice exits with 0 after a bad control line, so its errors and warnings fail the run here
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith(("error", "warning"))]
    if errors:
        raise SpiceError(f"ngspice reported {errors[0].strip()!r} in {folder}, see run.log")
    return output


def run(deck, folder):
    return finish(start(deck, folder), folder)
