"""Short committed reports: a datasheet per logic cell and the comparison of
every cell and drive with the kit's cell of the same shape and drive.

What is compared with what, and where, is data: ovis/tech/kit_compare.toml
(the point, and per cell the kit cell and the pairing of its pins, each with
its reason). The pairing is checked here before it is used: under it our
function must be the kit cell's on each of our legal vectors, and the place
each pin pairing claims (alone, output side or rail side of a network) must
hold in our hand CDL and in the kit's SPICE netlist at every drive.

Figures are read from the Liberty files or simulated by the bench
(ovis.bench) on the Magic R+C extractions, never typed in. Reported, not
passed or failed.
"""
from __future__ import annotations

import itertools
import re
import tomllib
from bisect import bisect_right
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from .description import PREFIX, Cell, all_cells, load
from .kit import kit
from .views.liberty import read_liberty

COMPARE = Path(__file__).parent / "tech" / "kit_compare.toml"
CDL_DIR = Path(__file__).resolve().parents[1] / "cdl"
LIBERTY, BENCH = "Liberty", "bench"
NETWORKS = {"pullup": ("p", "VPWR"), "pulldown": ("n", "VGND")}
PLACES = ("alone", "output side", "rail side")
# A pin paired by its role alone: a cell of several stages whose function is
# symmetric in the paired pins (the full adder), where no place in one
# network tells them apart; the function is still checked.
ROLE = "role"
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CompareError(ValueError):
    pass


# ---- the comparison data ----------------------------------------------------------

@dataclass(frozen=True)
class Point:
    corner: str
    slew: float          # ns, Liberty slew index
    fanout: int
    kit_library: str


@dataclass(frozen=True)
class PinPair:
    ours: str
    kit: str
    network: str         # "pullup" or "pulldown"
    place: str           # one of PLACES
    why: str


@dataclass(frozen=True)
class Pair:
    cell: str
    kit: str             # kit cell family, e.g. a21oi
    shape: str
    why: str
    pins: tuple[PinPair, ...]
    kit_library: str
    outputs: tuple[tuple[str, str], ...] = ()   # (ours, kit); () pairs the one output of each

    def kit_cell(self, drive: int) -> str:
        return f"{self.kit_library}__{self.kit}_{drive}"

    def kit_pin(self, ours: str) -> str:
        return next(p.kit for p in self.pins if p.ours == ours)


