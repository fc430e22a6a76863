# ----------------------------------------------------------------------------
# headroom.py   input pair headroom and vref switch overdrive
# ----------------------------------------------------------------------------
import argparse
from pathlib import Path

from sizing import kit, lookup

JUDGED = "slow_cold"
DESIGN = "typical"

# ----------------------------------------------------------------------------
# Input pair at 0 V common mode
# ----------------------------------------------------------------------------
PAIR               = "sg13_lv_pmos"
PAIR_L             = 1.0
PAIR_GM_ID         = (8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 22.0)
NOMINAL_GM_ID      = 12.0
LOAD               = "sg13_lv_nmos"
LOAD_L             = 2.0
LOAD_GM_ID         = 12.0
LOAD_GM_ID_OPTIONS = (12.0, 14.0, 16.0, 18.0, 20.0, 22.0)
SIDE_CURRENT       = 0.5e-6
BULKS              = ("source", "vdd")
MIN_MARGIN         = 0.05
MIN_WIDTH          = 0.15

# ----------------------------------------------------------------------------
# Top-plate vref switch
# ----------------------------------------------------------------------------
SWITCH        = "sg13_lv_nmos"
SWITCH_PMOS   = "sg13_lv_pmos"
SWITCH_L      = 0.13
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
def load_width(gm_id: float, tables: Path) -> float:
    # The load is a diode, so its table is read at VDS = VGS.
    vgs = lookup.vgs_for(LOAD, DESIGN, LOAD_L, gm_id, vds=0.3, folder=tables)
    return snap(lookup.w_for(LOAD, DESIGN, LOAD_L, gm_id, SIDE_CURRENT, vds=vgs, folder=tables))


def pair_width(gm_id: float, tables: Path) -> float:
    return snap(lookup.w_for(PAIR, DESIGN, PAIR_L, gm_id, SIDE_CURRENT, vds=0.3, folder=tables))


def pair_cases(tables: Path) -> list[dict]:
    pair_w = {g: pair_width(g, tables) for g in PAIR_GM_ID}
    load_w = {g: load_width(g, tables) for g in LOAD_GM_ID_OPTIONS}
    return [{"bulk": bulk, "pair_gm_id": pair_g, "pair_w": pair_w[pair_g],
             "load_gm_id": load_g, "load_w": load_w[load_g]}
            for bulk in BULKS for pair_g in PAIR_GM_ID for load_g in LOAD_GM_ID_OPTIONS]


