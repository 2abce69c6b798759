"""The SDC of the block: written from the spec, parsed back and compared
with it (the constraints gate)."""
from __future__ import annotations

import re

from .spec import EPS, BlockSpec


# ---------------------------------------------------------------------------
# SDC: written from the spec, parsed back for the constraints gate
# ---------------------------------------------------------------------------
def _f(v: float) -> str:
    return f"{v:.6g}"


def write_sdc(spec: BlockSpec) -> str:
    L = [f"# {spec.design}: generated from {spec.path.name} by itsel.block.sdc.write_sdc -- do not edit",
         "set_units -time ns -capacitance pF"]
    for c in spec.clocks:
        L.append(f"create_clock -name {c.name} -period {_f(c.period)} -waveform {{{_f(c.rise)} {_f(c.fall)}}} "
                 f"[get_ports {c.name}]")
    L.append("set_propagated_clock [all_clocks]")
    L.append(f"set_clock_uncertainty -setup {_f(spec.uncertainty_setup)} [all_clocks]")
    L.append(f"set_clock_uncertainty -hold {_f(spec.uncertainty_hold)} [all_clocks]")
    for kind, delays in (("input", spec.input_delays), ("output", spec.output_delays)):
        for d in delays:
            fall = " -clock_fall" if d.edge == "fall" else ""
            L.append(f"set_{kind}_delay -clock {d.clock}{fall} -max {_f(d.max)} [get_ports {d.port}]")
            L.append(f"set_{kind}_delay -clock {d.clock}{fall} -min {_f(d.min)} [get_ports {d.port}]")
    ins = " ".join([d.port for d in spec.input_delays] + [c.name for c in spec.clocks])
    L.append(f"set_input_transition {_f(spec.input_transition)} [get_ports {{{ins}}}]")
    outs = " ".join(d.port for d in spec.output_delays)
    L.append(f"set_load {_f(spec.output_load)} [get_ports {{{outs}}}]")
    L.append(f"set_max_transition {_f(spec.max_transition)} [current_design]")
    L.append(f"set_max_capacitance {_f(spec.max_capacitance)} [current_design]")
    L.append(f"set_timing_derate -early {_f(spec.derate_early)}")
    L.append(f"set_timing_derate -late {_f(spec.derate_late)}")
    return "\n".join(L) + "\n"


_NUM = r"(-?[0-9.]+(?:e[-+]?\d+)?)"


def parse_sdc(text: str) -> dict:
    """The constraints an SDC file states (only the commands write_sdc uses;
    any other command is reported under 'unknown')."""
    out: dict = {"clocks": {}, "uncertainty": {}, "input_delays": {}, "output_delays": {},
                 "input_transition": {}, "load": {}, "derate": {}, "unknown": [], "propagated": False}
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = re.fullmatch(r"create_clock -name (\S+) -period " + _NUM + r" -waveform \{" + _NUM + " " + _NUM
                         + r"\} \[get_ports (\S+)\]", s)
        if m:
            out["clocks"][m.group(1)] = {"period": float(m.group(2)), "waveform": [float(m.group(3)),
                                         float(m.group(4))], "port": m.group(5)}
            continue
        m = re.fullmatch(r"set_clock_uncertainty -(setup|hold) " + _NUM + r" \[all_clocks\]", s)
        if m:
            out["uncertainty"][m.group(1)] = float(m.group(2))
            continue
        m = re.fullmatch(r"set_(input|output)_delay -clock (\S+)( -clock_fall)? -(max|min) " + _NUM
                         + r" \[get_ports (\S+)\]", s)
        if m:
            d = out[f"{m.group(1)}_delays"].setdefault(m.group(6), {})
            edge = "fall" if m.group(3) else "rise"
            for key, v in (("clock", m.group(2)), ("edge", edge)):  # max and min lines must agree
                d[key] = "CONFLICT" if key in d and d[key] != v else v
            d[m.group(4)] = float(m.group(5))
            continue
        m = re.fullmatch(r"set_input_transition " + _NUM + r" \[get_ports \{([^}]*)\}\]", s)
        if m:
            for p in m.group(2).split():
                out["input_transition"][p] = float(m.group(1))
            continue
        m = re.fullmatch(r"set_load " + _NUM + r" \[get_ports \{([^}]*)\}\]", s)
        if m:
            for p in m.group(2).split():
                out["load"][p] = float(m.group(1))
            continue
        m = re.fullmatch(r"set_max_(transition|capacitance) " + _NUM + r" \[current_design\]", s)
        if m:
            out[f"max_{m.group(1)}"] = float(m.group(2))
            continue
        m = re.fullmatch(r"set_timing_derate -(early|late) " + _NUM, s)
        if m:
            out["derate"][m.group(1)] = float(m.group(2))
            continue
        if s == "set_propagated_clock [all_clocks]":
            out["propagated"] = True
            continue
        if s == "set_units -time ns -capacitance pF":
            out["units"] = "ns pF"
            continue
        out["unknown"].append(f"line {n}: {s}")
    return out