def read_compare(path: Path = COMPARE) -> tuple[Point, dict[str, Pair]]:
    """The point and the pairs of a kit_compare TOML, checked for form."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CompareError(f"{path.name}: not valid TOML ({e})") from None
    pt = data.get("point")
    need = {"corner": str, "slew_ns": (int, float), "fanout": int, "kit_library": str}
    if not isinstance(pt, dict) or any(not isinstance(pt.get(k), t) for k, t in need.items()):
        raise CompareError(f"{path.name}: [point] needs corner, slew_ns, fanout and kit_library")
    if pt["slew_ns"] <= 0 or pt["fanout"] < 1:
        raise CompareError(f"{path.name}: [point] slew_ns must be > 0 and fanout >= 1")
    point = Point(pt["corner"], float(pt["slew_ns"]), pt["fanout"], pt["kit_library"])
    pairs: dict[str, Pair] = {}
    for i, p in enumerate(data.get("pair", [])):
        where = f"{path.name}: pair {i + 1}"
        if not all(isinstance(p.get(k), str) for k in ("cell", "kit", "shape", "why")):
            raise CompareError(f"{where} needs cell, kit, shape and why")
        if p["cell"] in pairs:
            raise CompareError(f"{where}: cell {p['cell']} is paired twice")
        pins = []
        for q in p.get("pins", []):
            if not all(isinstance(q.get(k), str) for k in ("ours", "kit", "network", "place", "why")):
                raise CompareError(f"{where} ({p['cell']}): pin {q} needs ours, kit, network, place and why")
            if q["place"] == ROLE and q["network"] == "both":
                pins.append(PinPair(q["ours"], q["kit"], q["network"], q["place"], q["why"]))
                continue
            if q["network"] not in NETWORKS:
                raise CompareError(f"{where} ({p['cell']}): pin {q['ours']} network {q['network']!r} "
                                   f"is not one of {', '.join(NETWORKS)}")
            if q["place"] not in PLACES:
                raise CompareError(f"{where} ({p['cell']}): pin {q['ours']} place {q['place']!r} "
                                   f"is not one of {', '.join(PLACES)}")
            pins.append(PinPair(q["ours"], q["kit"], q["network"], q["place"], q["why"]))
        for side in ("ours", "kit"):
            names = [getattr(q, side) for q in pins]
            if len(set(names)) != len(names):
                raise CompareError(f"{where} ({p['cell']}): a pin of {side} is paired twice: {names}")
        outs = p.get("outputs", [])
        if not isinstance(outs, list) or not all(isinstance(o, dict) and isinstance(o.get("ours"), str)
                                                 and isinstance(o.get("kit"), str) for o in outs):
            raise CompareError(f"{where} ({p['cell']}): outputs must be a list of {{ ours, kit }}")
        pairs[p["cell"]] = Pair(p["cell"], p["kit"], p["shape"], p["why"], tuple(pins), point.kit_library,
                                tuple((o["ours"], o["kit"]) for o in outs))
    return point, pairs


@cache
def comparison() -> tuple[Point, dict[str, Pair]]:
    return read_compare(COMPARE)


def point() -> Point:
    return comparison()[0]


def pair_for(cell: Cell, pairs: dict[str, Pair] | None = None) -> Pair:
    pairs = comparison()[1] if pairs is None else pairs
    if cell.name not in pairs:
        raise CompareError(f"{COMPARE.name}: no [[pair]] for cell {cell.name}")
    pair = pairs[cell.name]
    ours = sorted(p.ours for p in pair.pins)
    if ours != sorted(cell.inputs):
        raise CompareError(f"{COMPARE.name}: pair {cell.name} pairs pins {ours}, the cell's inputs are "
                           f"{sorted(cell.inputs)}")
    outs = sorted(o for o, _ in pair.outputs) if pair.outputs else list(cell.outputs[:1])
    if len(cell.outputs) > 1 and outs != sorted(cell.outputs):
        raise CompareError(f"{COMPARE.name}: pair {cell.name} pairs outputs {outs}, the cell's outputs are "
                           f"{sorted(cell.outputs)}")
    return pair


def output_pairs(cell: Cell, pair: Pair, kit_lcell: dict) -> list[tuple[str, str]]:
    """(our output, kit output) pairs: as listed, or the one output of each."""
    return list(pair.outputs) or [(cell.output, _output_of(kit_lcell))]


def kit_liberty(corner: str) -> dict:
    return _kit_liberty(str(kit().hd_liberty(corner)))


@cache
def _kit_liberty(path: str) -> dict:
    return read_liberty(Path(path))


def kit_netlist() -> Path:
    return kit().hd / "spice" / f"{point().kit_library}.spice"


def check_pair(cell: Cell, pair: Pair, drive: int, kit_lib: dict,
               ours_net: Path | None = None, kit_net: Path | None = None) -> None:
    """Raise CompareError unless `pair` holds for `cell` at `drive`: the kit
    cell exists with exactly the paired inputs, our function is its function
    on each of our legal vectors, and every claimed place holds in both
    netlists (ours: the hand CDL; the kit's: its SPICE netlist)."""
    from .bench.figures import cell_from_liberty
    name = pair.kit_cell(drive)
    if name not in kit_lib["cells"]:
        raise CompareError(f"pair {cell.name}: kit cell {name} is not in the kit Liberty")
    theirs = cell_from_liberty(name, kit_lib["cells"][name])
    if sorted(theirs.inputs) != sorted(p.kit for p in pair.pins):
        raise CompareError(f"pair {cell.name}: pairs kit pins {sorted(p.kit for p in pair.pins)}, "
                           f"{name} has inputs {sorted(theirs.inputs)}")
    for v in cell.vectors():
        for o_ours, o_kit in output_pairs(cell, pair, kit_lib["cells"][name]):
            mine = cell.evaluate(v, o_ours)
            kits = theirs.evaluate({p.kit: v[p.ours] for p in pair.pins}, o_kit)
            if mine != kits:
                raise CompareError(f"pair {cell.name}: at {_vec(v)} {cell.lib_name(drive)} gives {o_ours}={mine}, "
                                   f"{name} gives {o_kit}={kits} under the pairing "
                                   + ", ".join(f"{p.ours}->{p.kit}" for p in pair.pins))
    ours_net = ours_net or CDL_DIR / f"{cell.lib_name(drive)}.cdl"
    kit_net = kit_net or kit_netlist()
    mine_devs = subckt_devices(ours_net, cell.lib_name(drive))
    kit_devs = subckt_devices(kit_net, name)
    out = _output_of(kit_lib["cells"][name])
    for p in pair.pins:
        if p.place == ROLE:
            if p.ours != p.kit:
                raise CompareError(f"pair {cell.name}: {p.ours}/{p.kit} is paired by role, which takes one name")
            continue
        a = place_of(mine_devs, p.ours, p.network, cell.output)
        b = place_of(kit_devs, p.kit, p.network, out)
        if a != p.place or b != p.place:
            raise CompareError(f"pair {cell.name}: {p.ours}/{p.kit} is claimed {p.place} in the {p.network}; "
                               f"{ours_net.name} has {p.ours} {a}, {kit_net.name} ({name}) has {p.kit} {b}")


def _output_of(lcell: dict) -> str:
    return next(p for p, d in lcell["pins"].items() if d.get("function"))


def _vec(v: dict) -> str:
    return " ".join(f"{k}={x}" for k, x in v.items())


# ---- netlists: devices, places, switch level ----------------------------------------

@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float     # um
    l: float

    @property
    def kind(self) -> str | None:
        m = self.model.lower()
        return "p" if "pfet" in m else "n" if "nfet" in m else None


_SUFFIX = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}


def _value(text: str) -> float:
    """A SPICE number; with the models' `.option scale=1u` a bare number is
    um and one with the suffix u is metres times 1e6 (the kit's 650000u)."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([unmp]?)", text.lower())
    if not m:
        raise CompareError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * _SUFFIX.get(m.group(2), 1.0)


def subckt_devices(path: Path, name: str) -> list[Mos]:
    """The transistors of `.subckt name` in `path` (a CDL or SPICE netlist)."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    inside, devs = False, []
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            inside = len(tok) > 1 and tok[1] == name
        elif head == ".ends":
            if inside:
                return devs
        elif inside and head[0] in "xm":
            params = dict(t.lower().split("=", 1) for t in tok[1:] if "=" in t)
            nodes = [t for t in tok[1:] if "=" not in t]
            if len(nodes) != 5:
                raise CompareError(f"{Path(path).name}: {name}: device line {line.strip()!r} is not d g s b model")
            devs.append(Mos(tok[0], *nodes[:4], nodes[4], _value(params.get("w", "0")), _value(params.get("l", "0"))))
    raise CompareError(f"{Path(path).name}: no .subckt {name}")


