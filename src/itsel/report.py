"""`itsel report`: what the build tree holds, gate by gate, with the figures."""
from __future__ import annotations

import json
from pathlib import Path

from .errors import ItselError


def load_summaries(build_root: Path) -> dict[str, dict]:
    out = {}
    for p in sorted(Path(build_root).glob("*/summary.json")):
        out[p.parent.name] = json.loads(p.read_text())
    if not out:
        raise ItselError(f"nothing built under {build_root}: run `itsel build CELL` first")
    return out


def report(build_root: Path) -> str:
    lines = []
    for name, s in load_summaries(build_root).items():
        status = s.get("status") or ("pass" if s.get("ok") else "fail")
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
            lines.append("  figures: " + ", ".join(f"{k}={v}" for k, v in figs.items()))
        ds = s.get("paths", {}).get("datasheet")
        if ds:
            lines.append(f"  datasheet: {ds}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# the README's figures table, from the build (so the README cannot drift)
# ---------------------------------------------------------------------------
TABLE_BEGIN = "<!-- figures: begin (itsel report --readme-table) -->"
TABLE_END = "<!-- figures: end -->"


def readme_table(build_root: Path, kit, cell_name: str = "dice_lat_x1") -> str:
    """dice_lat_x1 beside the kit's sg13g2_dlhq_1: area from the layout,
    timing/energy/capacitance from the built Liberty at the kit's anchor
    (slew 0.0966 ns, load 0.0234 pF), upset from the gates and the Qcrit figure."""
    from .sim.ngspice import corner as corner_info
    from .views import liberty as lb
    from .views.datasheet import KIT_CELL, KIT_QCRIT_FC, _kit_library, cell_figures
    from .views.lef import read_lef

    corners = ("typ_1p20V_25C", "slow_1p08V_125C")
    s = load_summaries(build_root)[cell_name]
    ours = {c: cell_figures(lb.read_liberty(Path(s["paths"]["lib"][c])), cell_name) for c in corners}
    kits = {c: cell_figures(_kit_library(kit, c, KIT_CELL), KIT_CELL) for c in corners}
    km = read_lef(kit.stdcell_lef).macros[KIT_CELL]
    load = 0.0234  # pF, the anchor load

    def pair(f, a, b, digits=3):
        return f"{f[a]:.{digits}f} / {f[b]:.{digits}f}"

    def cycle(f, c):
        return f"{f[c]['e_gq_rise'] + f[c]['e_gq_fall'] + 1e3 * load * corner_info(c)[1] ** 2:.1f}"

    rows = [("area (um2)", f"{s['figures']['area_um2']:.2f} ({s['figures']['width_um']:.2f} x "
                           f"{s['figures']['height_um']:.2f})", "",
             f"{km.width * km.height:.2f} ({km.width:.2f} x {km.height:.2f})", "")]

    def row(label, fn):
        rows.append((label, fn(ours, corners[0]), fn(ours, corners[1]), fn(kits, corners[0]), fn(kits, corners[1])))

    row("G->Q rise / fall (ns)", lambda F, c: pair(F[c], "gq_rise", "gq_fall"))
    row("D->Q rise / fall (ns)", lambda F, c: pair(F[c], "dq_rise", "dq_fall"))
    row("setup D rise / fall to G fall (ns)", lambda F, c: pair(F[c], "setup_rise", "setup_fall"))
    row("hold D rise / fall after G fall (ns)", lambda F, c: pair(F[c], "hold_rise", "hold_fall"))
    row("minimum G high pulse (ns)", lambda F, c: f"{F[c]['mpw_high']:.3f}")
    row("energy per Q cycle, G->Q up and down incl. the 23.4 fF load (fJ)", cycle)
    row("pin capacitance D / G (fF)", lambda F, c: pair(F[c], "cap_d_ff", "cap_g_ff", 1))
    row("leakage, state average (nW)", lambda F, c: f"{F[c]['leakage_nw']:.3f}")
    up = {c: next(g for g in s["gates"] if g["gate"] == f"upset_{c}") for c in corners}
    q = s["figures"].get("qcrit_fc", {})

    def upset(c):
        g = up[c]
        head = (f"no flip at {g['charge_fc']:g} fC on any node or value" if g["ok"] else "FLIPS at "
                f"{g['charge_fc']:g} fC")
        qc = q.get(c)
        return head + (f"; Qcrit {qc}" if isinstance(qc, (int, float)) else
                       f"; Qcrit > {str(qc).split('>')[1].split('(')[0].strip()} fC" if qc else "")

    rows.append((f"single-node upset, {s['figures']['tau_r_ps']:g}/{s['figures']['tau_f_ps']:g} ps "
                 f"double exponential", upset(corners[0]), upset(corners[1]),
                 f"Qcrit {KIT_QCRIT_FC[corners[0]]} fC (weakest node)", f"Qcrit {KIT_QCRIT_FC[corners[1]]} fC"))
    head = ("figure", f"{cell_name} typ", f"{cell_name} slow", f"{KIT_CELL} typ", f"{KIT_CELL} slow")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(lines)
