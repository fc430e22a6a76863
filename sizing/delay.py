# ----------------------------------------------------------------------------
# delay.py   kit cell delay table
# ----------------------------------------------------------------------------
import argparse
import csv
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sizing import kit


@dataclass(frozen=True)
class Cell:
    inverting: bool
    tie: str = ""


CELLS = {
    "sg13g2_inv_1":   Cell(True),
    "sg13g2_buf_1":   Cell(False),
    "sg13g2_nor2_1":  Cell(True, "0"),
    "sg13g2_nand2_1": Cell(True, "vdd"),
    "sg13g2_and2_1":  Cell(False, "vdd"),
}
FLOP     = "sg13g2_dfrbp_1"
DRIVER   = "sg13g2_inv_1"
LOADS_FF = (5, 20)
EDGES    = ("rise", "fall")
COLUMNS  = ("cell", "corner", "load_ff", "edge", "delay_ps", "slew_ps")

# Source edges feed a driver inverter, so every cell sees a real slew.
SOURCE_EDGE_NS = 0.05
STOP = "22n"
# A longer delay means the flop missed its edge and the next one was measured.
MAX_DELAY = 2e-9


def pulse(vdd: float, *times_ns: float, start_high: bool = False) -> str:
    """PWL that toggles between 0 and vdd at each time given."""
    level = vdd if start_high else 0.0
    points = [f"0 {level:g}"]
    for time in times_ns:
        points.append(f"{time:g}n {level:g}")
        level = vdd - level
        points.append(f"{time + SOURCE_EDGE_NS:g}n {level:g}")
    return "PWL(" + " ".join(points) + ")"


def name(cell: str, load: int, edge: str, what: str) -> str:
    return f"{cell.removeprefix('sg13g2_')}_{load}f_{edge}_{what}"


def deck(corner: str) -> tuple[str, list[tuple[str, int, str]]]:
    vdd = kit.corner(corner).vdd
    half, low, high = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd
    lines = [f"kit cell delays at {corner}", kit.header(corner), "Vdd vdd 0 {vdd}",
             f"Vin in 0 {pulse(vdd, 1, 6)}",
             f"Vclk inc 0 {pulse(vdd, 6, 11, 16, start_high=True)}",
             f"Vd ind 0 {pulse(vdd, 3, 13, start_high=True)}",
             f"Vrst inr 0 {pulse(vdd, 2, start_high=True)}"]
    meas = []
    arcs = []
    for cell, info in CELLS.items():
        for load in LOADS_FF:
            k = len(arcs) // 2
            pins = " ".join(pin for pin in (f"y{k}", f"a{k}", info.tie, "vdd", "0") if pin)
            lines += [f"Xdrv{k} a{k} in vdd 0 {DRIVER}", f"Xdut{k} {pins} {cell}",
                      f"Cl{k} y{k} 0 {load}f"]
            for edge in EDGES:
                input_edge = edge if not info.inverting else ("fall" if edge == "rise" else "rise")
                first, last = (low, high) if edge == "rise" else (high, low)
                meas += [f"meas tran {name(cell, load, edge, 'delay')} trig v(a{k}) val={half:g} "
                         f"{input_edge}=1 targ v(y{k}) val={half:g} {edge}=1",
                         f"meas tran {name(cell, load, edge, 'slew')} trig v(y{k}) val={first:g} "
                         f"{edge}=1 targ v(y{k}) val={last:g} {edge}=1"]
                arcs.append((cell, load, edge))

    # Reset is released before D and the first clock, so Q rises at 6 ns and falls at 16 ns.
    for load in LOADS_FF:
        k = len(arcs) // 2
        lines += [f"Xclk{k} clk{k} inc vdd 0 {DRIVER}", f"Xdat{k} d{k} ind vdd 0 {DRIVER}",
                  f"Xrst{k} rb{k} inr vdd 0 {DRIVER}",
                  f"Xdut{k} q{k} qn{k} clk{k} d{k} rb{k} vdd 0 {FLOP}", f"Cl{k} q{k} 0 {load}f"]
        for edge, start in (("rise", 5), ("fall", 15)):
            first, last = (low, high) if edge == "rise" else (high, low)
            meas += [f"meas tran {name(FLOP, load, edge, 'delay')} trig v(clk{k}) val={half:g} "
                     f"rise=1 td={start}n targ v(q{k}) val={half:g} {edge}=1 td={start}n",
                     f"meas tran {name(FLOP, load, edge, 'slew')} trig v(q{k}) val={first:g} "
                     f"{edge}=1 td={start}n targ v(q{k}) val={last:g} {edge}=1 td={start}n"]
            arcs.append((FLOP, load, edge))

    lines += [".options method=gear reltol=1e-4", ".control", f"tran 1p {STOP} 0 5p"] + meas
    for cell, load, edge in arcs:
        for what in ("delay", "slew"):
            lines.append(f'echo "{name(cell, load, edge, what)} = $&{name(cell, load, edge, what)}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", arcs


def run(corner: str, folder: Path) -> list[tuple]:
    text, arcs = deck(corner)
    found = kit.figures(kit.run_ngspice(folder / "runs" / f"delay_{corner}", text))
    rows = []
    for cell, load, edge in arcs:
        delay, slew = kit.require(found, [name(cell, load, edge, "delay"), name(cell, load, edge, "slew")])
        if not (0 < delay < MAX_DELAY and 0 < slew < MAX_DELAY):
            raise ValueError(f"{cell} {edge} at {corner}, {load} fF: delay {delay:g}, slew {slew:g}")
        rows.append((cell, corner, load, edge, delay * 1e12, slew * 1e12))
    return rows


def print_table(rows: list[tuple]) -> None:
    corners = list(kit.CORNERS)
    value = {(r[0], r[2], r[3], r[1]): r[4:] for r in rows}
    print(f"{'cell':<16} {'load':>5} {'edge':<5}" + "".join(f"{c:>20}" for c in corners))
    print(f"{'':<16} {'fF':>5} {'':<5}" + "".join(f"{'delay / slew ps':>20}" for _ in corners))
    for cell in list(CELLS) + [FLOP]:
        for load in LOADS_FF:
            for edge in EDGES:
                pairs = [value[cell, load, edge, c] for c in corners]
                cells = "".join(f"{delay:>13.1f} / {slew:>4.0f}" for delay, slew in pairs)
                print(f"{cell:<16} {load:>5} {edge:<5}{cells}")
    print("Delays run from input to output at vdd/2 (clock to Q for the flop), slews are 10 to 90%.")


def main() -> None:
    parser = argparse.ArgumentParser(description="Delay table of the kit cells with ngspice.")
    parser.add_argument("--out", type=Path, default=kit.BUILD)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    # Two ngspice processes at most, each on one thread.
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = [row for part in pool.map(lambda c: run(c, args.out), kit.CORNERS) for row in part]
    path = args.out / "delay.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{v:.4g}" if isinstance(v, float) else v for v in row])
    print_table(rows)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