def place_of(devs: list[Mos], gate: str, network: str, output: str) -> str:
    """Where the devices gated by `gate` sit in `network`: alone (rail to
    output), output side / rail side (one end on the output / the rail, the
    other inside), inside, or mixed; "absent" if there are none."""
    kind, rail = NETWORKS[network]
    places = set()
    for d in devs:
        if d.gate != gate or d.kind != kind:
            continue
        ends = {d.drain, d.source}
        places.add("alone" if ends == {rail, output} else "output side" if output in ends
                   else "rail side" if rail in ends else "inside")
    return places.pop() if len(places) == 1 else "mixed" if places else "absent"


def conducts(devs: list[Mos], values: dict[str, int], kind: str, a: str, b: str) -> bool:
    """Switch level: do the on devices of `kind` join nodes a and b?"""
    parent: dict[str, str] = {}

    def root(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x

    for d in devs:
        if d.kind != kind:
            continue
        if d.gate not in values:
            raise CompareError(f"device {d.name} gate {d.gate} is not a cell input")
        if values[d.gate] == (1 if kind == "n" else 0):
            parent[root(d.drain)] = root(d.source)
    return root(a) == root(b)


def switch_table(devs: list[Mos], cell: Cell) -> list[tuple[dict, bool, bool]]:
    """Every input vector (legal or not): (vector, pull-up on, pull-down on)."""
    out = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        v = dict(zip(cell.inputs, bits))
        out.append((v, conducts(devs, v, "p", "VPWR", cell.output), conducts(devs, v, "n", "VGND", cell.output)))
    return out


# ---- Liberty figures at a point ----------------------------------------------------------

def bilinear(table: dict, x: float, y: float) -> float:
    """Interpolate (or extrapolate from the edge cell) as STA tools do."""
    xs, ys, v = table["index_1"], table["index_2"], table["values"]

    def cell_of(axis, val):
        return min(max(bisect_right(axis, val) - 1, 0), len(axis) - 2)

    i, j = cell_of(xs, x), cell_of(ys, y)
    tx = (x - xs[i]) / (xs[i + 1] - xs[i])
    ty = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - tx) * (1 - ty) * v[i][j] + tx * (1 - ty) * v[i + 1][j]
            + (1 - tx) * ty * v[i][j + 1] + tx * ty * v[i + 1][j + 1])


def arc_name(key: str, arc: dict) -> str:
    """An arc as the reports name it: "OUT<-PIN", and its sense where a pin
    has a group per sense (our `when`-split groups, the kit's twins)."""
    head, _, cond = key.partition(" when ")
    return f"{head} {arc.get('timing_sense')}" if cond else key


def _worst(lcell: dict, table: str, slew: float, load: float) -> float:
    return max(bilinear(a[table], slew, load) for a in lcell["timing"].values())


def _loads(lcell: dict, key: str, group: dict) -> int:
    """Loads the edges of power group `key` toggle: its output's, and each
    other output's whose groups for the same pin book one of its states on
    this output (our convention; the kit's Liberty books nothing)."""
    out, _, rest = key.partition("<-")
    pin, states = rest.split(" ")[0], set(group.get("states", []))
    return 1 + len({k.partition("<-")[0] for k, g in lcell["power"].items()
                    if k.partition("<-")[0] != out and k.partition("<-")[2].split(" ")[0] == pin
                    and any(g.get("booked", {}).get(w) == out for w in states)})


def _edge_energy(lcell: dict, vdd: float, slew: float, load: float) -> tuple:
    """(pin, pJ) per input: the worst of its power groups' input rise plus
    fall, internal energy and every load toggled, halved."""
    out: dict[str, float] = {}
    for k, p in lcell["power"].items():
        pin = k.partition("<-")[2].split(" ")[0]
        e = (bilinear(p["rise_power"], slew, load) + bilinear(p["fall_power"], slew, load)
             + _loads(lcell, k, p) * load * vdd * vdd) / 2
        out[pin] = max(out.get(pin, e), e)
    return tuple(out.items())


def _energy(lcell: dict, vdd: float, slew: float, load: float) -> float:
    """Energy of one output rise plus one fall, pJ: internal energy of the
    worst arc plus C V^2 of every load its edges toggle. Our cells book an
    edge's internal energy on the first output it toggles and say so in the
    other outputs' groups (`booked`): those outputs' loads switch too. The
    kit's Liberty does not say how it books, so its arcs count one load."""
    return max(bilinear(p["rise_power"], slew, load) + bilinear(p["fall_power"], slew, load)
               + _loads(lcell, k, p) * load * vdd * vdd for k, p in lcell["power"].items())


def fo4(kit_lcell: dict, fanout: int | None = None) -> tuple[str, float, float]:
    """(heaviest input pin, its capacitance, fanout x it): the FO4 load."""
    fanout = point().fanout if fanout is None else fanout
    caps = {p: d["capacitance"] for p, d in kit_lcell["pins"].items() if d.get("direction") == "input"}
    if not caps:
        raise CompareError("kit cell has no input pin capacitance")
    pin = max(sorted(caps), key=lambda p: caps[p])
    return pin, caps[pin], fanout * caps[pin]


