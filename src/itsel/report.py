"""`itsel report`: what the build tree holds, and its figures beside the kit's.

    report(build_root)                         gates and figures of each built cell
    report_against(build_root, kit, names, run_root, jobs)
                                               each built storage cell beside each named kit
                                               cell at each corner (itsel.compare)
    readme_table(build_root, kit)              the README's table: each built storage cell
                                               beside the kit cell of its kind (targets.json)
    write_readme_table(readme, table)          put it between the README's markers
    gap_rows(build_root, kit)                  the targets of targets.json not met by the build,
                                               then the kit-reproduction rows (itsel.kitcheck)
    gaps_text(build_root, kit)                 GAPS.md, written from those rows and the
                                               release-1 items missing (targets.json release, itsel.release)

Every timing/capacitance/energy/leakage figure is itsel.char.anchor_figures of
a Liberty cell, ours and the kit's alike; the kit's Qcrit is ITSEL's upset
bench on the kit cell extracted from the kit's GDS (itsel.kitfigures).
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from . import compare as cmp
from . import corners as corners_mod
from . import qcritfigures as qf
from .cells import get_cell, get_kit_cell
from .errors import ItselError


def load_summaries(build_root: Path) -> dict[str, dict]:
    """Every build/<name>/summary.json (cells, the block, kitcheck); one that is
    not readable JSON raises, naming the file (never skipped)."""
    out = {}
    for p in sorted(Path(build_root).glob("*/summary.json")):
        try:
            out[p.parent.name] = json.loads(p.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
            raise ItselError(f"report: {p} is not readable JSON ({e})") from e
        if not isinstance(out[p.parent.name], dict):
            raise ItselError(f"report: {p} is not a summary (not a JSON object)")
    if not out:
        raise ItselError(f"nothing built under {build_root}: run `itsel build CELL` first")
    return out


def _brief_figures(figs: dict) -> str:
    parts = []
    for k, v in figs.items():
        if k == "upset" and isinstance(v, dict):
            parts.append("upset at " + "/".join(corners_mod.short(c) for c in v))
        elif not isinstance(v, dict):
            parts.append(f"{k}={v}")
        else:
            parts.append(f"{k}={json.dumps(v)}")
    return ", ".join(parts)


def report(build_root: Path) -> str:
    lines = []
    for name, s in load_summaries(build_root).items():
        if "status" in s:
            status = s["status"]
        elif "ok" in s:  # the block
            status = "pass" if s["ok"] else "fail"
        elif isinstance(s.get("cells"), dict):  # kitcheck: every kit cell's record, crashed or not
            bad = [c for c, r in s["cells"].items() if not isinstance(r, dict) or r.get("error")]
            status = "pass" if not bad else "fail (crashed: " + ", ".join(bad) + ")"
        else:
            raise ItselError(f"report: {build_root}/{name}/summary.json has no status, ok or cells")
        lines.append(f"{name}: {status}" + (f" (failed gate {s['failed_gate']})" if s.get("failed_gate") else ""))
        if "generator" in s:
            lc = s.get("lclayout", {})
            lines.append(f"  drawn by {s['generator']}; lclayout: "
                         + ("not run: " + lc.get("reason", "") if not lc.get("ran") else
                            (("routed" if lc.get("routed") else f"placed ({lc.get('mode', '')})")
                             if lc.get("ok") else f"failed ({lc.get('failure')})")
                            + "".join(f", {g} {'ok' if v['ok'] else 'FAIL'}" for g, v in lc.get("gates", {}).items())
                            + ("" if lc.get("used") else ", not used")))
        gates = s.get("gates", [])
        if isinstance(gates, dict):  # the block: gate -> passed
            gates = [{"gate": k, "ok": v} for k, v in gates.items()]
        for g in gates:
            lines.append(f"  {g['gate']:<24} {'ok' if g['ok'] else 'FAIL':<5} {g.get('brief', '')}")
        sta = s.get("sta", {})
        for c, v in (sta.get("corners") or {}).items() if isinstance(sta, dict) else []:
            lines.append(f"  sta {c}: {v}")
        figs = s.get("figures", {})
        if figs:
            lines.append("  figures: " + _brief_figures(figs))
        ds = s.get("paths", {}).get("datasheet")
        if ds:
            lines.append(f"  datasheet: {ds}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# one ITSEL cell beside one kit cell
# ---------------------------------------------------------------------------
def anchor_text() -> str:
    from .char.plan import ANCHOR_LOAD, ANCHOR_SLEW

    return (f"the kit's anchor point (input slew {ANCHOR_SLEW} ns, load "
            f"{ANCHOR_LOAD * 1000:g} fF; constraints with both slews {ANCHOR_SLEW} ns)")


def anchor_short() -> str:
    from .char.plan import ANCHOR_LOAD, ANCHOR_SLEW

    return f"the kit anchor ({ANCHOR_SLEW} ns, {ANCHOR_LOAD * 1000:g} fF)"


def pair_table(ours: cmp.Side, kit: cmp.Side, corners=None) -> list[str]:
    """One markdown table: timing/power rows at every corner, then the upset
    rows (hold, pair, window Qcrit, each its own row) at the upset corners."""
    cs = list(corners if corners is not None else corners_mod.names())
    sides = [ours, kit]
    return cmp.table(sides, cmp.timing_rows(sides, cs) + cmp.upset_rows(sides, cs), cs)


def pair_notes(ours: cmp.Side, kit: cmp.Side) -> list[str]:
    up = ", ".join(corners_mod.short(c) for c in corners_mod.upset_names())
    notes = [f"Timing, capacitance, energy and leakage: the Liberty files at {anchor_text()}, "
             f"ours from build/{ours.name}/, the kit's from its own Liberty; energy per output "
             f"toggle is the mean of the rising and falling internal energy plus the load's "
             f"C*VDD^2/2.",
             f"Upset ({up}): ours from the build's upset bench on the extracted cell; "
             f"{kit.name} from the same bench on the kit cell extracted the same way from the "
             f"kit's GDS. Qcrit of one node in hold, of two nodes struck together, and of one "
             f"node while the latch closes are different measurements and stay in separate rows."]
    rn = cmp.role_note(ours.spec, kit.spec)
    if rn:
        notes.append(f"Pins by role: {rn}.")
    return notes


def report_against(build_root: Path, kit, kit_names, run_root: Path | None = None, jobs: int = 1,
                   compute: bool = True) -> str:
    """Each ITSEL storage cell built under ``build_root`` beside each named kit
    cell (a comma-separated string or a list) at each corner.  An unknown kit
    cell is an error before anything is simulated; the kit cells' upset
    figures are computed once and cached under <build>/kit/."""
    from .kitfigures import kit_upsets

    names = [n.strip() for n in (kit_names.split(",") if isinstance(kit_names, str) else kit_names)]
    names = [n for n in names if n]
    if not names:
        raise ItselError("--against needs kit cell names, e.g. --against NAME1,NAME2")
    kspecs = [get_kit_cell(n, kit) for n in names]  # unknown name: error here, before any run
    built = cmp.built_cells(build_root)
    if not built:
        raise ItselError(f"no storage cell built (status pass) under {build_root}: run `itsel build CELL`")
    corners = corners_mod.names()
    ours = [cmp.our_side(build_root, n, corners) for n in built]
    kits = []
    for ks in kspecs:
        up = kit_upsets(kit, ks, corners_mod.upset_names(), build_root,
                        run_root=Path(run_root) / ks.name if run_root is not None else None,
                        jobs=jobs, compute=compute)
        kits.append(cmp.kit_side(kit, ks, corners, up))
    lines = []
    for o in ours:
        for k in kits:
            lines += [f"## {o.name} beside {k.name}", ""] + pair_table(o, k, corners) + [""]
            lines += pair_notes(o, k) + [""]
    return "\n".join(lines).rstrip() + "\n"


# ---------------------------------------------------------------------------
# the README's figures table, from the build (so the README cannot drift)
# ---------------------------------------------------------------------------
TABLE_BEGIN = "<!-- figures: begin (itsel report --readme-table) -->"
TABLE_END = "<!-- figures: end -->"


def readme_table(build_root: Path, kit, run_root: Path | None = None, jobs: int = 1,
                 compute: bool = True, targets: dict | None = None) -> str:
    """Each built storage cell beside the kit cell of its kind (targets.json
    compare_with) at each corner, hold, pair and closing-edge Qcrit side by side."""
    from .kitfigures import compare_with, kit_upsets

    built = cmp.built_cells(build_root)
    if not built:
        raise ItselError(f"no storage cell built (status pass) under {build_root}: run `itsel build CELL`")
    corners = corners_mod.names()
    out: list[str] = []
    kits: dict[str, cmp.Side] = {}
    sides = {n: cmp.our_side(build_root, n, corners) for n in built}
    for n in built:
        o = sides[n]
        kname = compare_with(o.spec.kind, targets)
        if kname not in kits:
            ks = get_kit_cell(kname, kit)
            up = kit_upsets(kit, ks, corners_mod.upset_names(), build_root,
                            run_root=Path(run_root) / kname if run_root is not None else None,
                            jobs=jobs, compute=compute)
            kits[kname] = cmp.kit_side(kit, ks, corners, up)
        if out:
            out.append("")
        out += pair_table(o, kits[kname], corners)
    # each hardened cell beside the unhardened reference of its kind built beside it (cell.json
    # hardened false), the same figures of both builds
    for n in built:
        if not sides[n].spec.hardened:
            continue
        for r in built:
            if sides[r].spec.kind == sides[n].spec.kind and not sides[r].spec.hardened:
                out += ["", *pair_table(sides[n], sides[r], corners)]
    return "\n".join(out)


def chain_table(build_root: Path, targets: dict | None = None) -> str:
    """The README's toggle-rate table: every chain of targets.json's chains
    section (cells x corners, its stage count) from its record
    (build/chain/<cell>_<corner>_<N>/chain.json, `itsel chain`), each cell's
    rate beside the anchor's (the section's last cell, the kit's flip-flop) at
    the same corner.  A record missing is an error naming the command that
    makes it."""
    from .kitfigures import load_targets

    d = (targets if targets is not None else load_targets()).get("chains")
    if not isinstance(d, dict) or not d.get("cells") or not d.get("corners") or not isinstance(d.get("stages"), int):
        raise ItselError("targets.json: no chains section (cells, corners, stages)")
    cells, crn, n = d["cells"], d["corners"], d["stages"]
    anchor = cells[-1]
    rates = {}
    for c in cells:
        for k in crn:
            rec = read_chain_record(build_root, c, k, n)
            if rec is None:
                raise ItselError(f"no chain record {chain_record_path(Path(build_root.name), c, k, n)}: run "
                                 f"`itsel chain {c} --stages {n} --corner {corners_mod.short(k)}`")
            rates[(c, k)] = (float(rec["rate_mhz"]), rec["bracket_ps"]["pass"], rec["bracket_ps"]["fail"])
    head = "| cell | " + " | ".join(f"{corners_mod.short(k)}: rate (MHz) | period, passes / fails (ps) | "
                                    f"x {anchor}" for k in crn) + " |"
    out = [head, "|---|" + "---:|---|---:|" * len(crn)]
    for c in cells:
        row = [c]
        for k in crn:
            v, p, f = rates[(c, k)]
            row += [f"{v:.0f}", f"{p:.1f} / {f:.1f}", f"{v / rates[(anchor, k)][0]:.2f}"]
        out.append("| " + " | ".join(row) + " |")
    return "\n".join(out)


CHAIN_BEGIN = "<!-- chains: begin (itsel report --chain-table) -->"
CHAIN_END = "<!-- chains: end -->"


def write_readme_table(readme: Path, table: str, begin: str | None = None, end: str | None = None) -> bool:
    """Replace the text between the README's figure markers (or ``begin`` /
    ``end``); True if it changed."""
    readme = Path(readme)
    text = readme.read_text()
    b, e = begin or TABLE_BEGIN, end or TABLE_END
    if b not in text or e not in text.split(b, 1)[1]:
        raise ItselError(f"{readme}: no figure markers ({b} ... {e})")
    head, rest = text.split(b, 1)
    tail = rest.split(e, 1)[1]
    new = f"{head}{b}\n{table.strip()}\n{e}{tail}"
    if new == text:
        return False
    readme.write_text(new)
    return True


# ---------------------------------------------------------------------------
# GAPS: the targets of targets.json the build does not meet
# ---------------------------------------------------------------------------
KEY_LABELS = {
    "clk_q_rise_ns": "{clk}->{q} delay, {q} rising", "clk_q_fall_ns": "{clk}->{q} delay, {q} falling",
    "clk_q_rise_tran_ns": "{clk}->{q} transition, {q} rising",
    "clk_q_fall_tran_ns": "{clk}->{q} transition, {q} falling",
    "d_q_rise_ns": "{d}->{q} delay, {q} rising", "d_q_fall_ns": "{d}->{q} delay, {q} falling",
    "setup_rise_ns": "setup, {d} rising", "setup_fall_ns": "setup, {d} falling",
    "hold_rise_ns": "hold, {d} rising", "hold_fall_ns": "hold, {d} falling",
    "recovery_ns": "recovery of {clr}", "removal_ns": "removal of {clr}", "clear_q_ns": "{clr}->{q} delay",
    "mpw_high_ns": "minimum {clk} high pulse", "mpw_low_ns": "minimum {clk} low pulse",
    "energy_toggle_fJ": "energy per output toggle", "leakage_pW": "leakage", "cap_fF": "{pin} pin capacitance",
    "area_um2": "area",
    "toggle_rate_mhz": "toggle rate of an 8-stage chain (itsel chain)",
    **qf.UPSET_LABELS,
}
CHAIN_STAGES = 8  # the chain of the toggle-rate targets (itsel chain CELL --stages 8)
UNITS = {"_ns": "ns", "_fF": "fF", "_fJ": "fJ", "_pW": "pW", "_fc": "fC", "_um2": "um2", "_mhz": "MHz"}


def _unit(key: str) -> str:
    return next((u for s, u in UNITS.items() if key.endswith(s)), "")


@dataclass
class GapRow:
    figure: str
    target: str
    measured: str
    where: str
    met: bool = False

    def markdown(self) -> str:
        return f"| {self.figure} | {self.target} | {self.measured} | {self.where} |"


def _side_value(side, corner: str, key: str, spec, role: str | None):
    """A figure of one side (ours or the kit's): area from the cell, the rest
    at the anchor of the corner's Liberty."""
    if key == "area_um2":
        return side.area_um2
    return _anchor_value(side.anchor.get(corner), key, spec, role)


def _anchor_value(a: dict | None, key: str, spec, role: str | None):
    if a is None:
        return None
    if key == "cap_fF":
        pin = spec.pin_by_role(role) if role and spec.has_role(role) else None
        return (a.get("cap_fF") or {}).get(pin) if pin else None
    return a.get(key)


def evaluate_targets(build_root: Path, kit, targets: dict | None = None,
                     cells_dir: Path | None = None) -> list[GapRow]:
    """Every target of targets.json against the build: one GapRow each, met or not.
    A target whose figure was not measured (cell not built, no Liberty at the
    corner, no upset figures) is not met."""
    from .kitfigures import compare_with, load_targets

    d = targets if targets is not None else load_targets()
    build_root = Path(build_root)
    rows: list[GapRow] = []
    sides: dict[str, cmp.Side | str] = {}
    kits: dict[tuple[str, str], cmp.Side] = {}
    for t in d["targets"]:
        cell, corner, key, role = t["cell"], t["corner"], t["figure"], t.get("role")
        corners_mod.get(corner)  # an unknown corner is an error
        spec = get_cell(cell, cells_dir)
        nm = cmp.names(spec)
        pin = spec.pin_by_role(role) if role else ""
        if key not in KEY_LABELS:
            raise ItselError(f"targets.json: unknown figure {key!r} (known: {', '.join(KEY_LABELS)})")
        figure = f"{cell} {KEY_LABELS[key].format(pin=pin, **nm)}" + \
            (f" ({_unit(key)})" if _unit(key) else "") + f", {corners_mod.short(corner)}"
        if isinstance(t.get("max_x_cell"), dict):
            figure += f", against {t['max_x_cell'].get('cell')}"
        side = _built_side(build_root, cell, cells_dir, sides)
        lib = f"{build_root.name}/{cell}/{cell}_{corner}.lib"
        if key == "toggle_rate_mhz":
            rows.append(_toggle_rate_row(t, figure, spec, corner, kit, d, build_root))
            continue
        if key in qf.UPSET_FIGURES:
            where = f"{build_root.name}/{cell}/summary.json figures.upset.{corner}"
            q = (qf.UPSET_FIGURES[key](side.upset.get(corner), spec) if isinstance(side, cmp.Side)
                 else qf.Qcrit("missing"))
            measured = q.text() if isinstance(side, cmp.Side) else side
            if q.state == "missing" and isinstance(side, cmp.Side):
                measured = "not measured"
            if "min" in t:
                target, met = f">= {t['min']:g}", q.at_least(float(t["min"]))
            elif "max" in t:
                target, met = f"<= {t['max']:g}", q.at_most(float(t["max"]))
            elif "min_x_kit" in t:  # {"x": factor, "figure": an upset figure of the kit cell, same bench}
                target, limit, kwhere = _min_x_kit_upset(t, spec, corner, kit, d, build_root)
                where += kwhere
                met = limit is not None and isinstance(side, cmp.Side) and q.at_least(limit)
            else:
                raise ItselError(f"targets.json: {cell} {key} needs 'min', 'max' or 'min_x_kit'")
            rows.append(GapRow(figure, target, measured, where, met))
            continue
        v = _side_value(side, corner, key, spec, role) if isinstance(side, cmp.Side) else None
        where = (f"{build_root.name}/{cell}/summary.json figures.area_um2 (the cell's boundary)"
                 if key == "area_um2" else f"{lib} at {anchor_short()}")
        if "max_x_cell" in t:  # {"cell": another ITSEL cell, "x": factor}: the same figure of its build
            target, limit, owhere = _max_x_cell(t, key, corner, role, build_root, cells_dir, sides)
            where += owhere
            met = limit is not None and v is not None and v <= limit
        elif "max_x_kit" in t:
            kname = compare_with(spec.kind, d)
            if (kname, corner) not in kits:
                kits[(kname, corner)] = cmp.kit_side(kit, get_kit_cell(kname, kit), [corner])
            ks = kits[(kname, corner)]
            kv = _side_value(ks, corner, key, ks.spec, role)
            if kv is None:
                raise ItselError(f"targets.json: the kit's {kname} has no {key} at {corner}")
            limit = float(t["max_x_kit"]) * kv
            target = f"<= {limit:.4g} ({t['max_x_kit']:g} x {kname}'s {kv:.4g})"
            where += f"; {kname} from the kit's Liberty" + (" (area)" if key == "area_um2" else "")
            met = v is not None and v <= limit
        elif "max" in t:
            target, met = f"<= {t['max']:g}", v is not None and v <= float(t["max"])
        elif "min" in t:
            target, met = f">= {t['min']:g}", v is not None and v >= float(t["min"])
        else:
            raise ItselError(f"targets.json: {cell} {key} needs 'max_x_kit', 'max_x_cell', 'max' or 'min'")
        measured = (f"{v:.4g}" if v is not None else
                    side if isinstance(side, str) else "not measured (no Liberty at this corner)")
        rows.append(GapRow(figure, target, measured, where, met))
    return rows


def _built_side(build_root: Path, cell: str, cells_dir, sides: dict):
    """The cell's side of a comparison from its build (cached in ``sides``), or
    the text "not built (status ...)" when it has no passing build."""
    if cell not in sides:
        s = build_root / cell / "summary.json"
        status = cmp.read_summary(s, "report --gaps").get("status") if s.is_file() else None
        sides[cell] = (cmp.our_side(build_root, cell, corners_mod.names(), cells_dir) if status == "pass"
                       else f"not built (status {status or 'none'})")
    return sides[cell]


def _max_x_cell(t: dict, key: str, corner: str, role, build_root: Path, cells_dir, sides: dict
                ) -> tuple[str, float | None, str]:
    """(target text, limit or None, where) of a target relative to the same
    figure of another ITSEL cell's build (``max_x_cell``: {"cell", "x"}): the
    reference flip-flop's area, say.  That cell not built, or without the
    figure, gives no limit: the target is not met."""
    ref = t["max_x_cell"]
    if not isinstance(ref, dict) or not isinstance(ref.get("cell"), str) or "x" not in ref \
            or isinstance(ref["x"], bool) or not isinstance(ref["x"], (int, float)):
        raise ItselError(f"targets.json: {t['cell']} {key}: max_x_cell needs a cell and a factor x, not {ref!r}")
    other, x = ref["cell"], float(ref["x"])
    ospec = get_cell(other, cells_dir)
    oside = _built_side(build_root, other, cells_dir, sides)
    ov = _side_value(oside, corner, key, ospec, role) if isinstance(oside, cmp.Side) else None
    where = (f"; {other}'s from {build_root.name}/{other}/summary.json" if key == "area_um2"
             else f"; {other}'s from {build_root.name}/{other}/{other}_{corner}.lib")
    if ov is None:
        why = oside if isinstance(oside, str) else "not measured"
        return f"<= {x:g} x {other}'s ({why}: no limit)", None, where
    limit = x * ov
    return f"<= {limit:.4g} ({x:g} x {other}'s {ov:.4g})", limit, where


def chain_record_path(build_root: Path, cell: str, corner: str, stages: int = CHAIN_STAGES) -> Path:
    """Where `itsel chain CELL --stages N --corner C` keeps its record (its run folder's chain.json)."""
    return Path(build_root) / "chain" / f"{cell}_{corner}_{stages}" / "chain.json"


def read_chain_rate(build_root: Path, cell: str, corner: str, stages: int = CHAIN_STAGES) -> float | None:
    """The toggle rate (MHz) of a chain record, None when there is none."""
    rec = read_chain_record(build_root, cell, corner, stages)
    return None if rec is None else float(rec["rate_mhz"])


def read_chain_record(build_root: Path, cell: str, corner: str, stages: int = CHAIN_STAGES) -> dict | None:
    """A chain record, None when there is none.  A record that does not read
    or holds no rate for that cell, corner and stage count is an error, never
    a missing figure."""
    p = chain_record_path(build_root, cell, corner, stages)
    if not p.is_file():
        return None
    try:
        rec = json.loads(p.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise ItselError(f"{p}: unreadable chain record ({e})") from e
    if (not isinstance(rec, dict) or rec.get("cell") != cell or rec.get("corner") != corner
            or rec.get("stages") != stages):
        raise ItselError(f"{p}: not the chain record of {cell} at {corner} with {stages} stages")
    v = rec.get("rate_mhz")
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
        raise ItselError(f"{p}: no toggle rate (rate_mhz) in the record")
    return rec


def _toggle_rate_row(t: dict, figure: str, spec, corner: str, kit, d: dict, build_root: Path) -> "GapRow":
    """A toggle-rate target: the rate of the cell's chain record
    (itsel chain, build/chain/) at least ``min`` MHz or ``min_x_kit``
    {"x", "figure": "toggle_rate_mhz"} times the rate of the kit cell of the
    same kind on the same bench.  A record missing on either side: not met."""
    from .kitfigures import compare_with

    v = read_chain_rate(build_root, spec.name, corner)
    rel = chain_record_path(Path(build_root.name), spec.name, corner)
    where = f"{rel} (itsel chain {spec.name} --stages {CHAIN_STAGES} --corner {corners_mod.short(corner)})"
    measured = f"{v:.4g}" if v is not None else f"not measured (no {rel})"
    if "min" in t:
        target, met = f">= {t['min']:g}", v is not None and v >= float(t["min"])
    elif "min_x_kit" in t:
        ref = t["min_x_kit"]
        if not isinstance(ref, dict) or ref.get("figure") != "toggle_rate_mhz" or "x" not in ref:
            raise ItselError(f"targets.json: {spec.name} toggle_rate_mhz: min_x_kit needs x and the figure "
                             f"toggle_rate_mhz, not {ref!r}")
        x, kname = float(ref["x"]), compare_with(spec.kind, d)
        get_kit_cell(kname, kit)
        kv = read_chain_rate(build_root, kname, corner)
        where += f"; {kname}'s from {chain_record_path(Path(build_root.name), kname, corner)}, the same bench"
        if kv is None:
            target, met = f">= {x:g} x {kname}'s (not measured: no limit)", False
        else:
            target = f">= {x * kv:.4g} ({x:g} x {kname}'s {kv:.4g})"
            met = v is not None and v >= x * kv
    else:
        raise ItselError(f"targets.json: {spec.name} toggle_rate_mhz needs 'min' or 'min_x_kit'")
    return GapRow(figure, target, measured, where, met)


def _min_x_kit_upset(t: dict, spec, corner: str, kit, d: dict, build_root: Path) -> tuple[str, float | None, str]:
    """(target text, the limit in fC or None, where) of an upset target
    relative to an upset figure of the kit cell of the same kind on the same
    bench (its cached figures, build/kit; itsel.kitfigures.kit_upsets).  A kit
    figure not measured, or one that is no value (no flip up to the top
    charge), gives no limit: the target is not met."""
    from .kitfigures import compare_with, kit_upsets

    spec_k = t["min_x_kit"]
    if not isinstance(spec_k, dict) or spec_k.get("figure") not in qf.UPSET_FIGURES or "x" not in spec_k:
        raise ItselError(f"targets.json: {spec.name} {t['figure']}: min_x_kit needs x and an upset figure "
                         f"({', '.join(qf.UPSET_FIGURES)}), not {spec_k!r}")
    x, kfig = float(spec_k["x"]), spec_k["figure"]
    kname = compare_with(spec.kind, d)
    kspec = get_kit_cell(kname, kit)
    kup = kit_upsets(kit, kspec, [corner], build_root, compute=False).get(corner)
    kq = qf.UPSET_FIGURES[kfig](kup, kspec) if kup else qf.Qcrit("missing")
    where = f"; {kname}'s {kfig} from the same bench ({build_root.name}/kit, itsel report --against {kname})"
    if kq.state != "value":
        text = "not measured" if kq.state == "missing" else kq.text()
        return f">= {x:g} x {kname}'s {kfig} ({text}: no limit)", None, where
    limit = x * kq.fc
    return f">= {limit:.4g} ({x:g} x {kname}'s {kfig} {kq.fc:.4g})", limit, where


def crosscheck_gap_rows(targets: dict | None = None) -> list[GapRow]:
    """The cross-check rows (a built Liberty against the separate benches)
    that are not within tolerance yet, as targets.json lists them; the test of
    the cross-check fails unless the list is exactly what it measures."""
    from .kitfigures import load_targets

    d = targets if targets is not None else load_targets()
    rows = []
    for r in (d.get("crosscheck_open") or {}).get("rows", []):
        dev = abs(r["liberty"] - r["bench"]) / abs(r["bench"])
        rows.append(GapRow(
            f"{r['cell']} Liberty vs the separate benches: {r['entry']}, {corners_mod.short(r['corner'])}",
            f"within {r['tol']}",
            f"{dev:.1%} (Liberty {r['liberty']:.4g} vs bench {r['bench']:.4g} {r['unit']} at {r['at']})",
            "tests/test_char_build.py (targets.json crosscheck_open)", False))
    return rows


MISSES_INTRO = """## Listed misses

Test cases that stay in although they do not catch or do not agree yet (targets.json
listed_misses): each test asserts that its case still misses, with the reason below, and
fails once it no longer does (the row then goes).
"""


def listed_miss_lines(targets: dict | None = None) -> list[str]:
    """GAPS.md rows of targets.json's listed_misses: test, case, why."""
    from .kitfigures import load_targets

    d = targets if targets is not None else load_targets()
    rows = (d.get("listed_misses") or {}).get("rows", [])
    out = []
    for r in rows:
        for k in ("test", "case", "why"):
            if not isinstance(r.get(k), str) or not r[k]:
                raise ItselError(f"targets.json listed_misses: a row without {k!r}: {r}")
        out.append(f"| {r['test']} | {r['case']} | {r['why']} |")
    return out


def gap_rows(build_root: Path, kit, targets: dict | None = None, cells_dir: Path | None = None) -> list[GapRow]:
    """The targets the build does not meet (GAPS.md rows): those of
    targets.json's "targets", then each (kit cell, entry type) the
    characterizer does not reproduce within tolerance (build/kitcheck/summary.json,
    itsel.kitcheck.kitcheck_gap_rows)."""
    from .kitcheck import kitcheck_gap_rows

    return ([r for r in evaluate_targets(build_root, kit, targets, cells_dir) if not r.met]
            + kitcheck_gap_rows(build_root, targets) + crosscheck_gap_rows(targets))


GAPS_HEAD = """# GAPS: what release 1 does not meet yet

The one list of what is not met: every figure not yet met, and every cell, command,
corner, view, fault case and proof of release 1 that is not built yet. `.ci/run` prints
it; no release is cut while it holds a row. Written by `itsel report --gaps` from the
build and the one data file `targets.json`: its figure targets and the release-1 items of
its release section.

## Figures not yet met

Each row: figure, target, measured, where. Figures at the kit's anchor point are
itsel.char.anchor_figures of the Liberty files; the characterizer's rows compare it, run
on the kit's own cells, with the kit's Liberty (`itsel kitcheck`,
build/kitcheck/summary.json); the cross-check rows are those of a built Liberty against
the benches of benches/ that targets.json lists as open.
"""

RELEASE_INTRO = """## Release-1 items not built yet

Each row: the item (targets.json release), its kind, what its probe did not find, and why it is
missing. Probes: a cell is its cells/<cell>/cell.json and a passing build
(build/<cell>/summary.json); a view, its files in the build and in lib/; a corner, the
cell's gates at that corner passed and its Liberty there; a command, the argparse parser
of itsel.cli accepting the arguments (parsed, not run); a fault case or proof, the named
test function defined in tests/ (read, not run); a budget, the measured figure of its
committed record (with the run that measured it) within its limit.
"""


def figure_reason_lines(rows: list[GapRow], release: dict | None) -> list[str]:
    """Why each open figure row that targets.json's release figure_reasons names stays open."""
    reasons = (release or {}).get("figure_reasons") or {}
    if not isinstance(reasons, dict):
        raise ItselError("targets.json release: figure_reasons must map a GAPS figure to its reason")
    out = [f"- {r.figure}: {reasons[r.figure]}" for r in rows if not r.met and r.figure in reasons]
    return (["Why these rows stay open:", ""] + out) if out else []


def gaps_text(build_root: Path, kit, targets: dict | None = None, cells_dir: Path | None = None,
              release: dict | None = None, with_release: bool = True, repo: Path | None = None) -> str:
    """GAPS.md: the figure rows (targets.json, the characterizer on the kit's
    cells, the open cross-check rows), then, unless ``with_release`` is off,
    one row per release-1 item of targets.json's release section (``release``, default the
    repository's) whose probe finds it missing (itsel.release)."""
    from .kitcheck import kitcheck_gap_rows
    from .release import RELEASE_HEAD, evaluate, load_release, release_rows

    rows = (evaluate_targets(build_root, kit, targets, cells_dir) + kitcheck_gap_rows(build_root, targets)
            + crosscheck_gap_rows(targets))
    rel = (release if release is not None else load_release()) if with_release else None
    out = [GAPS_HEAD, "| figure | target | measured | where |", "|---|---|---|---|"]
    out += [r.markdown() for r in rows if not r.met]
    met = [r for r in rows if r.met]
    out.append("")
    if not any(not r.met for r in rows):
        out.append("(No row: every target of targets.json is met by the current build.)")
    reasons = figure_reason_lines(rows, rel)
    if reasons:
        out += ([""] if out[-1] else []) + reasons
    if met:
        out += ["", "Targets met by this build: " + "; ".join(f"{r.figure} {r.target} ({r.measured})"
                                                          for r in met) + "."]
    misses = listed_miss_lines(targets)
    if misses:
        out += ([""] if out[-1] else []) + [MISSES_INTRO, "| test | case | why it misses |", "|---|---|---|"] \
            + misses
    if rel is not None:
        found = evaluate(build_root, rel, repo)
        missing = release_rows(found)
        out += ([""] if out[-1] else []) + [RELEASE_INTRO, RELEASE_HEAD, "|---|---|---|---|"] + missing + [""]
        if not missing:
            out.append("(No row: every release-1 item of targets.json's release section exists.)")
        out.append(f"Release-1 items present: {sum(f.present for f in found)} of {len(found)}.")
    return "\n".join(out) + "\n"


def write_gaps(path: Path, text: str) -> bool:
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    path.write_text(text)
    return True
