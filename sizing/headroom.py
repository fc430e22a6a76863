# ----------------------------------------------------------------------------
# headroom.py   input pair headroom and vref switch overdrive
# ----------------------------------------------------------------------------
import argparse
from pathlib import Path

from sizing import blocks, kit, lookup

JUDGED = "slow_cold"
DESIGN = "typical"
OTA    = blocks.SPICE / "ota.spice"
CORE   = blocks.SPICE / "core.spice"

# ----------------------------------------------------------------------------
# Input pair at 0 V common mode
# ----------------------------------------------------------------------------
PAIR         = "Xin_n"
LOAD         = "Xmir_a"
SIDE_CURRENT = 0.5e-6
BULKS        = ("vdd", "source")
SWEEP_GM_ID  = (4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0)
MIN_MARGIN   = 0.05
MIN_WIDTH    = 0.15

# ----------------------------------------------------------------------------
# Top-plate vref switch
# ----------------------------------------------------------------------------
SWITCH        = "Xs_ref"
SWITCH_PMOS   = "sg13_lv_pmos"
SWITCH_W      = (1.0, 2.0, 4.0, 8.0)
SAMPLE_C      = 2.0e-12
CAP_WCS       = 1.1
PARASITIC_C   = 0.3e-12
SETTLE_TAU    = 9.2
WINDOW        = 450e-9
WINDOW_MARGIN = 2.0
PROBE_V       = 1e-3


def snap(width_um: float) -> float:
    return max(MIN_WIDTH, round(width_um, 2))


# ----------------------------------------------------------------------------
# Check 1
# ----------------------------------------------------------------------------
def load_width(device: blocks.Drawn, gm_id: float, tables: Path) -> float:
    # The load is a diode, so its table is read at VDS = VGS.
    vgs = lookup.vgs_for(device.device, DESIGN, device.l, gm_id, vds=0.3, folder=tables)
    return snap(lookup.w_for(device.device, DESIGN, device.l, gm_id, SIDE_CURRENT,
                             vds=blocks.clamp_vds(vgs), folder=tables))


def pair_width(device: blocks.Drawn, gm_id: float, tables: Path) -> float:
    return snap(lookup.w_for(device.device, DESIGN, device.l, gm_id, SIDE_CURRENT, vds=0.3,
                             folder=tables))


def pair_cases(pair: blocks.Drawn, load: blocks.Drawn, tables: Path) -> list[dict]:
    """The drawn devices, then each one swept in gm/ID against the other as drawn."""
    drawn = {"pair_gm_id": None, "pair_w": pair.w, "load_gm_id": None, "load_w": load.w}
    cases = [dict(drawn, sweep="drawn", bulk="vdd")]
    for gm_id in SWEEP_GM_ID:
        width = pair_width(pair, gm_id, tables)
        cases += [dict(drawn, sweep="pair", bulk=bulk, pair_gm_id=gm_id, pair_w=width) for bulk in BULKS]
        cases.append(dict(drawn, sweep="load", bulk="vdd", load_gm_id=gm_id,
                          load_w=load_width(load, gm_id, tables)))
    return cases