def load_for(cell: Cell, drive: int) -> tuple[str, float]:
    """(kit cell, FO4 load pF) our cell at `drive` is compared at."""
    name = pair_for(cell).kit_cell(drive)
    lib = kit_liberty(point().corner)
    if name not in lib["cells"]:
        raise CompareError(f"{cell.lib_name(drive)}: the kit has no {name} to compare with")
    return name, fo4(lib["cells"][name])[2]


# ---- rows of the comparison ------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    group: str           # our cell (lib name) the row is compared for
    cell: str
    source: str          # LIBERTY or BENCH
    rise: float          # worst cell_rise, ns
    fall: float
    rise_tr: float       # worst rise_transition, ns
    fall_tr: float
    energy: float        # pJ
    leakage: float       # nW
    area: float          # um^2
    caps: tuple          # ((pin, pF), ...), the cell's input order
    arcs: tuple = ()     # ((arc, cell_rise, cell_fall, rise_transition, fall_transition), ...), ns
    edge_energy: tuple = ()   # ((input pin, pJ per input edge, every load it toggles included), ...)


def liberty_row(group: str, name: str, lib: dict, slew: float, load: float) -> Row:
    c = lib["cells"][name]
    vdd = lib["operating_conditions"]["voltage"]
    caps = tuple((p, d["capacitance"]) for p, d in c["pins"].items() if d.get("direction") == "input")
    arcs = tuple((arc_name(k, a), *(bilinear(a[t], slew, load) for t in TIMING)) for k, a in c["timing"].items())
    return Row(group, name, LIBERTY, _worst(c, "cell_rise", slew, load), _worst(c, "cell_fall", slew, load),
               _worst(c, "rise_transition", slew, load), _worst(c, "fall_transition", slew, load),
               _energy(c, vdd, slew, load), c["cell_leakage_power"], c["area"], caps, arcs,
               _edge_energy(c, vdd, slew, load))


def kit_cell_gds(name: str, folder: Path) -> Path:
    """The kit cell `name` (with its sub-cells) alone in a GDS of its own.

    Magic reads every cell of a GDS and warns of off-grid input in any of
    them (the kit's hd GDS has such cells, e.g. a2111oi_1); our wrapper fails
    on that warning, so the cell under test is read alone and only its own
    off-grid shapes can fail it."""
    import klayout.db as kdb
    from .stream import read_layout
    layout = read_layout(kit().hd_gds, "kit cell")
    if not layout.has_cell(name):
        raise ValueError(f"{name} is not in {kit().hd_gds}")
    opts = kdb.SaveLayoutOptions()
    opts.select_cell(layout.cell(name).cell_index())
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path), opts)
    return path


def bench_row(group: str, cell: Cell, name: str, net: Path, liberty: dict, layout: Path, load: float,
              workdir: Path) -> Row:
    """One cell simulated by the bench at the comparison point."""
    from .bench.check import report_probes, simulate_cell
    from .bench.figures import at_point, boundary_area
    pt = point()
    run = simulate_cell(cell, name, net, pt.corner, liberty, workdir,
                        extra=report_probes(cell, pt.slew, load), entries=False)
    f = at_point(cell, run, pt.slew, load)
    return Row(group, name, BENCH, f.worst_rise, f.worst_fall, f.worst_rise_transition, f.worst_fall_transition,
               f.energy, f.leakage, boundary_area(layout, name), tuple((p, f.caps[p]) for p in cell.inputs),
               tuple((k, *(a[t] for t in TIMING)) for k, a in f.arcs.items()),
               tuple((p, f.edge_energy[p]) for p in cell.inputs))


def bench_rows(cells: list[tuple[Cell, int]], libs: dict[str, Path], gds: Path, nets: dict[str, Path],
               out: Path, jobs: int = 1) -> list[Row]:
    """Our cells and their kit cells simulated by the bench at the comparison
    point, on their Magic R+C extractions (the kit's from the kit's GDS, for
    comparison only). Each kit cell is simulated once per load."""
    from .bench.figures import cell_from_liberty
    from .signoff import magic
    pt = point()
    ours_lib = read_liberty(libs[pt.corner])
    theirs_lib = kit_liberty(pt.corner)
    out = Path(out)
    jobs_list, kit_runs = [], {}
    for cell, d in cells:
        kit_name, load = load_for(cell, d)
        check_pair(cell, pair_for(cell), d, theirs_lib)
        name = cell.lib_name(d)
        jobs_list.append((name, (name, cell, name, nets[name], ours_lib, gds, load, out / pt.corner / name)))
        if (kit_name, load) not in kit_runs:
            kit_runs[(kit_name, load)] = name
    kit_nets = {}
    for kit_name in sorted({k for k, _ in kit_runs}):
        folder = out / "pex" / kit_name
        kit_nets[kit_name] = (magic.extract_rc(kit_cell_gds(kit_name, folder), kit_name, folder),
                              folder / f"{kit_name}.gds")
    for (kit_name, load), group in kit_runs.items():
        c = cell_from_liberty(kit_name, theirs_lib["cells"][kit_name])
        net, layout = kit_nets[kit_name]
        jobs_list.append((group, (group, c, kit_name, net, theirs_lib, layout, load, out / pt.corner / kit_name)))
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        rows = list(pool.map(lambda j: bench_row(*j[1]), jobs_list))
    # a kit cell shared by two of our cells at the same load: one run, a row in each group
    done = {(r.group, r.cell): r for r in rows}
    for cell, d in cells:
        kit_name, load = load_for(cell, d)
        src = done[(kit_runs[(kit_name, load)], kit_name)]
        done.setdefault((cell.lib_name(d), kit_name), Row(cell.lib_name(d), *_fields(src)[1:], src.arcs,
                                                                     src.edge_energy))
    return list(done.values())


