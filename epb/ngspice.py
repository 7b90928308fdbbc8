"""ngspice in batch, one thread, in a run folder of its own."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import cache as results
from .kit import KIT, kit_root

RESULT = "epb_result"
# A singular matrix that ngspice reports as a warning is recovered by gmin stepping; when
# it is not, ngspice prints an error or the analysis leaves its results unwritten.
ERROR = re.compile(r"\berror\b|\bunknown\b.*\bmodel\b|timestep too small|RHS invalid|iteration limit|simulations?(\(s\))? aborted", re.I)


class SimulationError(Exception):
    pass


def spiceinit(folder, kit=KIT):
    source = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SimulationError(f"the kit's .spiceinit is missing: {source}")
    text = source.read_text()
    # ngspice starts two OpenMP threads unless told, whatever OMP_NUM_THREADS says
    text += "\nset num_threads=1\nset numdgt=10\n"
    (Path(folder) / ".spiceinit").write_text(text)
    return text


def preamble(title, models, temp, netlists):
    """Title, corner models, temperature and the included netlists of a deck."""
    includes = sorted({str(Path(path).resolve()) for path in netlists})
    return [f"* {title}", *models, f".temp {temp:g}", *[f".include {path}" for path in includes]]


def up_and_down(t1_ns, t2_ns, ramp_ns, vdd):
    """PWL arguments of an input that rises at t1 and falls at t2, each over ramp_ns."""
    return (f"pwl(0 0 {t1_ns:.6g}n 0 {t1_ns + ramp_ns:.6g}n {vdd} "
            f"{t2_ns:.6g}n {vdd} {t2_ns + ramp_ns:.6g}n 0)")


def result_lines(names):
    """Control-block lines that print each named vector for parse()."""
    return [f'echo "{RESULT} {name} $&{name}"' for name in names]


def parse(log, names):
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == RESULT:
            try:
                value = float(fields[2])
            except ValueError:
                raise SimulationError(f"unreadable result line: {line.strip()}") from None
            # float() takes nan and inf, which a failed or diverged measurement prints
            if not math.isfinite(value):
                raise SimulationError(f"result {fields[1]} is not a finite number: {line.strip()}")
            values[fields[1]] = value
    missing = [name for name in names if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise SimulationError(f"{len(missing)} results missing from the log: {shown}")
    return values


def take(values, name, error=SimulationError, label=""):
    """One parsed result, raising error when it is missing or not a finite number."""
    where = f"{label}: " if label else ""
    if name not in values:
        raise error(f"{where}result {name} is missing")
    value = values[name]
    if not math.isfinite(value):
        raise error(f"{where}result {name} is {value}")
    return value


def errors(log):
    return [line.strip() for line in log.splitlines() if ERROR.search(line)]


def run(deck, folder, names, kit=KIT, cache=None):
    """Run one deck in folder and return the named results; any error fails the run.

    With a cache folder, a deck whose key is held there takes the stored log instead of a run.
    """
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = spiceinit(folder, kit)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=kit, PDK_ROOT=str(kit_root(kit).parent), OMP_NUM_THREADS="1")

    key = log = None
    if cache is not None:
        try:
            key = results.deck_key(deck, folder, init, env, program)
            log = results.load(cache, key)
        except results.CacheError as error:
            raise SimulationError(f"{folder}: {error}") from None
    held = log is not None
    if held:
        (folder / "cached").write_text(f"{results.entry_path(cache, key)}\n")
        returncode = 0
    else:
        result = subprocess.run([program, "-b", "deck.sp"], cwd=folder, env=env,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
        log = result.stdout + result.stderr
        returncode = result.returncode
    (folder / "run.log").write_text(log)
    found = errors(log)
    if returncode != 0 or found:
        detail = found[0] if found else f"exit {returncode}"
        raise SimulationError(f"{folder}: ngspice failed: {detail}")
    values = parse(log, names)
    if key is not None and not held:
        results.store(cache, key, log)
    return values
