"""Kit header and batch runs of ngspice."""

import os
import re
import subprocess
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 25, "res": "typ", "cap": "typ", "rzq_ohm": 240.0},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 105, "res": "high", "cap": "high", "rzq_ohm": 242.4},
    "ff": {"process": "ff", "vdd": 1.89, "temp": 0, "res": "low", "cap": "low", "rzq_ohm": 237.6},
}

# Crossed corners, run outside sign-off: slow and cold, fast and hot at low supply, and each
# device corner against the other end of the passives
CROSSED = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": 0, "res": "high", "cap": "high", "rzq_ohm": 242.4},
    "ff_hot_low": {"process": "ff", "vdd": 1.71, "temp": 105, "res": "low", "cap": "low", "rzq_ohm": 237.6},
    "ss_low_passives": {"process": "ss", "vdd": 1.71, "temp": 105, "res": "low", "cap": "low", "rzq_ohm": 242.4},
    "ff_high_passives": {"process": "ff", "vdd": 1.89, "temp": 0, "res": "high", "cap": "high", "rzq_ohm": 237.6},
}

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"too (few|many) parameters|undefined parameter|no such vector", re.I | re.M)


def _section(path, name):
    """Lines of one section of the kit's library, with the sections it calls written out."""
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def settings(corner):
    """Conditions of a locked or crossed corner."""
    return CORNERS.get(corner) or CROSSED[corner]


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def header(corner=None):
    """The model and condition lines for a corner; signoff's own header when signoff runs the bench."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return f'.include "{given}"\n'
    corner = corner or corner_name()
    condition = settings(corner)
    text = "\n".join(_section(KIT_LIB, condition["process"]))
    if condition["res"] != "typ":
        # The kit pairs passive corners with typical devices only, so they are swapped in here.
        text = text.replace("res_nom", f"res_{condition['res']}").replace("cap_nom", f"cap_{condition['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{condition['res']}__cap_{condition['cap']}")
    lines = [text, ".option seed=1", f".temp {condition['temp']}", f".param vdd={condition['vdd']}",
             f".param rzq_ohm={condition['rzq_ohm']}"]
    return "\n".join(lines) + "\n"


def vdd(corner=None):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    corner = corner or corner_name()
    return settings(corner)["vdd"]


def rzq_ohm(corner=None):
    if os.environ.get("SIGNOFF_RZQ_OHM"):
        return float(os.environ["SIGNOFF_RZQ_OHM"])
    corner = corner or corner_name()
    return settings(corner)["rzq_ohm"]


def cells_include(root):
    """The block netlists: signoff's when it runs the bench, else every file in spice/."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return f'.include "{given}"\n'
    return "".join(f'.include "{path}"\n' for path in sorted(Path(root, "spice").glob("*.spice")))


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


def run(deck, folder, name="run"):
    """Run one deck in batch mode in its own folder; return the log text, raising on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {path}: {bad[:3] or done.returncode}")
    return log


def measures(log):
    """Values printed as 'name = number' in a log; a failed measure raises."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", log)
    if failed:
        raise RuntimeError(f"measure failed: {[a or b for a, b in failed]}")
    values = {}
    for name, number in re.findall(r"(?m)^\s*([a-z_]\w*)\s*=\s*([-+0-9.eE]+)", log):
        values[name.lower()] = float(number)
    return values