def _fields(r: Row) -> tuple:
    return (r.group, r.cell, r.source, r.rise, r.fall, r.rise_tr, r.fall_tr, r.energy, r.leakage, r.area, r.caps)


# ---- the comparison report ------------------------------------------------------------

ROW_HEAD = ("| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns"
            " | energy rise+fall pJ | leakage nW | area um^2 |")


def _fmt_row(r: Row) -> str:
    return (f"| {r.cell} | {r.source} | {r.rise:.4f} | {r.fall:.4f} | {r.rise_tr:.4f} | {r.fall_tr:.4f} | "
            f"{r.energy:.5f} | {r.leakage:.4g} | {r.area:.4f} |")


def compare_kit(cells: list[tuple[Cell, int]], libs: dict[str, Path], bench: list[Row]) -> str:
    """Every cell and drive beside its kit cell at the comparison point: each
    by its Liberty and by the bench; `bench` holds the bench rows (from
    bench_rows)."""
    pt = point()
    ours_lib = read_liberty(libs[pt.corner])
    theirs_lib = kit_liberty(pt.corner)
    sims = {(r.group, r.cell): r for r in bench if r.source == BENCH}
    lines = ["# OVIS cells beside the kit's cells of the same shape and drive", "",
             f"Point of comparison: corner {pt.corner}, input slew {pt.slew:g} ns (the Liberty slew index: 20%-80%"
             " in both libraries, slew_derate_from_library 1), load = the kit cell's FO4 load:"
             f" {pt.fanout} x the largest `capacitance` among the kit cell's input pins in the kit's {pt.corner}"
             " Liberty, for each kit drive. Our cell at drive d is compared at the load of the kit cell at drive d.",
             "", "Each cell twice:",
             f"- **{LIBERTY}**: the figure its Liberty gives at that point (bilinear lookup). Ours is"
             " characterized by OVIS with ngspice on the cell's Magic R+C extraction; the kit's are as shipped.",
             f"- **{BENCH}**: the independent bench (`ovis.bench`) simulating the cell's Magic R+C extraction"
             " (`ovis.signoff.magic.extract_rc`, one recipe for all). The kit cells are extracted from a GDS of"
             " their own cut from the kit's GDS, for this comparison only; nothing of their layout is used in ours."
             " Compare like with like: bench with bench.",
             "",
             "Worst: the slowest arc and sensitizing state (legal vectors only). Energy: internal energy of an"
             " output rise plus a fall on the worst arc, plus the load's C*VDD^2. Leakage: the Liberty's"
             " cell_leakage_power; the bench's is the average over the legal input states. Area: the Liberty's;"
             " the cell boundary in the GDS for the bench rows. Pin capacitance: the Liberty's `capacitance`;"
             " the bench's is the charge the input's driver pushes in over an edge / VDD, mean of the rising and"
             " falling edge, at the comparison point, worst sensitizing state.",
             "Reported, not passed or failed.", "",
             "## Pairs", "",
             "| our cell | kit cell | shape | why |", "| --- | --- | --- | --- |"]
    seen_pairs = []
    for cell, _ in cells:
        if cell.name not in seen_pairs:
            seen_pairs.append(cell.name)
    for name in seen_pairs:
        p = pair_for(load(name))
        drives = [d for c, d in cells if c.name == name]
        lines.append(f"| {', '.join(load(name).lib_name(d) for d in drives)} | "
                     f"{', '.join(p.kit_cell(d) for d in drives)} | {p.shape} | {p.why} |")
    lines += ["", "| our cell | our pin | kit pin | network | place in both | why |",
              "| --- | --- | --- | --- | --- | --- |"]
    for name in seen_pairs:
        for q in pair_for(load(name)).pins:
            lines.append(f"| {name} | {q.ours} | {q.kit} | {q.network} | {q.place} | {q.why} |")
    lines += ["", "The pairing makes our function the kit cell's on each of our legal vectors, and each place holds"
              " in our hand CDL and in the kit's SPICE netlist at every drive (checked when the report is made).",
              "", "## FO4 loads", "",
              "| kit cell | input pin capacitance pF | largest | FO4 load pF |", "| --- | --- | --- | --- |"]
    kit_names = []
    for cell, d in cells:
        k = pair_for(cell).kit_cell(d)
        if k not in kit_names:
            kit_names.append(k)
    for k in kit_names:
        lc = theirs_lib["cells"][k]
        pin, cap, fo = fo4(lc)
        pins = ", ".join(f"{p} {d['capacitance']:.6f}" for p, d in lc["pins"].items() if d.get("direction") == "input")
        lines.append(f"| {k} | {pins} | {pin} | {fo:.6f} |")
    lines += ["", "## Figures", ""]
    for cell, d in cells:
        ours = cell.lib_name(d)
        pair = pair_for(cell)
        check_pair(cell, pair, d, theirs_lib)
        kit_name, fo = load_for(cell, d)
        lines += [f"### {ours} beside {kit_name}", "",
                  f"Load {fo:.6f} pF (FO4 of {kit_name}), input slew {pt.slew:g} ns, {pt.corner}.", "",
                  ROW_HEAD, "| --- " * 9 + "|"]
        rows = []
        for name, lib in ((ours, ours_lib), (kit_name, theirs_lib)):
            if name not in lib["cells"]:
                raise KeyError(f"{name} is not in the {pt.corner} Liberty")
            if (ours, name) not in sims:
                raise KeyError(f"no bench figures for {name} beside {ours}")
            rows += [liberty_row(ours, name, lib, pt.slew, fo), sims[(ours, name)]]
        lines += [_fmt_row(r) for r in rows]
        lines += ["", "| pin (ours / kit) | " + " | ".join(f"{r.cell} {r.source} pF" for r in rows) + " |",
                  "| --- " * 5 + "|"]
        for q in pair.pins:
            vals = [dict(r.caps)[q.ours if r.cell == ours else q.kit] for r in rows]
            lines.append(f"| {q.ours} / {q.kit} | " + " | ".join(f"{v:.6f}" for v in vals) + " |")
        if len(cell.outputs) > 1:
            lines += _arc_tables(ours, pair, rows)
        lines.append("")
    lines += ["Notes: OVIS cells are 16 tracks (5.44 um) tall and use pfet_01v8; the kit's hd cells use"
              " pfet_01v8_hvt, which leaks far less. The kit's Liberty is not SPICE on the kit's own layout with"
              " the kit's current models: on the same bench the kit cells simulate slower than their Liberty"
              " says, most on rising outputs.", ""]
    return "\n".join(lines)


