"""The constraints gate: what was handed to OpenROAD and OpenSTA (the SDC, the
corner / Liberty / RC pairs) is the spec, and the spec's limits stay within
the Liberty limits of the cells used."""
from __future__ import annotations

import re
from pathlib import Path

from .sdc import compare_sdc
from .spec import BlockSpec, check_corners
from .tools import rc_rules_path, rcx_models
from .views import check_liberty_corner, check_limits, liberty_cells


def liberty_reads(text: str) -> dict[str, list[str]]:
    """corner -> Liberty files a Tcl script reads for it (``read_liberty -corner``)."""
    out: dict[str, list[str]] = {}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)$", text, re.M):
        out.setdefault(corner, []).append(path)
    return out


def check_liberty_reads(spec: BlockSpec, text: str, tool_name: str) -> tuple[list[str], dict]:
    """The Liberty files of a script against the spec: per spec corner, one
    file per cell with a Liberty, named <cell>_<corner>.lib and made at that
    corner's voltage and temperature; no other corner.  Returns (problems,
    {cell: {Liberty corner: path}})."""
    bad: list[str] = []
    found: dict[str, dict] = {cell: {} for cell in liberty_cells(spec)}
    reads = liberty_reads(text)
    if set(reads) != {c.name for c in spec.corners}:
        bad.append(f"{tool_name}: Liberty corners {sorted(reads)} != spec corners {[c.name for c in spec.corners]}")
    for c in spec.corners:
        files = reads.get(c.name, [])
        want = {f"{cell}_{c.liberty}.lib": cell for cell in found}
        names = [Path(f).name for f in files]
        if sorted(names) != sorted(want):
            bad.append(f"{tool_name}: corner {c.name} reads Liberty {files}, spec pairs it with {c.liberty} "
                       f"({', '.join(sorted(want))})")
        for f in files:
            cell = want.get(Path(f).name)
            if cell is None:
                continue
            found[cell][c.liberty] = Path(f)
            bad += [f"{tool_name}: corner {c.name}: {b}" for b in check_liberty_corner(Path(f), c.liberty)]
    return bad, found


def check_constraints(spec: BlockSpec, sdc: Path, pnr_tcl: Path, sta_tcl: Path) -> list[str]:
    """Compare the SDC in use and the corner / Liberty / RC lines of the OpenROAD
    and OpenSTA scripts in use with the spec (and the spec's corners with the
    corner table, its limits with the Liberty files OpenSTA reads).  Empty
    list: they agree."""
    bad = [f"{sdc.name}: {b}" for b in compare_sdc(spec, Path(sdc).read_text())]
    bad += [f"spec: {b}" for b in check_corners(spec)]
    pnr, sta = Path(pnr_tcl).read_text(), Path(sta_tcl).read_text()
    sdc_res = str(Path(sdc).resolve())
    sta_libs: dict = {}
    for name, text in (("OpenROAD", pnr), ("OpenSTA", sta)):
        reads = re.findall(r"^read_sdc (\S+)$", text, re.M)
        if [str(Path(r).resolve()) for r in reads] != [sdc_res]:
            bad.append(f"{name} reads SDC {reads}, not {sdc_res}")
        if re.search(r"^\s*(set_timing_derate|set_max_transition|set_max_capacitance|set_load|create_clock)",
                     text, re.M):
            bad.append(f"{name} script sets constraints outside the SDC")
        m = re.search(r"^define_corners (.+)$", text, re.M)
        if not m or m.group(1).split() != [c.name for c in spec.corners]:
            bad.append(f"{name}: define_corners {m.group(1) if m else None} != spec corners")
        lib_bad, found = check_liberty_reads(spec, text, name)
        bad += lib_bad
        if name == "OpenSTA":
            sta_libs = found
    # limits: within the Liberty limits of the files OpenSTA times with
    bad += check_limits(spec, sta_libs)
    # RC: which SPEF was written for which corner with which setting (OpenROAD),
    # read for which corner (OpenSTA): each corner reads its own SPEF
    written: dict[str, dict] = {}
    for blk in re.findall(r"^# corner (\S+): RC setting (\S+)\n"
                          r"define_process_corner -ext_model_index (\d+) \S+\n"
                          r"extract_parasitics -ext_model_file (\S+)\n"
                          r"adjust_rc -res_factor (\S+) -cc_factor (\S+) -gndc_factor (\S+)\n"
                          r"write_spef (\S+)$", pnr, re.M):
        corner, rc, idx, rules, r, cc, g, spf = blk
        written[str(Path(spf).resolve())] = {"corner": corner, "rc": rc, "model_index": int(idx),
                                             "rules": str(Path(rules).resolve()), "res_factor": float(r),
                                             "cc_factor": float(cc), "gndc_factor": float(g)}
    reads = dict(re.findall(r"^read_spef -corner (\S+) (\S+)$", sta, re.M))
    if set(reads) != {c.name for c in spec.corners}:
        bad.append(f"OpenSTA: SPEF corners {sorted(reads)} != spec corners")
    for c in spec.corners:
        rules = rc_rules_path(c.rc.rules)
        if not rules.is_file():
            bad.append(f"corner {c.name}: RC setting {c.rc.name}: no rules file {rules}")
        elif c.rc.model_index not in rcx_models(rules):
            bad.append(f"corner {c.name}: RC setting {c.rc.name}: {rules.name} has no model {c.rc.model_index} "
                       f"(has {sorted(rcx_models(rules))})")
        spf = reads.get(c.name)
        got = written.get(str(Path(spf).resolve())) if spf else None
        want = {"corner": c.name, "rc": c.rc.name, "model_index": c.rc.model_index, "rules": str(rules.resolve()), "res_factor": c.rc.res_factor,
                "cc_factor": c.rc.cc_factor, "gndc_factor": c.rc.gndc_factor}
        if got is None:
            bad.append(f"corner {c.name}: SPEF {spf} was not written by the OpenROAD script")
        elif got != want:
            bad.append(f"corner {c.name}: SPEF extracted with {got}, spec pairs it with {c.rc.name} {want}")
    return bad
