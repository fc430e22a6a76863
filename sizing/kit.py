# ----------------------------------------------------------------------------
# kit.py   corner headers and ngspice runner
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT   = "ihp-sg13g2"
BUILD = Path(__file__).resolve().parents[1] / "build" / "sizing"
OSDI  = ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")
VREF  = 0.5
FCLK  = 1e6
VLOAD = 0.6


@dataclass(frozen=True)
class Corner:
    mos: str
    res: str
    cap: str
    vdd: float
    temp: float

    def thermal_voltage(self) -> float:
        return 1.380649e-23 * (self.temp + 273.15) / 1.602176634e-19


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
CORNERS = {
    "typical":   Corner("mos_tt", "res_typ", "cap_typ", 1.20,  27.0),
    "slow_cold": Corner("mos_ss", "res_wcs", "cap_wcs", 1.14, -20.0),
    "fast_hot":  Corner("mos_ff", "res_bcs", "cap_bcs", 1.26,  85.0),
}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise KeyError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}") from None


def kit_root() -> Path:
    # PDK is not read on purpose: the shell may point it at another kit.
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    if not (root / "libs.tech" / "ngspice").is_dir():
        raise FileNotFoundError(f"{root} holds no ngspice setup, check PDK_ROOT")
    return root


# ----------------------------------------------------------------------------
# Header and start-up file
# ----------------------------------------------------------------------------
def number(value: float) -> str:
    """Shortest SPICE form, 1e6 rather than 1e+06."""
    return re.sub(r"e\+?(-?)0*(\d)", r"e\1\2", f"{value:g}")


def header(name: str) -> str:
    c = corner(name)
    root = kit_root()
    models = root / "libs.tech" / "ngspice" / "models"
    cells = root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} {c.mos}",
        f".lib {models / 'cornerMOShv.lib'} {c.mos}",
        f".lib {models / 'cornerRES.lib'} {c.res}",
        f".lib {models / 'cornerCAP.lib'} {c.cap}",
        f".include {cells}",
        f".temp {c.temp:g}",
        f".param vdd={number(c.vdd)} vref={number(VREF)} fclk={number(FCLK)} vload={number(VLOAD)}",
    ]) + "\n"


def spiceinit() -> str:
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
def run_ngspice(folder: Path, deck: str, name: str = "deck.sp", timeout: float = 600) -> str:
    """Run one batch deck in folder and return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    output = result.stdout + result.stderr
    (folder / (Path(name).stem + ".log")).write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} in {folder}\n{output[-2000:]}")
    return output


FIGURE = re.compile(r"^(\w+) =\s*(\S*)$")


def figures(output: str) -> dict[str, float]:
    """Collect the 'name = number' lines that a deck echoes."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        text = match.group(2).strip()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"figure {match.group(1)} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {match.group(1)} is not finite: {text!r}")
        found[match.group(1)] = value
    return found


def require(found: dict[str, float], names) -> list[float]:
    missing = [name for name in names if name not in found]
    if missing:
        raise KeyError(f"ngspice printed no figure for {', '.join(missing)}")
    return [found[name] for name in names]