def _arc_tables(ours: str, pair: Pair, rows: list[Row]) -> list[str]:
    """For a cell of several outputs: every arc's timing, and each input's
    energy per edge, in all four rows' sources."""
    out = ["", "Every arc (a pin whose arc to an output is positive unate in some side states and negative in"
           " others has one per sense), worst over its sensitizing states:", "",
           "| arc | cell | source | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |",
           "| --- " * 7 + "|"]
    arcs = [dict((a[0], a[1:]) for a in r.arcs) for r in rows]
    for name in sorted(arcs[0]):
        for r, a in zip(rows, arcs):
            if name not in a:
                raise CompareError(f"{r.cell} ({r.source}) has no arc {name} beside {ours}")
            out.append(f"| {name} | {r.cell} | {r.source} | " + " | ".join(f"{v:.4f}" for v in a[name]) + " |")
    out += ["", "Energy per input edge (pJ): all the supply gives over an input rise and fall, internal energy and"
            " every load the edges toggle, halved; the worst side state. The kit's Liberty does not say how it"
            " shares an edge that toggles both outputs between them, so its figure counts one load.", "",
            "| energy per input edge, pin (ours / kit) | " + " | ".join(f"{r.cell} {r.source} pJ" for r in rows)
            + " |", "| --- " * 5 + "|"]
    for q in pair.pins:
        vals = [dict(r.edge_energy)[q.ours if r.cell == ours else q.kit] for r in rows]
        out.append(f"| energy {q.ours} / {q.kit} | " + " | ".join(f"{v:.5f}" for v in vals) + " |")
    return out


_ROW = re.compile(r"^\| (\S+) \| (" + LIBERTY + "|" + BENCH + r") \|((?: \S+ \|){7})$")
_CAP = re.compile(r"^\| (\w+) / (\w+) \|((?: \S+ \|){4})$")
_GROUP = re.compile(r"^### (\S+) beside (\S+)$")
_ARC = re.compile(r"^\| (\w+<-\w+(?: \w+_unate)?) \| (\S+) \| (" + LIBERTY + "|" + BENCH + r") \|((?: \S+ \|){4})$")
_EDGE = re.compile(r"^\| energy (\w+) / (\w+) \|((?: \S+ \|){4})$")


def read_rows(text: str) -> list[Row]:
    """The rows of a compare_kit report, back as rows (pin capacitances, and
    for a cell of several outputs its arcs and energies per input edge, too)."""
    rows: list[Row] = []
    group, caps, arcs, energy = None, {}, {}, {}
    for line in text.splitlines():
        if m := _GROUP.match(line):
            group = m.group(1)
            continue
        if group is None:
            continue
        mine = [r for r in rows if r.group == group]
        if m := _ROW.match(line):
            nums = [float(x) for x in m.group(3).strip(" |").split(" | ")]
            rows.append(Row(group, m.group(1), m.group(2), *nums, ()))
        elif m := _CAP.match(line):
            vals = [float(x) for x in m.group(3).strip(" |").split(" | ")]
            for r, v in zip(mine, vals):
                pin = m.group(1) if r.cell == group else m.group(2)
                caps.setdefault((group, r.cell, r.source), []).append((pin, v))
        elif m := _ARC.match(line):
            arcs.setdefault((group, m.group(2), m.group(3)), []).append(
                (m.group(1), *(float(x) for x in m.group(4).strip(" |").split(" | "))))
        elif m := _EDGE.match(line):
            vals = [float(x) for x in m.group(3).strip(" |").split(" | ")]
            for r, v in zip(mine, vals):
                pin = m.group(1) if r.cell == group else m.group(2)
                energy.setdefault((group, r.cell, r.source), []).append((pin, v))
    return [Row(*_fields(r)[:-1], tuple(caps.get(k, ())), tuple(arcs.get(k, ())), tuple(energy.get(k, ())))
            for r in rows for k in [(r.group, r.cell, r.source)]]


# ---- the datasheet -----------------------------------------------------------------------

