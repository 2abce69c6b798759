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
