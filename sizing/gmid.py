# ----------------------------------------------------------------------------
# gmid.py   gm/ID tables of the kit MOS devices
# ----------------------------------------------------------------------------
import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from sizing import kit
from sizing.lookup import COLUMNS, table_path


@dataclass(frozen=True)
class Device:
    sign: int
    lengths: tuple[float, ...]


DEVICES = {
    "sg13_lv_nmos": Device(+1, (0.13, 0.5, 1.0, 2.0, 4.0, 5.0, 8.0, 10.0)),
    "sg13_lv_pmos": Device(-1, (0.13, 0.5, 1.0, 2.0, 4.0, 5.0, 8.0, 10.0)),
    "sg13_hv_nmos": Device(+1, (0.45, 1.0, 2.0, 4.0)),
    "sg13_hv_pmos": Device(-1, (0.45, 1.0, 2.0, 4.0, 8.0)),
}
DRAINS     = (0.1, 0.3, 0.6)
VGS_STOP   = 1.3
VGS_STEP   = 0.005
WIDTH_UM   = 1.0
QUANTITIES = ("ids", "gm", "gds", "cgg", "vth")

# Rows below this current lie deep in weak inversion, where gm/ID is flat, and are left out.
MIN_CURRENT = 1e-13


def instances(device: str):
    return list(product(DEVICES[device].lengths, DRAINS))


def deck(device: str, corner: str) -> str:
    sign = DEVICES[device].sign
    lines = [f"gm/ID sweep of {device} at {corner}", kit.header(corner), "Vg g 0 0"]
    for index, (length, vds) in enumerate(instances(device)):
        lines.append(f"Vd{index} d{index} 0 {sign * vds:g}")
        lines.append(f"X{index} d{index} g 0 0 {device} w={WIDTH_UM:g}u l={length:g}u ng=1")

    lines += [".control", "save none"]
    names = []
    for index, _ in enumerate(instances(device)):
        for quantity in QUANTITIES:
            lines.append(f"save @n.x{index}.n{device}[{quantity}]")
    lines.append(f"dc Vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}")
    for index, _ in enumerate(instances(device)):
        for quantity in QUANTITIES:
            lines.append(f"let {quantity}{index} = @n.x{index}.n{device}[{quantity}]")
            names.append(f"{quantity}{index}")
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt " + " ".join(names),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rows(device: str, sweep: np.ndarray, header: list[str]):
    column = {name: sweep[:, index] for index, name in enumerate(header)}
    vgs = np.abs(sweep[:, 0])
    for index, (length, vds) in enumerate(instances(device)):
        ids = np.abs(column[f"ids{index}"]) / WIDTH_UM
        gm = column[f"gm{index}"]
        gds = column[f"gds{index}"]
        cgg = column[f"cgg{index}"]
        vth = np.abs(column[f"vth{index}"])
        for k in np.flatnonzero((ids > MIN_CURRENT) & (gm > 0) & (cgg > 0)):
            yield (length, vds, vgs[k], ids[k], gm[k] / ids[k], gds[k] / ids[k],
                   cgg[k] / WIDTH_UM, gm[k] / (2 * math.pi * cgg[k]), vth[k])


def build(device: str, corner: str, folder: Path) -> Path:
    run = folder / "runs" / f"gmid_{device}_{corner}"
    kit.run_ngspice(run, deck(device, corner))
    sweep_file = run / "sweep.txt"
    if not sweep_file.is_file():
        raise RuntimeError(f"ngspice wrote no sweep in {run}, see deck.log")
    header = sweep_file.read_text().split("\n", 1)[0].split()
    sweep = np.loadtxt(sweep_file, skiprows=1, ndmin=2)
    if sweep.shape[1] != len(header) or len(header) != 1 + len(QUANTITIES) * len(instances(device)):
        raise RuntimeError(f"{sweep_file} has {sweep.shape[1]} columns, header {len(header)}")

    path = table_path(device, corner, folder)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows(device, sweep, header):
            writer.writerow([f"{value:.6g}" for value in row])
    return path


def main() -> None:
    parser = argparse.ArgumentParser(description="Build gm/ID tables with ngspice.")
    parser.add_argument("--out", type=Path, default=kit.BUILD)
    parser.add_argument("--device", choices=DEVICES, action="append")
    parser.add_argument("--corner", choices=kit.CORNERS, action="append")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    jobs = list(product(args.device or DEVICES, args.corner or kit.CORNERS))
    # Two ngspice processes at most, each on one thread.
    with ThreadPoolExecutor(max_workers=2) as pool:
        for path in pool.map(lambda job: build(*job, args.out), jobs):
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
