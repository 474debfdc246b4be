import os
import pathlib
import re
import subprocess
import time

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such command|is not a valid .* line|Too (few|many) parameters|"
                    r"could not find a valid modelname|singular matrix", re.M)
# ngspice meets a singular matrix on the way to some operating points and then finds the point by gmin or source
# stepping; only a singular matrix that no completed stepping follows is a failure.
SINGULAR = re.compile(r"singular matrix")
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)


def first_error(log):
    """The first error in an ngspice log, or None."""
    for bad in ERRORS.finditer(log):
        if SINGULAR.fullmatch(bad[0]) and RECOVERED.search(log, bad.end()):
            continue
        return bad
    return None


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not pathlib.Path(root, "ihp-sg13g2").is_dir():
        raise SimulationError(f"PDK_ROOT ({root or 'unset'}) holds no ihp-sg13g2")
    return pathlib.Path(root)


def models(corner):
    """The kit's model sections for a corner, as signoff loads them."""
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": "res_typ",
                "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]


def spiceinit():
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit has no compiled OSDI models")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi '{path}'" for path in osdi)]) + "\n"


def run(deck_text, folder, stem, seconds=600):
    """Runs one deck in folder with one ngspice thread; returns the log. Any error line is a failure."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{stem}.sp").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{folder / stem}.sp: ngspice ran past {seconds} s") from error
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    bad = first_error(log)
    if done.returncode != 0 or bad:
        line = log[log.rfind("\n", 0, bad.end() - 1) + 1:].split("\n", 1)[0] if bad else ""
        reason = line.strip() or f"exit {done.returncode}"
        raise SimulationError(f"{folder / stem}.sp: ngspice failed ({reason}); see {folder / stem}.log")
    return log


def run_recorded(deck_text, folder, stem, seconds=600):
    """run, then STEM POINTS SECONDS appended to the folder's runs.txt, where POINTS is what the deck printed as points
    (None for an operating point)."""
    start = time.monotonic()
    log = run(deck_text, folder, stem, seconds)
    elapsed = time.monotonic() - start
    points = re.search(r"^\s*points\s*=\s*(\S+)", log, re.M)
    with open(pathlib.Path(folder) / "runs.txt", "a") as handle:
        handle.write(f"{stem} {int(float(points[1])) if points else None} {round(elapsed, 2)}\n")
    return log