def pair_deck(corner: str, cases: list[dict]) -> str:
    lines = [f"input pair headroom at {corner}", kit.header(corner), "Vdd vdd 0 {vdd}"]
    for k, case in enumerate(cases):
        body = f"s{k}" if case["bulk"] == "source" else "vdd"
        lines += [f"I{k} vdd s{k} {SIDE_CURRENT:g}",
                  f"Xp{k} d{k} 0 s{k} {body} {PAIR} w={case['pair_w']:g}u l={PAIR_L:g}u ng=1",
                  f"Xn{k} d{k} d{k} 0 0 {LOAD} w={case['load_w']:g}u l={LOAD_L:g}u ng=1"]

    lines += [".control", "op"]
    for k, _ in enumerate(cases):
        device = f"@n.xp{k}.n{PAIR}"
        lines += [f"let gm_id{k} = {device}[gm] / {device}[ids]",
                  f'echo "vs{k} = $&v(s{k})"', f'echo "vd{k} = $&v(d{k})"',
                  f'echo "gm_id{k} = $&gm_id{k}"', f'echo "vdss{k} = $&{device}[vdss]"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_rows(corner: str, cases: list[dict], runs: Path) -> list[dict]:
    found = kit.figures(kit.run_ngspice(runs / f"pair_{corner}", pair_deck(corner, cases)))
    four_ut = 4 * kit.corner(corner).thermal_voltage()
    rows = []
    for k, case in enumerate(cases):
        vs, vd, gm_id, vdss = kit.require(found, [f"vs{k}", f"vd{k}", f"gm_id{k}", f"vdss{k}"])
        vdsat = max(2 / gm_id, four_ut)
        rows.append(dict(case, corner=corner, gm_id=gm_id, vsg=vs, vgs_n=vd, vsd=vs - vd,
                         vdsat=vdsat, vdss=vdss, margin=vs - vd - vdsat,
                         tail_room=kit.corner(corner).vdd - vs))
    return rows


def print_pair(rows: list[dict]) -> None:
    print(f"{'corner':<10} {'bulk':<7} {'pair W':>6} {'gm/ID':>6} {'at corner':>9} {'load W':>6} "
          f"{'gm/ID':>6} {'VSG_p':>7} {'VGS_n':>7} {'VSD':>7} {'VDsat':>7} {'psp vdss':>8} "
          f"{'margin':>7} {'tail room':>9}")
    for r in rows:
        print(f"{r['corner']:<10} {r['bulk']:<7} {r['pair_w']:>6.2f} {r['pair_gm_id']:>6.1f} "
              f"{r['gm_id']:>9.2f} {r['load_w']:>6.2f} {r['load_gm_id']:>6.1f} {r['vsg']:>7.3f} "
              f"{r['vgs_n']:>7.3f} {r['vsd']:>7.3f} {r['vdsat']:>7.3f} {r['vdss']:>8.3f} "
              f"{r['margin'] * 1e3:>5.0f}mV {r['tail_room']:>9.3f}")
    print()


def print_matrix(rows: list[dict], bulk: str) -> None:
    print(f"Margin in mV with the pair bulk at {bulk}, at {JUDGED} / worst corner:")
    print(f"{'pair gm/ID':>10}" + "".join(f"{f'load {g:g}':>13}" for g in LOAD_GM_ID_OPTIONS))
    for pair_g in PAIR_GM_ID:
        text = f"{pair_g:>10g}"
        for load_g in LOAD_GM_ID_OPTIONS:
            group = [r for r in rows if r["bulk"] == bulk and r["pair_gm_id"] == pair_g
                     and r["load_gm_id"] == load_g]
            judged = next(r["margin"] for r in group if r["corner"] == JUDGED)
            worst = min(r["margin"] for r in group)
            text += f"{round(judged * 1e3):>7d} /{round(worst * 1e3):>4d}"
        print(text)
    print()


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


def check_pair(tables: Path, runs: Path) -> bool:
    cases = pair_cases(tables)
    print(f"Check 1: {PAIR} pair, L = {PAIR_L:g} um, at 0 V common mode, {SIDE_CURRENT * 1e6:g} uA "
          f"a side, into a {LOAD} diode load, L = {LOAD_L:g} um")
    print(f"Widths are set from the {DESIGN} tables. VDsat = max(2/(gm/ID), 4kT/q), "
          f"margin = VSD - VDsat, required {MIN_MARGIN * 1e3:.0f} mV at {JUDGED}.\n")
    rows = [r for corner in kit.CORNERS for r in pair_rows(corner, cases, runs)]
    planned = [r for r in rows if r["load_gm_id"] == LOAD_GM_ID]
    print_pair([r for r in planned if r["pair_gm_id"] == NOMINAL_GM_ID])
    print_pair([r for r in planned if r["corner"] == JUDGED])

    found = False
    for bulk in BULKS:
        best = highest_pair(planned, bulk)
        if best:
            print(f"PASS pair headroom, bulk at {bulk}, load gm/ID {LOAD_GM_ID:g}: pair gm/ID up to "
                  f"{best['pair_gm_id']:g} ({best['gm_id']:.1f} at {JUDGED}), margin "
                  f"{best['margin'] * 1e3:.0f} mV")
            found = True
            break
        margin = max(r["margin"] for r in planned if r["corner"] == JUDGED and r["bulk"] == bulk)
        print(f"FAIL pair headroom, bulk at {bulk}, load gm/ID {LOAD_GM_ID:g}: no pair gm/ID from "
              f"{PAIR_GM_ID[0]:g} to {PAIR_GM_ID[-1]:g} reaches {MIN_MARGIN * 1e3:.0f} mV at "
              f"{JUDGED}, best margin {margin * 1e3:.0f} mV")
    if found:
        return True

    # Weak inversion lowers the load VGS, which is the drain voltage of the pair.
    print()
    for bulk in BULKS:
        print_matrix(rows, bulk)
    raised = [r for r in rows if r["pair_gm_id"] == NOMINAL_GM_ID]
    for bulk in BULKS:
        judged = lowest_load(raised, bulk, [JUDGED])
        every = lowest_load(raised, bulk, list(kit.CORNERS))
        text = f"bulk at {bulk}, pair gm/ID {NOMINAL_GM_ID:g}: "
        if judged:
            text += (f"load gm/ID {judged['load_gm_id']:g} (W = {judged['load_w']:g} um) reaches "
                     f"{judged['margin'] * 1e3:.0f} mV at {JUDGED}")
        else:
            text += f"no load gm/ID up to {LOAD_GM_ID_OPTIONS[-1]:g} reaches it at {JUDGED}"
        if every:
            text += (f", load gm/ID {every['load_gm_id']:g} at every corner (worst "
                     f"{every['margin'] * 1e3:.0f} mV at {every['corner']})")
        else:
            text += f", none up to {LOAD_GM_ID_OPTIONS[-1]:g} at every corner"
        print(text)
    return False


# ----------------------------------------------------------------------------
# Check 2
# ----------------------------------------------------------------------------
def switch_deck(corner: str, gate: str) -> str:
    """NMOS switches, or transmission gates when gate is 'tg', passing vref."""
    lines = [f"vref switch at {corner}", kit.header(corner),
             "Vdd vdd 0 {vdd}", "Vref r 0 {vref}"]
    for k, width in enumerate(SWITCH_W):
        lines += [f"Va{k} a{k} 0 {{vref + {PROBE_V:g}}}",
                  f"Xn{k} a{k} vdd r 0 {SWITCH} w={width:g}u l={SWITCH_L:g}u ng=1"]
        if gate == "tg":
            lines.append(f"Xp{k} a{k} 0 r vdd {SWITCH_PMOS} w={2 * width:g}u l={SWITCH_L:g}u ng=1")
    lines += [".control", "op"]
    for k, _ in enumerate(SWITCH_W):
        device = f"@n.xn{k}.n{SWITCH}"
        lines += [f"let vov{k} = {device}[vgs] - {device}[vth]",
                  f"let ron{k} = {PROBE_V:g} / abs(i(Va{k}))",
                  f'echo "vov{k} = $&vov{k}"', f'echo "vth{k} = $&{device}[vth]"',
                  f'echo "ron{k} = $&ron{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_rows(corner: str, gate: str, runs: Path) -> list[dict]:
    found = kit.figures(kit.run_ngspice(runs / f"switch_{gate}_{corner}", switch_deck(corner, gate)))
    load = SAMPLE_C * CAP_WCS + PARASITIC_C
    rows = []
    for k, width in enumerate(SWITCH_W):
        vov, vth, ron = kit.require(found, [f"vov{k}", f"vth{k}", f"ron{k}"])
        settle = SETTLE_TAU * ron * load
        rows.append({"corner": corner, "w": width, "vth": vth, "vov": vov, "ron": ron,
                     "tau": ron * load, "settle": settle, "ratio": WINDOW / settle})
    return rows


def print_switch(rows: list[dict], gate: str) -> None:
    label = "W n/p um" if gate == "tg" else "W um"
    print(f"{'corner':<10} {label:>8} {'VT':>6} {'VGS-VT':>7} {'Ron kOhm':>9} {'tau ns':>7} "
          f"{'9.2 tau':>8} {'window/settle':>13}")
    for r in rows:
        width = f"{r['w']:g}/{2 * r['w']:g}" if gate == "tg" else f"{r['w']:g}"
        print(f"{r['corner']:<10} {width:>8} {r['vth']:>6.3f} {r['vov']:>7.3f} {r['ron'] / 1e3:>9.2f} "
              f"{r['tau'] * 1e9:>7.2f} {r['settle'] * 1e9:>6.1f}ns {r['ratio']:>13.2f}")


def smallest_passing(rows: list[dict]) -> dict | None:
    good = [r for r in rows if r["corner"] == JUDGED and r["ratio"] >= WINDOW_MARGIN]
    return min(good, key=lambda r: r["w"]) if good else None


def check_switch(runs: Path) -> bool:
    load = SAMPLE_C * CAP_WCS + PARASITIC_C
    print(f"Check 2: {SWITCH} vref switch, L = {SWITCH_L:g} um, gate at vdd, source at vref, "
          f"bulk at vss, load {load * 1e12:.1f} pF, settle to 1e-4 within {WINDOW * 1e9:.0f} ns "
          f"with {WINDOW_MARGIN:g}x margin")
    print("The gate sits at vdd itself, so any drop across the sleep header comes off VGS - VT.\n")
    rows = [r for corner in kit.CORNERS for r in switch_rows(corner, "nmos", runs)]
    print_switch(rows, "nmos")
    best = smallest_passing(rows)
    if best:
        print(f"PASS vref switch: W = {best['w']:g} um settles in {best['settle'] * 1e9:.0f} ns at "
              f"{JUDGED}, {best['ratio']:.2f}x inside the window against {WINDOW_MARGIN:g}x")
        return True

    print(f"FAIL vref switch: no NMOS width up to {SWITCH_W[-1]:g} um reaches {WINDOW_MARGIN:g}x "
          f"at {JUDGED}. Transmission gate with the PMOS at twice the width:")
    rows = [r for corner in kit.CORNERS for r in switch_rows(corner, "tg", runs)]
    print_switch(rows, "tg")
    best = smallest_passing(rows)
    if best:
        print(f"transmission gate W = {best['w']:g}/{2 * best['w']:g} um settles in "
              f"{best['settle'] * 1e9:.0f} ns at {JUDGED}, {best['ratio']:.2f}x inside the window")
    return False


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