def pair_deck(corner: str, cases: list[dict], pair: blocks.Drawn, load: blocks.Drawn) -> str:
    lines = [f"input pair headroom at {corner}", kit.header(corner), "Vdd vdd 0 {vdd}"]
    for k, case in enumerate(cases):
        body = f"s{k}" if case["bulk"] == "source" else "vdd"
        lines += [f"I{k} vdd s{k} {SIDE_CURRENT:g}",
                  f"Xp{k} d{k} 0 s{k} {body} {pair.device} w={case['pair_w']:g}u l={pair.l:g}u ng=1",
                  f"Xn{k} d{k} d{k} 0 0 {load.device} w={case['load_w']:g}u l={load.l:g}u ng=1"]

    lines += [".control", "op"]
    for k, _ in enumerate(cases):
        device = f"@n.xp{k}.n{pair.device}"
        lines += [f"let gm_id{k} = {device}[gm] / {device}[ids]",
                  f'echo "vs{k} = $&v(s{k})"', f'echo "vd{k} = $&v(d{k})"',
                  f'echo "gm_id{k} = $&gm_id{k}"', f'echo "vdss{k} = $&{device}[vdss]"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_rows(corner, cases, pair, load, runs: Path) -> list[dict]:
    found = kit.figures(kit.run_ngspice(runs / f"pair_{corner}", pair_deck(corner, cases, pair, load)))
    rows = []
    for k, case in enumerate(cases):
        vs, vd, gm_id, vdss = kit.require(found, [f"vs{k}", f"vd{k}", f"gm_id{k}", f"vdss{k}"])
        vdsat = blocks.saturation_voltage(gm_id, corner)
        rows.append(dict(case, corner=corner, gm_id=gm_id, vsg=vs, vgs_n=vd, vsd=vs - vd,
                         vdsat=vdsat, vdss=vdss, margin=vs - vd - vdsat,
                         tail_room=kit.corner(corner).vdd - vs))
    return rows


def print_drawn(rows: list[dict]) -> None:
    print(f"{'corner':<10} {'gm/ID':>6} {'VSG_p':>6} {'VGS_n':>6} {'VSD':>6} {'VDsat':>6} {'vdss':>6} "
          f"{'margin':>6} {'tail room':>9}")
    for r in rows:
        print(f"{r['corner']:<10} {r['gm_id']:>6.2f} {r['vsg']:>6.3f} {r['vgs_n']:>6.3f} {r['vsd']:>6.3f} "
              f"{r['vdsat']:>6.3f} {r['vdss']:>6.3f} {r['margin'] * 1e3:>4.0f}mV {r['tail_room']:>9.3f}")


def print_sweep(rows: list[dict]) -> None:
    print(f"Sweep with W from the {DESIGN} tables and the other device as drawn, "
          f"margin in mV at {JUDGED} / worst corner:")
    print(f"{'gm/ID':>6} {'pair W':>7} {'bulk at vdd':>12} {'bulk at source':>15} {'load W':>7} {'load':>11}")
    for gm_id in SWEEP_GM_ID:
        text = f"{gm_id:>6g}"
        for sweep, bulk, key, width in (("pair", "vdd", "pair_gm_id", 12), ("pair", "source", "pair_gm_id", 15),
                                        ("load", "vdd", "load_gm_id", 11)):
            group = [r for r in rows if r["sweep"] == sweep and r["bulk"] == bulk and r[key] == gm_id]
            if bulk == "vdd":
                text += f" {group[0][sweep + '_w']:>7.2f}"
            judged = next(r["margin"] for r in group if r["corner"] == JUDGED)
            worst = min(r["margin"] for r in group)
            text += f" {f'{round(judged * 1e3)} /{round(worst * 1e3):>4d}':>{width}}"
        print(text)


def highest_pair(rows: list[dict], bulk: str) -> dict | None:
    """Highest pair gm/ID that keeps the margin at the judged corner."""
    good = [r for r in rows if r["corner"] == JUDGED and r["bulk"] == bulk
            and r["margin"] >= MIN_MARGIN]
    return max(good, key=lambda r: r["pair_gm_id"]) if good else None


def lowest_load(rows: list[dict], bulk: str, corners: list[str]) -> dict | None:
    """Lowest load gm/ID that keeps the margin at all the corners given, with its worst row."""
    for gm_id in sorted({r["load_gm_id"] for r in rows}):
        group = [r for r in rows if r["bulk"] == bulk and r["load_gm_id"] == gm_id
                 and r["corner"] in corners]
        if group and all(r["margin"] >= MIN_MARGIN for r in group):
            return min(group, key=lambda r: r["margin"])
    return None


def sweep_summary(rows: list[dict]) -> str:
    pairs = [r for r in rows if r["sweep"] == "pair"]
    limits = []
    for bulk in BULKS:
        best = highest_pair(pairs, bulk)
        limits.append(f"{best['pair_gm_id']:g} (bulk at {bulk})" if best else f"none (bulk at {bulk})")
    every = lowest_load([r for r in rows if r["sweep"] == "load"], "vdd", list(kit.CORNERS))
    load = f"from {every['load_gm_id']:g}" if every else "at no value"
    return (f"{MIN_MARGIN * 1e3:.0f} mV at {JUDGED} holds for pair gm/ID up to {' or '.join(limits)}, "
            f"and at every corner for load gm/ID {load}.")


def check_pair(tables: Path, runs: Path) -> bool:
    pair = blocks.drawn_device(OTA, "ota", PAIR)
    load = blocks.drawn_device(OTA, "ota", LOAD)
    print(f"Check 1: {PAIR} ({pair.device}, W = {pair.w:g} um, L = {pair.l:g} um, bulk at vdd) at 0 V "
          f"common mode, {SIDE_CURRENT * 1e6:g} uA a side, into the diode {LOAD} ({load.device}, "
          f"W = {load.w:g} um, L = {load.l:g} um)")
    print(f"VDsat = max(2/(gm/ID), 4kT/q), margin = VSD - VDsat, required {MIN_MARGIN * 1e3:.0f} mV "
          f"at {JUDGED}.")
    cases = pair_cases(pair, load, tables)
    rows = [r for corner in kit.CORNERS for r in pair_rows(corner, cases, pair, load, runs)]
    drawn = [r for r in rows if r["sweep"] == "drawn"]
    print_drawn(drawn)
    print_sweep(rows)
    print(sweep_summary(rows))

    judged = next(r for r in drawn if r["corner"] == JUDGED)
    worst = min(drawn, key=lambda r: r["margin"])
    verdict = "PASS" if judged["margin"] >= MIN_MARGIN else "FAIL"
    print(f"{verdict} pair headroom: the drawn pair keeps {judged['margin'] * 1e3:.0f} mV at {JUDGED} "
          f"against {MIN_MARGIN * 1e3:.0f} mV (worst {worst['margin'] * 1e3:.0f} mV at {worst['corner']})")
    return verdict == "PASS"


# ----------------------------------------------------------------------------
# Check 2
# ----------------------------------------------------------------------------
def switch_deck(corner: str, switch: blocks.Drawn, widths, gate: str) -> str:
    """NMOS switches, or transmission gates when gate is 'tg', passing vref."""
    lines = [f"vref switch at {corner}", kit.header(corner),
             "Vdd vdd 0 {vdd}", "Vref r 0 {vref}"]
    for k, width in enumerate(widths):
        lines += [f"Va{k} a{k} 0 {{vref + {PROBE_V:g}}}",
                  f"Xn{k} a{k} vdd r 0 {switch.device} w={width:g}u l={switch.l:g}u ng=1"]
        if gate == "tg":
            lines.append(f"Xp{k} a{k} 0 r vdd {SWITCH_PMOS} w={2 * width:g}u l={switch.l:g}u ng=1")
    lines += [".control", "op"]
    for k, _ in enumerate(widths):
        device = f"@n.xn{k}.n{switch.device}"
        lines += [f"let vov{k} = {device}[vgs] - {device}[vth]",
                  f"let ron{k} = {PROBE_V:g} / abs(i(Va{k}))",
                  f'echo "vov{k} = $&vov{k}"', f'echo "vth{k} = $&{device}[vth]"',
                  f'echo "ron{k} = $&ron{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_rows(corner: str, switch: blocks.Drawn, widths, gate: str, runs: Path) -> list[dict]:
    deck = switch_deck(corner, switch, widths, gate)
    found = kit.figures(kit.run_ngspice(runs / f"switch_{gate}_{corner}", deck))
    load = SAMPLE_C * CAP_WCS + PARASITIC_C
    rows = []
    for k, width in enumerate(widths):
        vov, vth, ron = kit.require(found, [f"vov{k}", f"vth{k}", f"ron{k}"])
        settle = SETTLE_TAU * ron * load
        rows.append({"corner": corner, "w": width, "vth": vth, "vov": vov, "ron": ron,
                     "tau": ron * load, "settle": settle, "ratio": WINDOW / settle})
    return rows


def print_switch(rows: list[dict]) -> None:
    print(f"{'corner':<10} {'W um':>5} {'VT':>6} {'VGS-VT':>7} {'Ron kOhm':>9} {'tau ns':>7} "
          f"{'9.2 tau':>8} {'window/settle':>13}")
    for r in rows:
        print(f"{r['corner']:<10} {r['w']:>5g} {r['vth']:>6.3f} {r['vov']:>7.3f} {r['ron'] / 1e3:>9.2f} "
              f"{r['tau'] * 1e9:>7.2f} {r['settle'] * 1e9:>6.1f}ns {r['ratio']:>13.2f}")


def smallest_passing(rows: list[dict]) -> dict | None:
    good = [r for r in rows if r["corner"] == JUDGED and r["ratio"] >= WINDOW_MARGIN]
    return min(good, key=lambda r: r["w"]) if good else None


def check_switch(runs: Path) -> bool:
    switch = blocks.drawn_device(CORE, "core", SWITCH)
    load = SAMPLE_C * CAP_WCS + PARASITIC_C
    print(f"Check 2: {SWITCH} ({switch.device}, W = {switch.w:g} um, L = {switch.l:g} um), gate at vdd, "
          f"source at vref = {kit.VREF:g} V, charging {load * 1e12:.1f} pF to 1e-4 in the "
          f"{WINDOW * 1e9:.0f} ns ph1d window at {kit.FCLK / 1e6:g} MHz, {WINDOW_MARGIN:g}x margin required")
    widths = sorted(set(SWITCH_W) | {switch.w})
    rows = [r for corner in kit.CORNERS for r in switch_rows(corner, switch, widths, "nmos", runs)]
    print_switch([r for r in rows if r["w"] == switch.w])
    best = smallest_passing(rows)
    if best:
        print(f"The smallest NMOS that passes at {JUDGED} is W = {best['w']:g} um "
              f"({best['ratio']:.2f}x).")
    else:
        tg = [r for corner in kit.CORNERS for r in switch_rows(corner, switch, SWITCH_W, "tg", runs)]
        gate = smallest_passing(tg)
        print(f"No NMOS up to W = {SWITCH_W[-1]:g} um passes at {JUDGED}. "
              + (f"A transmission gate of W = {gate['w']:g}/{2 * gate['w']:g} um reaches "
                 f"{gate['ratio']:.2f}x." if gate else "No transmission gate passes either."))

    judged = next(r for r in rows if r["w"] == switch.w and r["corner"] == JUDGED)
    verdict = "PASS" if judged["ratio"] >= WINDOW_MARGIN else "FAIL"
    print(f"{verdict} vref switch: the drawn W = {switch.w:g} um settles in {judged['settle'] * 1e9:.0f} ns "
          f"at {JUDGED}, {judged['ratio']:.2f}x inside the window against {WINDOW_MARGIN:g}x")
    return verdict == "PASS"


def main() -> None:
    parser = argparse.ArgumentParser(description="Pair headroom and vref switch checks.")
    parser.add_argument("--tables", type=Path, default=kit.BUILD, help="folder of the gm/ID tables")
    args = parser.parse_args()
    runs = args.tables / "runs"

    pair_ok = check_pair(args.tables, runs)
    print()
    switch_ok = check_switch(runs)
    raise SystemExit(0 if pair_ok and switch_ok else 1)


if __name__ == "__main__":
    main()
