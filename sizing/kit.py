"""The kit's device models for one corner, as ngspice lines, and a small ngspice runner.

Sizing runs ngspice on the kit's devices directly (outside signoff), so it needs the same model files that
signoff loads: the section of libs.tech/combined/sky130.lib.spice for the process, with the passive corner
swapped in where the corner names one. The .lib call itself is slow, so its sections are written out as
.include lines here.
"""
import os
import re
import subprocess
import tempfile
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")

# The project's locked corners (signoff/driver.limits.toml), and the crossings run once outside CI.
CORNERS = {
    "tt_27C_1v80": ("tt", 27, 1.8, "nom"),
    "ss_m20C_1v62": ("ss", -20, 1.62, "high"),
    "sf_m20C_1v62": ("sf", -20, 1.62, "nom"),
    "ff_85C_1v98": ("ff", 85, 1.98, "low"),
}


def _section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise ValueError(f"no section {name} in {path}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(process="tt", temp=27, rescap="nom", mismatch=False):
    """Model lines for a process section (tt ss sf fs ff) with res and cap at nom, high or low."""
    text = "\n".join(_section(COMBINED / "sky130.lib.spice", process + ("_mm" if mismatch else "")))
    if rescap != "nom":
        text = text.replace("res_nom", f"res_{rescap}").replace("cap_nom", f"cap_{rescap}")
        text = text.replace("res_typical__cap_typical", f"res_{rescap}__cap_{rescap}")
    return text + f"\n.temp {temp}\n"


def corner_header(name):
    process, temp, vdd, rescap = CORNERS[name]
    return header(process, temp, rescap) + f".param vdd={vdd}\n", vdd


def run(deck, keep=None):
    """Run a deck in batch mode in a folder of its own; return ngspice's output. Fails on any ngspice error."""
    folder = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="sizing-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    out = done.stdout + done.stderr
    if done.returncode or re.search(r"(?m)^\s*(Error|error):", out):
        raise RuntimeError(f"ngspice failed in {folder}:\n{out[-3000:]}")
    return out, folder