def compare_sdc(spec: BlockSpec, sdc_text: str) -> list[str]:
    """Every difference between the SDC's constraints and the spec (empty: agree)."""
    got = parse_sdc(sdc_text)
    bad: list[str] = []

    def eq(what, a, b):
        if a is None or b is None or abs(float(a) - float(b)) > EPS:
            bad.append(f"{what}: SDC {a} != spec {b}")

    if set(got["clocks"]) != {c.name for c in spec.clocks}:
        bad.append(f"clocks: SDC {sorted(got['clocks'])} != spec {[c.name for c in spec.clocks]}")
    for c in spec.clocks:
        g = got["clocks"].get(c.name)
        if g:
            eq(f"clock {c.name} period", g["period"], c.period)
            eq(f"clock {c.name} rise", g["waveform"][0], c.rise)
            eq(f"clock {c.name} fall", g["waveform"][1], c.fall)
            if g["port"] != c.name:
                bad.append(f"clock {c.name} on port {g['port']}")
    eq("uncertainty setup", got["uncertainty"].get("setup"), spec.uncertainty_setup)
    eq("uncertainty hold", got["uncertainty"].get("hold"), spec.uncertainty_hold)
    for kind, want in (("input_delays", spec.input_delays), ("output_delays", spec.output_delays)):
        if set(got[kind]) != {d.port for d in want}:
            bad.append(f"{kind}: SDC ports {sorted(got[kind])} != spec {[d.port for d in want]}")
        for d in want:
            g = got[kind].get(d.port, {})
            if g.get("clock") != d.clock:
                bad.append(f"{kind} {d.port} clock: SDC {g.get('clock')} != spec {d.clock}")
            if g.get("edge") != d.edge:
                bad.append(f"{kind} {d.port} clock edge: SDC {g.get('edge')} != spec {d.edge}")
            eq(f"{kind} {d.port} max", g.get("max"), d.max)
            eq(f"{kind} {d.port} min", g.get("min"), d.min)
    ins = [d.port for d in spec.input_delays] + [c.name for c in spec.clocks]
    if set(got["input_transition"]) != set(ins):
        bad.append(f"input_transition ports: SDC {sorted(got['input_transition'])} != spec {sorted(ins)}")
    for p in ins:
        eq(f"input_transition {p}", got["input_transition"].get(p), spec.input_transition)
    if set(got["load"]) != {d.port for d in spec.output_delays}:
        bad.append(f"load ports: SDC {sorted(got['load'])} != spec {sorted(d.port for d in spec.output_delays)}")
    for d in spec.output_delays:
        eq(f"load {d.port}", got["load"].get(d.port), spec.output_load)
    eq("max_transition", got.get("max_transition"), spec.max_transition)
    eq("max_capacitance", got.get("max_capacitance"), spec.max_capacitance)
    eq("derate early", got["derate"].get("early"), spec.derate_early)
    eq("derate late", got["derate"].get("late"), spec.derate_late)
    if not got["propagated"]:
        bad.append("clocks are not propagated (set_propagated_clock missing)")
    if got.get("units") != "ns pF":
        bad.append("set_units -time ns -capacitance pF missing")
    bad += [f"unexpected SDC command {u}" for u in got["unknown"]]
    return bad