def _model_line(cell: Cell, drives: tuple[int, ...], verilog: Path) -> str:
    """What the Verilog model gives on the never-happening vectors, read back
    from it (Icarus Verilog on every input vector of every drive), never
    assumed: a model that gives anything but X there, or other than the
    function elsewhere, is an error naming the drive and the vector."""
    import tempfile
    from .signoff.vectors import model_findings
    bad, applied = [], 0
    with tempfile.TemporaryDirectory(prefix="ovis_model_") as tmp:
        for d in drives:
            n, found = model_findings(cell, d, verilog, Path(tmp) / str(d))
            applied += n
            bad += found
    if bad:
        raise CompareError(f"{cell.name}: the Verilog model {Path(verilog).name} is not X on the never-happening"
                           f" vectors or not the function elsewhere: {len(bad)} vector(s), first {bad[0]}")
    outs = ", ".join(cell.outputs)
    return (f"the Verilog model gives X on {outs} for each of them at every drive (Icarus Verilog on the model,"
            f" all {applied // len(drives)} input vectors of each drive)")


def _logic_facts(cell: Cell, drives: tuple[int, ...], libs: dict[str, Path], verilog: Path) -> list[str]:
    """What the cell's logic is, derived: never-happening inputs and what
    they would do (switch level on the hand CDL) and what the Verilog model
    gives for them (simulated), completeness, equality with the library's
    other cells on their legal vectors, the kit shape."""
    pair = pair_for(cell)
    for d in drives:
        check_pair(cell, pair, d, kit_liberty(point().corner))
    n = 2 ** len(cell.inputs)
    legal = cell.vectors()
    lines = []
    devs = {d: subckt_devices(CDL_DIR / f"{cell.lib_name(d)}.cdl", cell.lib_name(d)) for d in drives}
    table = {d: switch_table(devs[d], cell) for d in drives} if len(cell.stages) == 1 else {}
    cdls = ", ".join(f"cdl/{cell.lib_name(d)}.cdl" for d in drives)
    if cell.never:
        bad = [v for v in (dict(zip(cell.inputs, b)) for b in itertools.product((0, 1), repeat=len(cell.inputs)))
               if not cell.legal(v)]
        both = all(up and down for d in drives for v, up, down in table[d] if not cell.legal(v))
        what = ("with such an input both networks conduct" if both else
                "such an input leaves the networks as listed: " + "; ".join(
                    f"{_vec(v)}: pull-up {'on' if up else 'off'}, pull-down {'on' if down else 'off'}"
                    for v, up, down in table[drives[0]] if not cell.legal(v)))
        lines.append("- **Inputs that never happen:** " + ", ".join(f"`{x}`" for x in cell.never)
                     + f" ({', '.join(_vec(v) for v in bad)}: {len(bad)} of {n} vectors). The cell relies on it:"
                     f" {what} (switch level on {cdls}). Test vectors exclude it, {_model_line(cell, drives, verilog)}, and"
                     f" the Liberty holds leakage for {_leakage_states(cell, drives, libs)} of {n} input states.")
        lines.append(_dont_use_line(cell, drives, libs))
    elif len(cell.stages) > 1:
        # gates on inner nodes: no switch table of the CDL's inputs alone
        states = _leakage_states(cell, drives, libs)
        funcs = ", ".join(f"`{o} = {e}`" for o, e in cell.functions)
        lines.append(f"- **No input is excluded:** on all {n} input vectors each of its {len(cell.stages)} stages has"
                     f" exactly one network conducting and the cell gives {funcs} (switch level on the description,"
                     f" stage by stage, when it is read; {cdls} match the description device by device), so its"
                     f" Verilog model and Liberty need no exclusion (the Liberty holds leakage for {states} of {n}"
                     " input states).")
    else:
        ok = all(up != down and int(up) == cell.evaluate(v) for d in drives for v, up, down in table[d])
        if not ok:
            raise CompareError(f"{cell.name}: excludes no input, yet its CDL does not compute {cell.function}"
                               " with exactly one network on at every vector")
        states = _leakage_states(cell, drives, libs)
        lines.append(f"- **No input is excluded:** on all {n} input vectors exactly one network conducts and Y is"
                     f" `{cell.function}` (switch level on {cdls}), so its Verilog model and Liberty need no"
                     f" exclusion (the Liberty holds leakage for {states} of {n} input states).")
    for other in all_cells():
        if other.name == cell.name or not other.inputs or not other.never or other.output is None:
            continue
        if sorted(other.inputs) != sorted(cell.inputs) or other.output != cell.output:
            continue
        theirs = other.vectors()
        if all(cell.evaluate(v) == other.evaluate(v) for v in theirs):
            lines.append(f"- **Equals {PREFIX}_{other.name} on its legal vectors:** on the"
                         f" {len(theirs)} vectors where {', '.join(f'`{x}`' for x in other.never)} does not hold,"
                         f" it computes the same {cell.output} as {PREFIX}_{other.name} (`{other.function}`).")
    kit_cell = kit_liberty(point().corner)["cells"][pair.kit_cell(drives[0])]
    outs = output_pairs(cell, pair, kit_cell)
    head = f"A complete {pair.shape}" if len(legal) == n else f"{pair.shape} on its legal vectors"
    span = f"all {n}" if len(legal) == n else f"its {len(legal)} legal"
    funcs = ", ".join(f"`{k} = {kit_cell['pins'][k]['function']}`" for _, k in outs)
    lines.append(f"- **{head}:** on {span} vectors it computes the kit's {pair.kit} function"
                 f"{'s' if len(outs) > 1 else ''} {funcs} with pins "
                 + ", ".join(f"{q.ours} -> {q.kit}" for q in pair.pins)
                 + ("" if len(outs) == 1 else ", " + ", ".join(f"{a} -> {b}" for a, b in outs)) + ".")
    return lines


