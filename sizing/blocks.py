# ----------------------------------------------------------------------------
# blocks.py   transistor sizes of the analog blocks
# ----------------------------------------------------------------------------
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from sizing import kit, lookup

SPICE     = Path(__file__).resolve().parents[1] / "spice"
DESIGN    = "typical"
JUDGED    = "slow_cold"
MOS       = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TOLERANCE = 0.25
TABLE_VDS = (0.1, 0.6)
START_VDS = 0.3
PASSES    = 3
PROBE_V   = 1e-3
PAD_HIGH  = 0.9


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Drawn:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    device: str
    w: float
    l: float
    ng: int
    line: int


NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def logical_lines(path: Path):
    """Lines without comments, continuations joined, each with its first line number."""
    current, start = None, 0
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = re.split(r";|(?:^|\s)\$", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if current is None:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            current += " " + text[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = text, number
    if current is not None:
        yield start, current


def parse_mos(path: Path, number: int, text: str) -> Drawn | None:
    """A kit MOS instance, or None when the line instantiates anything else."""
    tokens = text.split()
    positional = [token for token in tokens if "=" not in token]
    if not any(token.lower() in MOS for token in positional[1:]):
        return None
    where = f"{path}:{number}: {positional[0]}"
    if len(positional) != 6 or tokens[:6] != positional:
        raise NetlistError(f"{where} needs four nodes, its model, then key=value parameters")

    params = {}
    for token in tokens[6:]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: parameter {token!r} is not key=value")
        params[key.lower()] = value
    missing = [key for key in ("w", "l") if key not in params]
    if missing:
        raise NetlistError(f"{where} has no {' or '.join(missing)}")
    try:
        w, l = (spice_number(params[key]) * 1e6 for key in ("w", "l"))
        ng, m = (spice_number(params.get(key, "1")) for key in ("ng", "m"))
    except ValueError as error:
        raise NetlistError(f"{where}: {error}") from None
    if w <= 0 or l <= 0 or ng < 1 or m < 1 or ng != int(ng) or m != int(m):
        raise NetlistError(f"{where}: w, l, ng or m out of range")

    name, drain, gate, source, bulk, device = positional
    return Drawn(name, drain, gate, source, bulk, device.lower(), w * m, l, int(ng), number)


def parse_netlist(path: Path, subckt: str) -> dict[str, Drawn]:
    """Every kit MOS instance of one subcircuit, keyed by its lower-case name."""
    found, inside, seen = {}, False, False
    for number, text in logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        drawn = parse_mos(path, number, text)
        if drawn is None:
            continue
        if keyword in found:
            raise NetlistError(f"{path}:{number}: {drawn.name} is drawn twice")
        found[keyword] = drawn
    if not seen:
        raise NetlistError(f"{path} holds no subcircuit {subckt}")
    return found


def subckt_ports(path: Path, subckt: str) -> list[str]:
    for _, text in logical_lines(path):
        words = text.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"{path} holds no subcircuit {subckt}")


def drawn_device(path: Path, subckt: str, name: str) -> Drawn:
    found = parse_netlist(path, subckt)
    if name.lower() not in found:
        raise NetlistError(f"{path}: {subckt} has no {name}")
    return found[name.lower()]


def drawn_devices(path: Path, subckt: str, expected: dict[str, str]) -> dict[str, Drawn]:
    """The expected instances (name to kit device) with their drawn sizes, and no others."""
    found = parse_netlist(path, subckt)
    wanted = {name.lower(): (name, device) for name, device in expected.items()}
    missing = [name for key, (name, _) in wanted.items() if key not in found]
    if missing:
        raise NetlistError(f"{path}: {subckt} has no {', '.join(missing)}")
    extra = [drawn.name for key, drawn in found.items() if key not in wanted]
    if extra:
        raise NetlistError(f"{path}: {subckt} draws {', '.join(extra)}, which the design table lacks")

    result = {}
    for key, (name, device) in wanted.items():
        drawn = found[key]
        if drawn.device != device:
            raise NetlistError(f"{path}:{drawn.line}: {name} is drawn as {drawn.device}, "
                               f"sized as {device}")
        result[name] = drawn
    return result


# ----------------------------------------------------------------------------
# Design table
# ----------------------------------------------------------------------------
Level = Callable[["State"], float] | float


@dataclass(frozen=True)
class Bias:
    names: str
    device: str
    role: str
    current: float
    gm_id: float | None
    l: float
    drain: Level | None = None
    count: int = 1
    diode: bool = False
    bulk: str = "source"
    drop: float | None = None


@dataclass(frozen=True)
class Switch:
    names: str
    device: str
    role: str
    gate: str | None
    level: Level = 0.0
    current: float | None = None
    count: int = 1


@dataclass(frozen=True)
class Limiter:
    names: str
    device: str
    role: str
    gate: str
    drain: Level
    current: float | None = None
    count: int = 1


@dataclass(frozen=True)
class Block:
    name: str
    parts: tuple
    gates: tuple = ()


def supply(s):
    return s.vdd


def half_supply(s):
    return s.vdd / 2


def node(name):
    return lambda s: s.node(name)


def gate(name):
    return lambda s: s.vgs(name)


def difference(upper, lower):
    return lambda s: level(upper, s) - level(lower, s)


LV_N, LV_P, HV_N, HV_P = MOS

# Source devices take gm/ID 13.5 for 0.15 V of headroom, output and test
# cascodes 20 and 22 for 0.1 and 0.09 V, and every replica its cascode's value.
BLOCKS = (
    Block("core", (
        Bias("Xfollow",         HV_N, "follower",             1.0e-6,  22.0, 1.0,  node("d")),
        Switch("Xs_ref",        LV_N, "vref switch",          "vdd",   kit.VREF),
        Switch("Xs_top",        LV_N, "top plate to vss",     "vdd"),
        Switch("Xs_bot",        LV_N, "bottom plate to vss",  "vdd"),
        Switch("Xs_x",          LV_N, "bottom plate to x",    "vdd"),
        Switch("Xfinv_p",       HV_P, "fast inverter",        "vss",   supply),
        Switch("Xfinv_n",       HV_N, "fast inverter",        "vdd"),
        Switch("Xf{k}_p",       LV_P, "fast-settle switch",   "vss",   node("d"), count=2),
        Switch("Xf{k}_n",       LV_N, "fast-settle switch",   "vdd",   node("d"), count=2),
        Switch("Xpd_d",         HV_P, "power-down of d",      "vss",   supply),
        Switch("Xpd_f1",        HV_P, "power-down of f1",     "vss",   supply),
        Switch("Xpd_vbp",       HV_P, "power-down of vbp",    "vss",   supply),
        Switch("Xpd_gn",        LV_N, "power-down of gn",     "vdd"),
        Switch("Xpd_x",         LV_N, "power-down of x",      "vdd"),
    ), gates=(("Xf1_p", "Xf1_n"), ("Xf2_p", "Xf2_n"))),
    Block("ota", (
        Bias("Xtail",           LV_P, "tail source",          1.0e-6,  13.5, 5.0,  difference(supply, gate("Xin_n"))),
        Bias("Xload2",          LV_P, "second stage load",    1.0e-6,  13.5, 5.0,  difference(supply, gate("Xfollow"))),
        Bias("Xin_n",           LV_P, "input pair",           0.5e-6,  13.5, 10.0,
             difference(gate("Xin_n"), gate("Xmir_a")), bulk="vdd"),
        Bias("Xin_p",           LV_P, "input pair",           0.5e-6,  13.5, 10.0,
             difference(gate("Xin_p"), gate("Xgain2")), bulk="vdd"),
        Bias("Xmir_a",          LV_N, "mirror load diode",    0.5e-6,  19.0, 10.0, diode=True),
        Bias("Xmir_b",          LV_N, "mirror load",          0.5e-6,  19.0, 10.0, gate("Xgain2")),
        Bias("Xgain2",          LV_N, "second stage",         1.0e-6,  18.0, 10.0, gate("Xfollow")),
        Switch("Xoff_b",        HV_N, "power-down of b",      "vdd"),
    )),
    Block("mirror", (
        Bias("Xdiode",          LV_P, "reference diode",      1.0e-6,  13.5, 5.0,  difference(supply, node("p"))),
        Bias("Xdcas",           HV_P, "diode cascode",        1.0e-6,  20.0, 1.0,  difference(node("p"), node("d"))),
        Bias("Xsrc{k}",         LV_P, "mirror source",        1.0e-6,  13.5, 5.0,  difference(supply, node("src1")),
             count=4),
        Bias("Xcas{k}",         HV_P, "output cascode",       1.0e-6,  20.0, 1.0,  difference(node("src1"), kit.VLOAD),
             count=4),
        Bias("Xtest{k}",        HV_P, "test cascode",         1.0e-6,  22.0, 1.0,  difference(node("src2"), PAD_HIGH),
             count=4),
        Bias("Xsink_copy",      LV_P, "sink copy",            0.25e-6, 13.5, 5.0,
             difference(node("sink_top"), node("sink"))),
        Bias("Xsink_diode",     LV_N, "sink diode",           0.25e-6, 20.0, 4.0,  diode=True),
        Bias("Xsink_vcas",      LV_N, "vcas sink",            0.25e-6, 20.0, 4.0,  node("vcas")),
        Bias("Xsink_out",       LV_N, "vcas_o sink",          0.25e-6, 20.0, 4.0,  node("vcas_o")),
        Bias("Xsink_test",      LV_N, "vcas_t sink",          0.25e-6, 20.0, 4.0,  node("vcas_t")),
        Bias("Xtriode{k}",      HV_P, "stack triode",         0.25e-6, None, 8.0,
             difference(node("stack_top"), node("stack")), count=3, drop=0.17),
        Bias("Xreplica_vcas",   HV_P, "vcas replica",         0.25e-6, 20.0, 1.0,  diode=True),
        Bias("Xreplica_out",    HV_P, "vcas_o replica",       0.25e-6, 20.0, 1.0,  diode=True),
        Bias("Xreplica_test",   HV_P, "vcas_t replica",       0.25e-6, 22.0, 1.0,  diode=True),
        Switch("Xsink_switch",  HV_P, "sink enable",          "vss",   supply, current=0.25e-6),
        Switch("Xstack_switch", HV_P, "stack enable",         "vss",   supply, current=0.75e-6),
        Switch("Xnor{k}_psel",  HV_P, "select gate",          "vss",   supply, count=4),
        Switch("Xnor{k}_pen",   HV_P, "select gate",          "vss",   supply, count=4),
        Switch("Xnor{k}_nsel",  HV_N, "select gate",          "vdd",   count=4),
        Switch("Xnor{k}_nen",   HV_N, "select gate",          "vdd",   count=4),
        Switch("Xout{k}_pass",  HV_N, "vcas_o pass",          "vdd",   node("vcas_o"), count=4),
        Switch("Xout{k}_off",   HV_P, "output cascode off",   "vss",   supply, count=4),
        Switch("Xtest{k}_pass", HV_N, "vcas_t pass",          "vdd",   node("vcas_t"), count=4),
        Switch("Xtest{k}_off",  HV_P, "test cascode off",     "vss",   supply, count=4),
        Switch("Xoff_vcas",     HV_N, "power-down of vcas",   "vdd"),
        Switch("Xoff_out",      HV_N, "power-down of vcas_o", "vdd"),
        Switch("Xoff_test",     HV_N, "power-down of vcas_t", "vdd"),
        Switch("Xoff_sink",     HV_N, "power-down of sink",   "vdd"),
    )),
    Block("startup", (
        Bias("Xfrep",           HV_N, "follower replica",     0.125e-6, 22.0, 1.0),
        Bias("Xrep",            LV_P, "start-up replica",     0.25e-6, 13.5, 5.0),
        Limiter("Xw{k}",        HV_P, "follower reference",   "vss",   half_supply, current=10e-9, count=4),
        Limiter("Xsink",        HV_N, "detector sink",        "vdd",   half_supply, current=0.1e-6),
        Limiter("Xpull",        HV_N, "pull-down of d",       "vdd",   supply),
        Limiter("Xinj",         LV_P, "injector into gn",     "vss",   0.0),
        Switch("Xwen",          HV_P, "reference enable",     "vss",   supply),
        Switch("Xfhold",        HV_P, "power-down of fsense", "vss",   supply),
        Switch("Xhold",         HV_N, "power-down of sense",  "vdd"),
        Switch("Xna_pf",        HV_P, "inject nand",          "vss",   supply),
        Switch("Xna_pe",        HV_P, "inject nand",          "vss",   supply),
        Switch("Xna_nf",        HV_N, "inject nand",          "vdd"),
        Switch("Xna_ne",        HV_N, "inject nand",          "vdd"),
        Switch("Xno_ps",        HV_P, "kick nor",             "vss",   supply),
        Switch("Xno_pi",        HV_P, "kick nor",             "vss",   supply),
        Switch("Xno_ns",        HV_N, "kick nor",             "vdd"),
        Switch("Xno_ni",        HV_N, "kick nor",             "vdd"),
        Switch("Xkb_p",         HV_P, "kick_b inverter",      "vss",   supply),
        Switch("Xkb_n",         HV_N, "kick_b inverter",      "vdd"),
        Switch("Xeq_p",         LV_P, "vbp to d in start-up", "vss",   node("d")),
        Switch("Xeq_n",         LV_N, "vbp to d in start-up", "vdd",   node("d")),
    ), gates=(("Xeq_p", "Xeq_n"),)),
)


def members(part) -> list[str]:
    if part.count == 1:
        return [part.names]
    return [part.names.format(k=k) for k in range(1, part.count + 1)]


def level(value: Level, state) -> float:
    return value(state) if callable(value) else float(value)


def polarity(device: str) -> int:
    return +1 if device.endswith("nmos") else -1


def parts_by_name(blocks) -> dict:
    parts = {}
    for block in blocks:
        for part in block.parts:
            for name in members(part):
                if name in parts:
                    raise ValueError(f"{name} appears twice in the design table")
                parts[name] = part
    return parts


def read_design(blocks, folder: Path = SPICE) -> dict[str, Drawn]:
    drawn = {}
    for block in blocks:
        expected = {name: part.device for part in block.parts for name in members(part)}
        drawn.update(drawn_devices(Path(folder) / f"{block.name}.spice", block.name, expected))
    return drawn


# ----------------------------------------------------------------------------
# Table lookups
# ----------------------------------------------------------------------------
def clamp_vds(vds: float) -> float:
    return min(max(vds, TABLE_VDS[0]), TABLE_VDS[1])


def at_density(device, corner, l_um, vds, density, folder=None) -> dict[str, float]:
    """Every column where the drain current per um of width meets density (A/um)."""
    c = lookup.table(device, corner, folder).curve(l_um, clamp_vds(vds))
    current = c["id_per_w"]
    if not current[0] <= density <= current[-1]:
        raise ValueError(f"{device} at {corner}: {density * 1e6:.4g} uA/um lies outside "
                         f"{current[0] * 1e6:.3g} to {current[-1] * 1e6:.3g} at L = {l_um:g} um")
    vgs = float(np.interp(math.log(density), np.log(current), c["vgs"]))
    return {name: float(np.interp(vgs, c["vgs"], c[name])) for name in lookup.COLUMNS}


def at_vgs(device, corner, l_um, vds, vgs, folder=None) -> dict[str, float]:
    c = lookup.table(device, corner, folder).curve(l_um, clamp_vds(vds))
    if not c["vgs"][0] <= vgs <= c["vgs"][-1]:
        raise ValueError(f"{device} at {corner}: VGS = {vgs:.3g} V lies outside the table")
    return {name: float(np.interp(vgs, c["vgs"], c[name])) for name in lookup.COLUMNS}


def saturation_voltage(gm_id: float, corner: str) -> float:
    return max(2.0 / gm_id, 4.0 * kit.corner(corner).thermal_voltage())


def flag(table_w: float, drawn_w: float, chosen_l: float, drawn_l: float) -> str:
    """Plain words for a drawn size that strays from the design choice."""
    words = []
    if not math.isclose(chosen_l, drawn_l, rel_tol=1e-6):
        words.append("length")
    if drawn_w > (1 + TOLERANCE) * table_w:
        words.append("wide")
    elif drawn_w < (1 - TOLERANCE) * table_w:
        words.append("narrow")
    return " ".join(words)


# ----------------------------------------------------------------------------
# Bias points of one corner
# ----------------------------------------------------------------------------
class State:
    """Node voltages of one corner, with the gate voltages of the last pass."""

    def __init__(self, corner, parts, nodes, vgs):
        self.corner = corner
        self.vdd = kit.corner(corner).vdd
        self.parts = parts
        self.nodes = nodes
        self._vgs = vgs
        self._vds = {}

    def node(self, name: str) -> float:
        return self.nodes[name]

    def vgs(self, name: str) -> float:
        return self._vgs[name]

    def vds(self, name: str) -> float:
        if name not in self._vds:
            part = self.parts[name]
            if part.diode:
                self._vds[name] = self._vgs[name]
            elif part.drain is None:
                self._vds[name] = START_VDS
            else:
                self._vds[name] = level(part.drain, self)
        return self._vds[name]


def bias_points(corner, parts, drawn, nodes, folder, measured=None) -> tuple[State, dict]:
    """Table points of every bias device at its drawn current density."""
    measured = measured or {}
    bias = {name: part for name, part in parts.items() if isinstance(part, Bias)}
    state, vgs, points = None, {}, {}
    for _ in range(PASSES):
        for name, part in bias.items():
            if name in measured:
                points[name] = measured[name]
            else:
                drain = START_VDS if state is None else state.vds(name)
                points[name] = at_density(part.device, corner, part.l, drain,
                                          part.current / drawn[name].w, folder)
            vgs[name] = points[name]["vgs"]
        state = State(corner, parts, nodes, dict(vgs))
    return state, points


def table_width(name, part, design: State, folder) -> float:
    """W in um that the typical table gives for the design choice."""
    if part.drop is not None:
        # The triode gate is vcas, one replica VSG below node stack.
        vgs = part.drop + design.node("stack") - design.node("vcas")
        return part.current / at_vgs(part.device, DESIGN, part.l, part.drop, vgs, folder)["id_per_w"]
    vds = design.vds(name)
    if part.diode:
        vds = lookup.vgs_for(part.device, DESIGN, part.l, part.gm_id, START_VDS, folder)
    return lookup.w_for(part.device, DESIGN, part.l, part.gm_id, part.current, clamp_vds(vds), folder)


# ----------------------------------------------------------------------------
# ngspice operating points
# ----------------------------------------------------------------------------
# Branch 2 drives the pad and the other three drive the loads.
MIRROR_NETS = {
    "vdd":   "vdd",  "vss":   "0",    "d":     "d",    "vbp":   "d",
    "en":    "vdd",  "en_b":  "0",    "sel1":  "0",    "sel2":  "vdd",
    "sel3":  "0",    "sel4":  "0",    "iout1": "out1", "iout2": "out2",
    "iout3": "out3", "iout4": "out4", "atest": "pad",
}
MIRROR_NODES = ("stack_top", "stack", "sink_top", "sink", "vcas_o", "vcas_t", "src1", "src2", "p", "vcas")
CORE_NODES   = ("d",)


def instance(tag: str, drawn: Drawn, drain, gate, source, bulk) -> str:
    return (f"X{tag} {drain} {gate} {source} {bulk} {drawn.device} w={drawn.w:g}u "
            f"l={drawn.l:g}u ng={drawn.ng}")


def rail(name: str) -> str:
    return "vdd" if name == "vdd" else "0"


def node_deck(corner, parts, drawn, spice: Path) -> str:
    """The drawn mirror at the design current of its own diode, vbp on d."""
    netlist = Path(spice).resolve() / "mirror.spice"
    ports = subckt_ports(netlist, "mirror")
    unknown = [port for port in ports if port not in MIRROR_NETS]
    if unknown:
        raise NetlistError(f"{netlist}: mirror port {', '.join(unknown)} has no bias in the operating point")
    lines = [f"mirror bias at {corner}", kit.header(corner), f".include {netlist}",
             "Vdd vdd 0 {vdd}", f"Ibias d 0 {parts['Xdiode'].current:g}",
             "Vout1 out1 0 {vload}", "Vout3 out3 0 {vload}", "Vout4 out4 0 {vload}",
             f"Vpad pad 0 {PAD_HIGH:g}", "Vout2 out2 0 {vload}"]
    lines.append("Xmirror " + " ".join(MIRROR_NETS[port] for port in ports) + " mirror")

    control = [".control", "op"]
    control += [f'echo "{name} = $&v(xmirror.{name})"' for name in MIRROR_NODES]
    control += [f'echo "{name} = $&v({name})"' for name in CORE_NODES]
    control += ["let out1 = abs(i(Vout1))", 'echo "out1 = $&out1"',
                "let pad = abs(i(Vpad))", 'echo "pad = $&pad"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def measure_nodes(corner, parts, drawn, spice: Path, runs: Path) -> dict[str, float]:
    output = kit.run_ngspice(Path(runs) / f"blocks_nodes_{corner}", node_deck(corner, parts, drawn, spice))
    names = MIRROR_NODES + CORE_NODES + ("out1", "pad")
    return dict(zip(names, kit.require(kit.figures(output), names)))


def op_deck(corner, state, parts, drawn) -> tuple[str, dict]:
    lines = [f"block operating points at {corner}", kit.header(corner), "Vdd vdd 0 {vdd}"]
    control = [".control", "op"]
    probes = {}

    for name, part in parts.items():
        tag = str(len(probes))
        device = drawn[name]
        sign = polarity(part.device)
        body = "0" if sign > 0 else "vdd"
        if isinstance(part, Bias) and part.bulk != "source":
            # Only a PMOS at 0 V common mode is back-biased in this design, so
            # the gate is held at 0 V and the source finds its own level.
            if sign > 0:
                raise ValueError(f"{name}: a back-biased NMOS has no operating point set-up")
            lines += [f"Vg{tag} g{tag} 0 0", f"I{tag} vdd s{tag} {part.current:g}",
                      f"Vd{tag} d{tag} 0 {state.vgs(name) - state.vds(name):.6g}",
                      instance(tag, device, f"d{tag}", f"g{tag}", f"s{tag}", rail(part.bulk))]
            handle = f"@n.x{tag}.n{part.device}"
            control += [f"let gm_id{tag} = {handle}[gm] / abs({handle}[ids])",
                        f'echo "vs{tag} = $&v(s{tag})"', f'echo "gm_id{tag} = $&gm_id{tag}"',
                        f'echo "ids{tag} = $&{handle}[ids]"']
            probes[name] = ("bias", tag)
        elif isinstance(part, Switch) and part.gate and corner == JUDGED:
            source = level(part.level, state)
            lines += [f"Vs{tag} s{tag} 0 {source:.6g}", f"Va{tag} a{tag} 0 {source + sign * PROBE_V:.6g}",
                      instance(tag, device, f"a{tag}", rail(part.gate), f"s{tag}", body)]
            control += [f"let ron{tag} = {PROBE_V:g} / abs(i(Va{tag}))", f'echo "ron{tag} = $&ron{tag}"']
            probes[name] = ("switch", tag)
        elif isinstance(part, Limiter) and name == members(part)[0]:
            # A series stack is simulated whole, and its current is that of every member.
            names = members(part)
            nodes = [f"t{tag}"] + [f"t{tag}_{k}" for k in range(1, len(names))] + [body]
            lines.append(f"Vt{tag} t{tag} 0 {level(part.drain, state):.6g}")
            lines += [instance(f"{tag}_{k}", drawn[member], nodes[k], rail(part.gate), nodes[k + 1], body)
                      for k, member in enumerate(names)]
            control += [f"let current{tag} = abs(i(Vt{tag}))", f'echo "current{tag} = $&current{tag}"']
            for member in names:
                probes[member] = ("limiter", tag)

    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", probes


def measure(corner, state, parts, drawn, runs: Path) -> dict:
    deck, probes = op_deck(corner, state, parts, drawn)
    found = kit.figures(kit.run_ngspice(Path(runs) / f"blocks_{corner}", deck))
    result = {}
    for name, (kind, tag) in probes.items():
        if kind == "bias":
            vs, gm_id, ids = kit.require(found, [f"vs{tag}", f"gm_id{tag}", f"ids{tag}"])
            if not math.isclose(abs(ids), parts[name].current, rel_tol=1e-3):
                raise ValueError(f"{name} at {corner} carries {abs(ids):g} A, not {parts[name].current:g} A")
            result[name] = {"vgs": vs, "gm_id": gm_id}
        elif kind == "switch":
            result[name] = {"ron": kit.require(found, [f"ron{tag}"])[0]}
        else:
            result[name] = {"current": kit.require(found, [f"current{tag}"])[0]}
    return result


# ----------------------------------------------------------------------------
# Sizing run
# ----------------------------------------------------------------------------
def check_tables(parts, folder: Path) -> None:
    devices = sorted({part.device for part in parts.values() if isinstance(part, Bias)})
    paths = [lookup.table_path(device, corner, folder) for device in devices for corner in kit.CORNERS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"no gm/ID table {', '.join(missing)}, build it with python3 -m sizing.gmid")


def size(blocks, tables: Path, spice: Path = SPICE) -> dict:
    parts = parts_by_name(blocks)
    drawn = read_design(blocks, spice)
    check_tables(parts, tables)
    runs = Path(tables) / "runs"

    corners = {}
    for corner in kit.CORNERS:
        nodes = measure_nodes(corner, parts, drawn, spice, runs)
        state, _ = bias_points(corner, parts, drawn, nodes, tables)
        measured = measure(corner, state, parts, drawn, runs)
        back_biased = {name: value for name, value in measured.items() if "vgs" in value}
        state, points = bias_points(corner, parts, drawn, nodes, tables, back_biased)
        corners[corner] = {"state": state, "points": points, "measured": measured}

    design = corners[DESIGN]["state"]
    widths = {name: table_width(name, part, design, tables)
              for name, part in parts.items() if isinstance(part, Bias)}
    return {"parts": parts, "drawn": drawn, "corners": corners, "widths": widths}


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
BIAS_COLUMNS   = (("instance", -16), ("device", -12), ("role", -18), ("I uA", 5), ("gm/ID", 5),
                  ("L um", 5), ("W table", 7), ("W drawn", 7))
CORNER_COLUMNS = (("gm/ID", 5), ("VGS V", 6), ("VDsat mV", 8), ("margin mV", 9))
SWITCH_COLUMNS = (("instance", -16), ("device", -12), ("role", -20), ("gate", 4), ("level V", 7),
                  ("W um", 5), ("L um", 5), ("Ron kOhm", 8), ("drop mV", 7))
LIMIT_COLUMNS  = (("instance", -16), ("device", -12), ("role", -20), ("W um", 5), ("L um", 5),
                  ("aim", 8)) + tuple((corner, 10) for corner in kit.CORNERS)


def line(columns, values) -> str:
    return " ".join(f"{value:<{-width}}" if width < 0 else f"{value:>{width}}"
                    for (_, width), value in zip(columns, values))


def header(columns) -> str:
    return line(columns, [name for name, _ in columns])


def rows(block, result):
    """Printed rows of one block, identical members of a group merged."""
    drawn = result["drawn"]
    for part in block.parts:
        names = members(part)
        sizes = {(drawn[name].w, drawn[name].l, drawn[name].ng) for name in names}
        if len(names) > 1 and len(sizes) == 1:
            yield part, part.names.format(k=f"1-{part.count}"), names[0]
        else:
            for name in names:
                yield part, name, name


def print_bias(block, result) -> list[str]:
    drawn, corners, widths = result["drawn"], result["corners"], result["widths"]
    design = len(header(BIAS_COLUMNS))
    corner = len(header(CORNER_COLUMNS))
    print(" " * design + "".join(f"  {name:^{corner}}" for name in kit.CORNERS))
    print(header(BIAS_COLUMNS) + f"  {header(CORNER_COLUMNS)}" * len(kit.CORNERS) + "  flag")

    flags = []
    for part, text, name in rows(block, result):
        if not isinstance(part, Bias):
            continue
        device = drawn[name]
        chosen = "-" if part.gm_id is None else f"{part.gm_id:.1f}"
        values = [text, part.device, part.role, f"{part.current * 1e6:.2f}", chosen, f"{part.l:g}",
                  f"{widths[name]:.2f}", f"{device.w:.2f}"]
        out = line(BIAS_COLUMNS, values)
        for corner in kit.CORNERS:
            point = corners[corner]["points"][name]
            vdsat = saturation_voltage(point["gm_id"], corner)
            margin = "-"
            if part.drain is not None and not part.diode and part.drop is None:
                margin = f"{(corners[corner]['state'].vds(name) - vdsat) * 1e3:.0f}"
            out += "  " + line(CORNER_COLUMNS, [f"{point['gm_id']:.1f}", f"{point['vgs']:.3f}",
                                                f"{vdsat * 1e3:.0f}", margin])
        word = flag(widths[name], device.w, part.l, device.l)
        print(out + (f"  {word}" if word else ""))
        if word:
            flags.append(f"{block.name} {text}: {word}")
    return flags


def print_switches(block, result) -> None:
    drawn = result["drawn"]
    measured = result["corners"][JUDGED]["measured"]
    state = result["corners"][JUDGED]["state"]
    print(f"\nSwitches and power-down devices, on-resistance at {JUDGED}:")
    print(header(SWITCH_COLUMNS))
    for part, text, name in rows(block, result):
        if not isinstance(part, Switch):
            continue
        device = drawn[name]
        values = [text, part.device, part.role, "-", "-", f"{device.w:g}", f"{device.l:g}", "-", "-"]
        if part.gate:
            ron = measured[name]["ron"]
            values[3:5] = [part.gate, f"{level(part.level, state):.3f}"]
            values[7] = f"{ron / 1e3:.2f}"
            if part.current:
                values[8] = f"{ron * part.current * 1e3:.1f}"
        print(line(SWITCH_COLUMNS, values))
    for first, second in block.gates:
        a, b = measured[first]["ron"], measured[second]["ron"]
        print(f"{first} and {second} in parallel: {a * b / (a + b) / 1e3:.2f} kOhm")


def print_limiters(block, result) -> None:
    drawn, corners = result["drawn"], result["corners"]
    print(f"\nCurrent-limited devices, current from an ngspice operating point:")
    print(header(LIMIT_COLUMNS))
    for part, text, name in rows(block, result):
        if not isinstance(part, Limiter):
            continue
        values = [text, part.device, part.role, f"{drawn[name].w:g}", f"{drawn[name].l:g}",
                  "-" if part.current is None else amps(part.current)]
        values += [amps(corners[corner]["measured"][name]["current"]) for corner in kit.CORNERS]
        print(line(LIMIT_COLUMNS, values))


def print_nodes(result) -> None:
    columns = (("corner", -10), ("stack drop mV", 13), ("vcas V", 6), ("vcas_o V", 8), ("vcas_t V", 8),
               ("iout1 uA", 8), ("pad uA", 6))
    print("\nCascode bias, from an ngspice operating point of the drawn mirror on the core's diode:")
    print(header(columns))
    for corner in kit.CORNERS:
        state = result["corners"][corner]["state"]
        nodes = state.nodes
        print(line(columns, [corner, f"{(state.vdd - nodes['stack']) * 1e3:.0f}",
                             f"{nodes['vcas']:.3f}", f"{nodes['vcas_o']:.3f}", f"{nodes['vcas_t']:.3f}",
                             f"{nodes['out1'] * 1e6:.3f}", f"{nodes['pad'] * 1e6:.3f}"]))


def amps(value: float) -> str:
    return f"{value * 1e9:.1f} nA" if value < 1e-6 else f"{value * 1e6:.2f} uA"


def report(blocks, result) -> list[str]:
    flags = []
    for block in blocks:
        kinds = {type(part) for part in block.parts}
        print(f"{block.name} (spice/{block.name}.spice)")
        flags += print_bias(block, result)
        if any(isinstance(part, Bias) and part.bulk != "source" for part in block.parts):
            print("The input pair has its bulk at vdd, so its corner figures come from an ngspice "
                  "operating point at 0 V common mode.")
        if block.name == "mirror":
            print_nodes(result)
        if Limiter in kinds:
            print_limiters(block, result)
        if Switch in kinds:
            print_switches(block, result)
        print()
    return flags


def main(argv=None) -> None:
    parser = argparse.ArgumentParser(description="Size the analog blocks from the gm/ID tables.")
    parser.add_argument("--tables", type=Path, default=kit.BUILD, help="folder of the gm/ID tables")
    parser.add_argument("--spice", type=Path, default=SPICE, help="folder of the block netlists")
    args = parser.parse_args(argv)
    try:
        result = size(BLOCKS, args.tables, args.spice)
    except (NetlistError, FileNotFoundError, ValueError, KeyError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        raise SystemExit(1) from None

    print(f"Chosen gm/ID and L, W from the {DESIGN} table. Corner figures are for the drawn W. "
          f"VDsat = max(2/(gm/ID), 4kT/q), margin = VDS - VDsat.\n")
    flags = report(BLOCKS, result)
    print(f"Flags (drawn W more than {TOLERANCE:.0%} from the table W): {len(flags)}")
    for entry in flags:
        print(f"  {entry}")


if __name__ == "__main__":
    main()
