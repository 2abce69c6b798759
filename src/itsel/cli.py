"""The `itsel` command.

    itsel tech check FILE          rule values of a tech file against the kit DRC
    itsel build CELL               schematic -> layout -> gates -> views
    itsel size CELL                the device sizes a cell is built with
    itsel slice [TECH]             the slice a tech file defines
    itsel chain CELL --stages N --corner C
                                   the toggle rate of N extracted cells in series
    itsel block                    the routed shift-chain block and its gates
    itsel kitcheck                 the characterizer on the kit's cells against the kit's Liberty
    itsel report [--against NAMES] figures of the built cells beside the kit's
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .errors import GateFailed, ItselError

REPO = Path(__file__).resolve().parents[2]
DEFAULT_TECH = REPO / "tech" / "sg13g2_slice.py"
DEFAULT_BUILD = REPO / "build"


def _cmd_tech_check(a) -> int:
    from .kit import Kit
    from .techcheck import check_tech, format_table

    kit = Kit.find()
    run_dir = Path(a.run_dir) if a.run_dir else DEFAULT_BUILD / "techcheck"
    res = check_tech(Path(a.file), kit, run_dir)
    print(format_table(res))
    print("tech check:", "PASS" if res.ok else "FAIL")
    return 0 if res.ok else 1


def _cmd_build(a) -> int:
    from .build import build_cell

    res = build_cell(a.cell, tech_path=Path(a.tech), build_root=Path(a.build), jobs=a.jobs,
                     cells_dir=Path(a.cells) if a.cells else None)
    for g in res.gates:
        print(f"  {g['gate']:<22} {'ok' if g['ok'] else 'FAIL':<5} {g.get('brief', '')}")
    print(f"{a.cell}: all gates passed; summary in {res.summary_path}")
    return 0


def _cmd_bench_char(a) -> int:
    from .benchchar import bench_char, bench_table

    rec = bench_char(a.cell, a.corner, Path(a.build), Path(a.tech), jobs=a.jobs,
                     cells_dir=Path(a.cells) if a.cells else None, upset=not a.no_upset)
    print(bench_table(rec), end="")
    print(f"record: {rec['record']}")
    if a.write:
        from .benchchar import BENCH_RECORD, write_record

        write_record(rec)
        print(f"written into {BENCH_RECORD}")
    return 0


def _cmd_size(a) -> int:
    from .cdl import load_cell_cdl
    from .cells import get_cell

    cell = get_cell(a.cell)
    sub = load_cell_cdl(cell.cdl, cell.name, cell.pin_names)
    print(f"{cell.name}: {len(sub.devices)} devices (from {cell.cdl.relative_to(REPO)})")
    print(f"  {'device':<6} {'model':<13} {'drain':<6} {'gate':<6} {'source':<6} {'W/um':>6} {'L/um':>6}")
    for d in sub.devices:
        print(f"  {d.name:<6} {d.model:<13} {d.d:<6} {d.g:<6} {d.s:<6} {d.w * 1e6:6.2f} {d.l * 1e6:6.2f}")
    print("  (no sizing loop yet: the sizes are the schematic's)")
    return 0


def _cmd_slice(a) -> int:
    from .tech import load_tech

    t = load_tech(Path(a.tech))
    print(f"slice {t.SITE_NAME}: height {t.CELL_HEIGHT} um = {round(t.CELL_HEIGHT / t.TRACK_PITCH)} tracks "
          f"of {t.TRACK_PITCH}; columns {t.COLUMN_PITCH}; Metal1 rails {t.RAIL_WIDTH}; "
          f"ring Activ {t.RING_ACTIV_WIDTH}; tap Activ {t.TAP_ACTIV_WIDTH}; "
          f"data pins on {t.DATA_PIN_LAYER}, clock on {t.CLOCK_LAYER}")
    return 0


def _cmd_block(a) -> int:
    from .block import main_chain

    return main_chain(build_root=Path(a.build), jobs=a.jobs)


def _cmd_chain(a) -> int:
    from .chain import check_chain, run_chain
    from .kit import Kit

    from . import corners

    by_short = {corners.short(c): c for c in corners.names()}
    corner = by_short.get(a.corner, a.corner)
    corners.get(corner)  # an unknown corner is an error naming the known ones
    build = Path(a.build)
    run_dir = Path(a.run_dir) if a.run_dir else build / "chain" / f"{a.cell}_{corner}_{a.stages}"
    res = run_chain(Kit.find(), a.cell, a.stages, corner, build, run_dir, jobs=a.jobs)
    print(res.text())
    chk = check_chain(res, run_dir / "check", jobs=a.jobs)
    print(chk.text())
    rec = dict(res.as_dict(), rate_mhz=round(res.rate / 1e6, 3), check=chk.as_dict(),
               command=f"itsel chain {a.cell} --stages {a.stages} --corner {a.corner}")
    (run_dir / "chain.json").write_text(json.dumps(rec, indent=1) + "\n")
    print(f"record: {run_dir / 'chain.json'}")
    if not chk.ok:
        raise GateFailed("chain_check", f"the check of the bracket disagrees with the search: {chk.text()}")
    return 0


def _cmd_kitcheck(a) -> int:
    from .kit import Kit
    from .kitcheck import run_kitcheck

    res = run_kitcheck(Kit.find(), Path(a.build), jobs=a.jobs)
    print(res.text())
    if res.crashed:  # a crashed record is never a pass (entries outside tolerance are GAPS rows)
        for name, err in res.crashed.items():
            print(f"itsel: error: kitcheck: the characterizer crashed on {name}: {err} (record {res.path})",
                  file=sys.stderr)
        return 1
    return 0


def _cmd_seeds(a) -> int:
    from .cells import get_cell, get_kit_cell, kit_cell_names
    from .char import seeds

    if a.cell in kit_cell_names():  # a kit cell: its `itsel kitcheck` run
        cell = get_kit_cell(a.cell)
        log = Path(a.build) / "kitcheck" / cell.name / "char_log.json"
        logs = {json.loads(log.read_text())["corner"]: log} if log.is_file() else {}
        where = f"build/kitcheck/{cell.name}/char_log.json"
    else:
        cell = get_cell(a.cell)
        base = Path(a.build) / cell.name / "char"
        logs = {d.name: d / "char_log.json" for d in sorted(base.glob("*")) if (d / "char_log.json").is_file()}
        where = f"build/{cell.name}/char/<corner>/char_log.json"
    if not logs:
        raise ItselError(f"seeds: no {where} (build {cell.name} first)")
    cell.dir.mkdir(exist_ok=True)
    path = seeds.write(cell.dir, logs, f"Written by `itsel seeds {cell.name}` from {where} ({', '.join(logs)}).")
    print(f"{path.relative_to(REPO) if path.is_relative_to(REPO) else path}: seeds of {', '.join(logs)}")
    return 0


def _cmd_report(a) -> int:
    from .report import gaps_text, readme_table, report, report_against, write_gaps, write_readme_table

    build = Path(a.build)
    if a.against is None and not (a.readme_table or a.gaps or a.chain_table):
        print(report(build))
        return 0
    from .kit import Kit

    kit = Kit.find()
    run_root = Path(a.run_dir) if a.run_dir else None
    if a.against is not None:
        print(report_against(build, kit, a.against, run_root=run_root, jobs=a.jobs), end="")
    if a.readme_table:
        table = readme_table(build, kit, run_root=run_root, jobs=a.jobs)
        if a.write:
            write_readme_table(REPO / "README.md", table)
        print(table)
    if a.chain_table:
        from .report import CHAIN_BEGIN, CHAIN_END, chain_table

        ct = chain_table(build)
        if a.write:
            write_readme_table(REPO / "README.md", ct, CHAIN_BEGIN, CHAIN_END)
        print(ct)
    if a.gaps:
        text = gaps_text(build, kit)
        if a.write:
            write_gaps(REPO / "GAPS.md", text)
        print(text, end="")
    return 0


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="itsel", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="cmd", required=True)

    t = sub.add_parser("tech", help="technology file commands")
    tsub = t.add_subparsers(dest="tcmd", required=True)
    tc = tsub.add_parser("check", help="probe each rule value against the kit DRC")
    tc.add_argument("file")
    tc.add_argument("--run-dir", default=None)
    tc.set_defaults(func=_cmd_tech_check)

    b = sub.add_parser("build", help="build one cell through every gate")
    b.add_argument("cell")
    b.add_argument("--tech", default=str(DEFAULT_TECH))
    b.add_argument("--build", default=str(DEFAULT_BUILD))
    b.add_argument("--jobs", type=int, default=4)
    b.add_argument("--cells", default=None, help="folder with <cell>/<cell>.cdl (default: cells/)")
    b.set_defaults(func=_cmd_build)

    be = sub.add_parser("bench", help="benchmarks (CPU is measured here, never gated)")
    bsub = be.add_subparsers(dest="bcmd", required=True)
    bc = bsub.add_parser("char", help="ngspice runs, time points and CPU per stage of one cell-corner's "
                                      "characterization and upset figures")
    bc.add_argument("cell")
    bc.add_argument("--corner", required=True)
    bc.add_argument("--cells", default=None, help="folder with <cell>/cell.json (default: cells/), e.g. wip")
    bc.add_argument("--build", default=str(DEFAULT_BUILD))
    bc.add_argument("--tech", default=str(DEFAULT_TECH))
    bc.add_argument("--jobs", type=int, default=4)
    bc.add_argument("--no-upset", action="store_true", help="the characterization alone")
    bc.add_argument("--write", action="store_true", help="keep the figures in bench_char.json (committed)")
    bc.set_defaults(func=_cmd_bench_char)

    sd = sub.add_parser("seeds", help="cells/CELL/char_seeds.json, where the characterization's searches "
                                      "start, from the build's char_log.json of each corner")
    sd.add_argument("cell")
    sd.add_argument("--build", default=str(DEFAULT_BUILD))
    sd.set_defaults(func=_cmd_seeds)

    s = sub.add_parser("size", help="device sizes of a cell")
    s.add_argument("cell")
    s.set_defaults(func=_cmd_size)

    sl = sub.add_parser("slice", help="the slice a tech file defines")
    sl.add_argument("tech", nargs="?", default=str(DEFAULT_TECH))
    sl.set_defaults(func=_cmd_slice)

    c = sub.add_parser("chain", help="the toggle rate of an N-stage chain of one extracted cell (an ITSEL "
                                      "cell's build, or a kit cell extracted from the kit's GDS)")
    c.add_argument("cell")
    c.add_argument("--stages", type=int, default=8)
    c.add_argument("--corner", required=True, help="a corner name or typ / slow / fast")
    c.add_argument("--build", default=str(DEFAULT_BUILD))
    c.add_argument("--run-dir", default=None, help="default <build>/chain/<cell>_<corner>_<stages>")
    c.add_argument("--jobs", type=int, default=1)
    c.set_defaults(func=_cmd_chain)

    bl = sub.add_parser("block", help="place and route the shift-chain block")
    bl.add_argument("--build", default=str(DEFAULT_BUILD))
    bl.add_argument("--jobs", type=int, default=4)
    bl.set_defaults(func=_cmd_block)

    k = sub.add_parser("kitcheck", help="the characterizer on the kit's own cells against the kit's Liberty")
    k.add_argument("--build", default=str(DEFAULT_BUILD))
    k.add_argument("--jobs", type=int, default=4)
    k.set_defaults(func=_cmd_kitcheck)

    r = sub.add_parser("report", help="figures of the built cells")
    r.add_argument("--build", default=str(DEFAULT_BUILD))
    r.add_argument("--against", metavar="NAMES", default=None,
                   help="kit cells (comma-separated) to set each built storage cell beside, at each corner")
    r.add_argument("--readme-table", action="store_true",
                   help="the README's table: each built storage cell beside the kit cell of its kind")
    r.add_argument("--chain-table", action="store_true",
                   help="the README's toggle-rate table from the chain records (build/chain, itsel chain)")
    r.add_argument("--gaps", action="store_true",
                   help="GAPS.md: the targets of targets.json the build misses and the release-1 items of "
                        "its release section that do not exist yet")
    r.add_argument("--write", action="store_true",
                   help="with --readme-table / --chain-table / --gaps: rewrite README.md / GAPS.md")
    r.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time for the kit cells' upset figures")
    r.add_argument("--run-dir", default=None, help="where the kit cells' upset runs go (default <build>/kit/<name>/run)")
    r.set_defaults(func=_cmd_report)
    return p


def main(argv=None) -> int:
    a = parser().parse_args(argv)
    try:
        return a.func(a)
    except GateFailed as e:
        print(f"itsel: {e}", file=sys.stderr)
        return 2
    except ItselError as e:
        print(f"itsel: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