def _dont_use_line(cell: Cell, drives: tuple[int, ...], libs: dict[str, Path]) -> str:
    """What the Liberty files say about synthesis using the cell (read back, not assumed)."""
    read = {c: read_liberty(p)["cells"] for c, p in libs.items()}
    marked = {(c, d): read[c][cell.lib_name(d)].get("dont_use", False) for c in libs for d in drives}
    if not all(marked.values()):
        raise CompareError(f"{cell.name}: has never-happening inputs but no dont_use in "
                           + ", ".join(f"{cell.lib_name(d)} at {c}" for (c, d), v in marked.items() if not v))
    return ("- **Not for synthesis:** every drive carries `dont_use : true` in the Liberty at "
            f"{', '.join(libs)}. A synthesis tool reads only the function and would use the cell wherever it"
            " fits, including where the inputs above occur and both networks short the supplies; place it by hand"
            " where they cannot occur (as in a carry-select network).")


def _leakage_states(cell: Cell, drives: tuple[int, ...], libs: dict[str, Path]) -> int:
    """How many input states every drive's Liberty holds leakage for, at every corner."""
    counts = {len(read_liberty(p)["cells"][cell.lib_name(d)].get("leakage", {})) for p in libs.values() for d in drives}
    if len(counts) != 1:
        raise CompareError(f"{cell.name}: its Liberty files hold leakage for {sorted(counts)} states across drives"
                           " and corners")
    return counts.pop()


def datasheet(name: str, libs: dict[str, Path], verilog: Path) -> str:
    """The datasheet of cell `name`, all its drives, every corner in `libs`:
    figures from our Liberty at the point of the kit comparison; what the
    Verilog model `verilog` gives on never-happening inputs, simulated."""
    cell = load(name)
    pt = point()
    drives = cell.drives
    lines = [f"# {name} — datasheet ({', '.join(cell.lib_name(d) for d in drives)})", "", cell.doc, "",
             "Function: " + ", ".join(f"`{o} = {e}`" for o, e in cell.functions), "", "## Logic", ""]
    lines += _logic_facts(cell, drives, libs, verilog)
    lines += ["", "## Devices", "",
              "From the hand-written schematics (cdl/), W and L in um.", ""]
    for d in drives:
        devs = subckt_devices(CDL_DIR / f"{cell.lib_name(d)}.cdl", cell.lib_name(d))
        lines += [f"### {cell.lib_name(d)}", "", "| device | model | gate | drain | source | W | L |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        lines += [f"| {m.name} | {m.model} | {m.gate} | {m.drain} | {m.source} | {m.w:g} | {m.l:g} |" for m in devs]
        lines.append("")
    lines += ["## Figures", "",
              f"From our Liberty at input slew {pt.slew:g} ns and, for each drive, the load of the kit comparison"
              f" (reports/compare_kit.md): the FO4 load of the kit cell of that drive ({pt.fanout} x the largest"
              f" `capacitance` of its input pins, kit {pt.corner} Liberty), the same load at every corner."
              " Leakage: cell_leakage_power, the average over the legal input states. Energy: internal energy of"
              " an output rise plus a fall on the worst arc, plus the load's C*VDD^2.", ""]
    for d in drives:
        kit_name, fo = load_for(cell, d)
        ours = cell.lib_name(d)
        for corner, path in libs.items():
            lib = read_liberty(path)
            c = lib["cells"][ours]
            vdd = lib["operating_conditions"]["voltage"]
            worst = [_worst(c, t, pt.slew, fo) for t in ("cell_rise", "cell_fall", "rise_transition",
                                                          "fall_transition")]
            lines += [f"### {ours} at {corner}", "",
                      f"Load {fo:.6f} pF (FO4 of {kit_name}). Area {c['area']:.4f} um^2, leakage"
                      f" {c['cell_leakage_power']:.4g} nW, energy per output rise + fall"
                      f" {_energy(c, vdd, pt.slew, fo):.5f} pJ.", "",
                      "Worst over the arcs: cell_rise {:.4f} ns, cell_fall {:.4f} ns, rise_transition {:.4f} ns,"
                      " fall_transition {:.4f} ns.".format(*worst), "",
                      "| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |",
                      "| --- | --- | --- | --- | --- |"]
            for k, a in sorted(c["timing"].items(), key=lambda t: arc_name(*t)):
                lines.append(f"| {arc_name(k, a)} | " + " | ".join(f"{bilinear(a[t], pt.slew, fo):.4f}" for t in
                                                      ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
                             + " |")
            lines += ["", "| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |",
                      "| --- | --- | --- | --- | --- |"]
            for p in cell.inputs:
                q = c["pins"][p]
                at = q.get("capacitance_at")
                where = (f"slew {at['slew']:g} ns, load {at['load']:g} pF, {at['when'] or 'no side input'}"
                         if at else "not stated")
                lines.append(f"| {p} | {q['capacitance']:.6f} | {q['rise_capacitance']:.6f} |"
                             f" {q['fall_capacitance']:.6f} | {where} |")
            lines.append("")
    return "\n".join(lines)
