"""A cell laid out from its diffusion chains, its Metal1 and Metal2 routed by a maze router.

A cell's layout.py gives the NMOS and PMOS chains by position (half pitches:
a source/drain column or a gate column; the NMOS and PMOS rows share them, so
a gate or a drain that is on both rows at one position is one straight Metal1
column) and the tracks some nets keep (home); :func:`plan_routed` places the
islands (one ptap ring hole per NMOS chain, a ring segment between two taking
3 positions), routes every net of more than one terminal and the pins, and
returns the generator's CellPlan.

Routing: a maze router on positions x the ten Metal2 tracks (y = 0.21 +
0.42 i, i = 1..10): Metal1 only vertical in a position's column, Metal2 only
horizontal on a track, Via1 between; M1.b/M2.b/V1.b and the via pads' notch
kept by construction, M1.d by growing short pieces.  The data pin is a
Metal2 pin at the left edge, the output a Metal2 pin at the right edge (on
another track), each net of ``long_pins`` has its longest Metal2 wire as its
pin, two nets of a pair of ``apart`` pay APART_COST for every position one
runs beside the other on the next track (a soft rule: the coupling it keeps
down is measured by the extraction, not forbidden), and the clock a Metal3 column on the 0.48 grid over a clock Metal2 wire,
ending CLOCK_END_Y from the top and bottom edges.  Deterministic: the same
plan gives the same layout.  Widths: none here (the CDL's, read back through
g.strap / g.gate_m1).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .generator import CellPlan, Island, Mos
from .primitives import snap, snap_up


@dataclass(frozen=True)
class RoutedPlan:
    """What a cell's layout.py gives :func:`plan_routed`."""
    cell: str
    nmos: tuple  # (first position, (net, (mos name, gate net), net, ...)), one per NMOS island
    pmos: tuple  # the same for the PMOS islands
    home: dict = field(default_factory=dict)  # net -> its Metal2 track (preferred)
    labelled: tuple = ()  # nets labelled on Metal1 (for the extraction's net names)
    data_pin: str = ""  # Metal2 pin at the left edge
    out_pin: str = ""  # Metal2 pin at the right edge
    clock: str = ""  # Metal3 column over a Metal2 wire of this net
    power: str = ""  # the supply names the chains use (the generator's own: g.power, g.ground)
    ground: str = ""
    long_pins: tuple = ()  # nets whose longest Metal2 wire is their pin
    apart: tuple = ()  # (net, net) pairs whose Metal2 wires should not run side by side on adjacent tracks
    debug: bool = False


APART_COST = 4.0  # per position of Metal2 beside a wire of a net to keep apart (a track step costs 1)


def plan_routed(g, rp: RoutedPlan) -> CellPlan:
    NMOS, PMOS, HOME, CELL = rp.nmos, rp.pmos, rp.home, rp.cell
    HOME_TRACKS = set(HOME.values())
    DPIN, QPIN, CLK = rp.data_pin, rp.out_pin, rp.clock
    VSS, VDD = g.ground, g.power
    half = snap_up(max(g.sd_half + g.poly_act + g.cont / 2 + g.poly_cont,
                       g.m1_w / 2 + g.m1_sp + g.v1 / 2 + g.v1_side))
    pitch = 2 * half
    edge = g.ring_w / 2 + g.act_sp + g.sd_half  # cell edge -> first / last NMOS S/D column
    missing = [f for f in ("data_pin", "out_pin", "clock", "power", "ground") if not getattr(rp, f)]
    if missing:
        raise ValueError(f"{CELL}: the routed plan names no {', '.join(missing)}")
    sup = {rp.ground: VSS, rp.power: VDD}

    def seq_of(items):
        return tuple(sup.get(s, s) if isinstance(s, str) else Mos(s[0], sup.get(s[1], s[1])) for s in items)

    last_n = max(p + len(s) - 1 for p, s in NMOS)
    last_p = max(p + len(s) - 1 for p, s in PMOS)
    need = max(2 * edge + last_n * half, edge + last_p * half + g.sd_half + g.act_sp / 2)
    width = snap(math.ceil(need / g.col - 1e-9) * g.col)
    x0 = snap(edge + (width - 2 * edge - last_n * half) / 2)

    def X(p):
        return snap(x0 + p * half)

    islands = tuple(Island("n", X(p), seq_of(s)) for p, s in NMOS) + \
        tuple(Island("p", X(p), seq_of(s)) for p, s in PMOS)
    ring_x = tuple(snap((X(p1 + len(s1) - 1) + X(p2)) / 2)
                   for (p1, s1), (p2, _) in zip(NMOS, NMOS[1:]))

    # ---- terminals: Metal1 the generator draws, by position --------------
    col = {}  # position -> [(lo, hi, net)]
    terms = {}  # net -> {position: (lo, hi)}
    for isl, (p0, _) in zip(islands, NMOS + PMOS):
        for k, item in enumerate(isl.seq):
            p = p0 + k
            if isinstance(item, Mos):
                net, (lo, hi) = item.gate, g.gate_m1(item.name)
            else:
                net = item
                lo, hi = g.strap(isl, k // 2)
                if isl.kind == "n" and net == VSS:
                    lo = 0.0
                if isl.kind == "p" and net == VDD:
                    hi = g.height
            col.setdefault(p, []).append((lo, hi, net))
            if net not in (VSS, VDD):
                a, b = terms.setdefault(net, {}).get(p, (lo, hi))
                terms[net][p] = (min(a, lo), max(b, hi))
    rail = g.rail_w / 2
    P_ALL = range(-2, max(last_n, last_p) + 3)
    for p in P_ALL:
        col.setdefault(p, [])
        col[p] += [(-1.0, rail, VSS), (g.height - rail, g.height + 1.0, VDD)]

    t = [g.track_y(i) for i in range(12)]
    vh = g.v1 / 2 + g.m1_end  # Via1 pad half height
    ve = g.v1 / 2 + g.m2_end  # Metal2 end past a Via1 centre
    s1, s2 = g.m1_sp, g.m2_sp

    m1, via1, m2 = [], [], []
    for net, ps in sorted(terms.items()):
        for p, (lo, hi) in sorted(ps.items()):
            m1.append((net, X(p), lo, hi))  # N and P terminals at one position: one column

    def free(p, lo, hi, net, occ):
        return all(n == net or hi + s1 <= a or lo >= b + s1 for a, b, n in occ[p])

    # ---- routing: a maze router on positions x tracks ---------------------
    # Metal1 runs vertically in a position's column (occupancy: y intervals per
    # net, M1.b apart), Metal2 horizontally on a track (a position on a track
    # belongs to one net; another net keeps one free position away: M2.b),
    # Via1 where they meet (never on neighbouring positions of one track: V1.b;
    # never on neighbouring tracks of one column: the pads' overhang would leave
    # an M1.b notch).  Each terminal of a net is joined to the net's tree by the
    # cheapest path (Dijkstra).  A net that finds no path is routed again over
    # the other nets' wiring (terminals stay hard), the nets it crosses are
    # ripped up and queued again, and the resources it fought for cost more
    # from then on (negotiated rip-up and reroute; deterministic).
    TR = range(1, 11)
    pos_lo, pos_hi = 0, max(last_n, last_p)
    base = {p: list(v) for p, v in col.items()}  # rails and terminals: never ripped up
    for net, ps in terms.items():
        for p, (lo, hi) in ps.items():
            base[p].append((lo, hi, net))
    rcol = {p: [] for p in base}  # routed Metal1: (lo, hi, net)
    own, vias = {}, {}  # (p, i) -> net
    m1s = {}  # (net, p) -> [(lo, hi)]
    hist = {}  # resource -> times fought for
    done_tracks = {}

    def track_cost(net, i):
        home = HOME.get(net)
        if home is None:
            return 1.0 + (0.3 if i in HOME_TRACKS else 0.0)
        return 0.7 if i == home else 2.0

    apart = {}
    for a, b in rp.apart:
        apart.setdefault(a, set()).add(b)
        apart.setdefault(b, set()).add(a)

    def beside_cost(net, p, i):
        """Metal2 of ``net`` at (p, i) beside a wire of a net it is to keep apart from (rp.apart)."""
        far = apart.get(net)
        if not far:
            return 0.0
        return APART_COST * sum(own.get((p, j)) in far for j in (i - 1, i + 1))

    def clash_m1(p, lo, hi, net, soft):
        """Routed nets whose Metal1 in column p is too close; None if a terminal or rail is."""
        if any(n != net and not (hi + s1 <= a or lo >= b + s1) for a, b, n in base[p]):
            return None
        hit = {n for a, b, n in rcol[p] if n != net and not (hi + s1 <= a or lo >= b + s1)}
        return hit if (soft or not hit) else None

    def clash_m2(p, i, net, soft):
        hit = {own[(q, i)] for q in (p - 1, p, p + 1) if own.get((q, i), net) != net}
        return hit if (soft or not hit) else None

    def clash_via(p, i, net, soft):
        if (p, i) in forbid:
            return None
        hit = {vias[q] for q in ((p - 1, i), (p + 1, i), (p, i - 1), (p, i + 1)) if q in vias}
        if net in hit:  # next to a via of its own net: never
            return None
        if vias.get((p, i), net) != net:
            hit.add(vias[(p, i)])
        if hit and not soft:
            return None
        return hit

    forbid = set()

    def add_m1(net, p, lo, hi):
        rcol[p].append((lo, hi, net))
        m1s.setdefault((net, p), []).append((lo, hi))

    def rip(net):
        for p in rcol:
            rcol[p] = [e for e in rcol[p] if e[2] != net]
        for k in [k for k in m1s if k[0] == net]:
            del m1s[k]
        for d in (own, vias):
            for k in [k for k, v in d.items() if v == net]:
                del d[k]
        done_tracks.pop(net, None)

    def tree_nodes(net, connected):
        out = []
        for p in range(pos_lo, pos_hi + 1):
            ivs = list(m1s.get((net, p), []))
            if p in connected:
                ivs.append(terms[net][p])
            for i in TR:
                y = t[i]
                if any(a <= y - vh + 1e-9 and y + vh <= b + 1e-9 for a, b in ivs):
                    out.append((1, p, i, 0))
                if own.get((p, i)) == net:
                    out.append((2, p, i, -99))
        return out

    def entries(net, p, lo, hi, soft):
        res = {}
        for i in TR:
            a, b = min(lo, t[i] - vh), max(hi, t[i] + vh)
            hit = clash_m1(p, a, b, net, soft)
            if hit is not None:
                res[(1, p, i, 0)] = ((b - a) - (hi - lo)) * 2.0 + penalty(hit, ("m1", p))
        return res

    def penalty(hit, res_key):
        return (30.0 + 10.0 * hist.get(res_key, 0)) * len(hit) if hit else 0.0

    def search1(net, sources, targets, soft):
        import heapq
        dist = dict(sources)
        heap = [(c, n) for n, c in sorted(sources.items())]
        heapq.heapify(heap)
        prev = {}
        best = None
        while heap:
            c, node = heapq.heappop(heap)
            if c > dist.get(node, 1e18) + 1e-12:
                continue
            if best is not None and c >= best[0]:
                break
            key = node[:3] + (0,) if node[0] == 1 else node[:3]
            if key in targets:
                tc = c + targets[key]
                if best is None or tc < best[0]:
                    best = (tc, node)
            L, p, i, k = node
            nbrs = []
            if L == 1:  # k: track of the Via1 this Metal1 piece was entered by (0: none)
                for j in (i - 1, i + 1):
                    if j in TR:
                        hit = clash_m1(p, min(t[i], t[j]) - vh, max(t[i], t[j]) + vh, net, soft)
                        if hit is not None:
                            nbrs.append(((1, p, j, k), 1.3 + penalty(hit, ("m1", p))))
                if k == 0 or abs(i - k) >= 2:
                    h2, hv = clash_m2(p, i, net, soft), clash_via(p, i, net, soft)
                    if h2 is not None and hv is not None:
                        nbrs.append(((2, p, i, p), 3.0 + penalty(h2, ("m2", p, i)) + penalty(hv, ("v", p, i))))
            else:  # k: position of the Via1 this Metal2 piece was entered by (-99: none)
                for q in (p - 1, p + 1):
                    if pos_lo <= q <= pos_hi:
                        h2 = clash_m2(q, i, net, soft)
                        if h2 is not None:
                            nbrs.append(((2, q, i, k), track_cost(net, i) + penalty(h2, ("m2", q, i))
                                         + beside_cost(net, q, i)))
                # down again only two positions on (V1.b, M2.d)
                if abs(p - k) >= 2:
                    hv, h1 = clash_via(p, i, net, soft), clash_m1(p, t[i] - vh, t[i] + vh, net, soft)
                    if hv is not None and h1 is not None:
                        nbrs.append(((1, p, i, i), 3.0 + penalty(hv, ("v", p, i)) + penalty(h1, ("m1", p))))
            for nb, w in nbrs:
                nc = c + w
                if nc < dist.get(nb, 1e18) - 1e-12:
                    dist[nb] = nc
                    prev[nb] = node
                    heapq.heappush(heap, (nc, nb))
        if best is None:
            return None
        path = [best[1]]
        while path[-1] in prev:
            path.append(prev[path[-1]])
        return path[::-1]

    def path_vias(path):
        return [(a[1], a[2]) for a, b in zip(path, path[1:]) if a[0] != b[0]]

    def bad_via(path, soft):
        """A Via1 of the path next to another Via1 of the path (or, routing hard, a drawn one)."""
        seen = {q for q, n in vias.items() if n == net} if soft else set(vias)
        for v in path_vias(path):
            p, i = v
            if any(q in seen for q in ((p - 1, i), (p + 1, i), (p, i - 1), (p, i + 1))):
                return v
            seen.add(v)
        return None

    def search(net, sources, targets, soft):
        forbid.clear()
        for _ in range(40):
            path = search1(net, sources, targets, soft)
            if path is None:
                return None
            v = bad_via(path, soft)
            if v is None:
                return path
            forbid.add(v)
        return None

    def shapes(net, path, stub_terms):
        """Metal1 intervals, Metal2 cells and Via1s a path adds."""
        m1a, m2a, va = [], [], []
        for end in (path[0], path[-1]):
            end = end[:3] + (0,)
            if end in stub_terms:
                p, lo, hi = stub_terms[end]
                y = t[end[2]]
                m1a.append((p, min(lo, y - vh), max(hi, y + vh)))
        for a, b in zip(path, path[1:]):
            if a[0] == b[0] == 1:
                m1a.append((a[1], min(t[a[2]], t[b[2]]) - vh, max(t[a[2]], t[b[2]]) + vh))
            elif a[0] != b[0]:
                va.append((a[1], a[2]))
                m1a.append((a[1], t[a[2]] - vh, t[a[2]] + vh))
                m2a.append((a[1], a[2]))
            else:
                m2a += [(a[1], a[2]), (b[1], b[2])]
        return m1a, m2a, va

    def victims(net, m1a, m2a, va):
        hit = set()
        for p, lo, hi in m1a:
            hit |= {n for a, b, n in rcol[p] if n != net and not (hi + s1 <= a or lo >= b + s1)}
            if not (clash_m1(p, lo, hi, net, True) is not None):
                raise RuntimeError(f"{CELL}: soft path of {net} crosses a terminal at {p}")
            hist[("m1", p)] = hist.get(("m1", p), 0) + 1
        for p, i in m2a:
            h = {own[(q, i)] for q in (p - 1, p, p + 1) if own.get((q, i), net) != net}
            if h:
                hist[("m2", p, i)] = hist.get(("m2", p, i), 0) + 1
            hit |= h
        for p, i in va:
            h = {vias[q] for q in ((p - 1, i), (p + 1, i), (p, i - 1), (p, i + 1), (p, i)) if q in vias}
            h.discard(net)
            if h:
                hist[("v", p, i)] = hist.get(("v", p, i), 0) + 1
            hit |= h
        return hit

    def commit(net, m1a, m2a, va):
        for p, lo, hi in m1a:
            add_m1(net, p, lo, hi)
        for q in m2a:
            own[q] = net
        for q in va:
            vias[q] = net

    def route_net(net, soft):
        """Route every terminal of ``net``; returns the set of nets it ripped up, or None."""
        tl = sorted(terms[net].items())
        extra = []
        if net == DPIN:
            extra = [("m2", pos_lo)]
        if net == QPIN:
            extra = [("m2", pos_hi)]
        first_p, (lo, hi) = tl[0]
        todo = [(p, lh) for p, lh in tl[1:]] + extra
        if not todo:
            return set()
        src = entries(net, first_p, lo, hi, soft)
        stub0 = {n: (first_p, lo, hi) for n in src}
        have_tree, connected, ripped = False, {first_p}, set()
        while todo:
            todo.sort(key=lambda it: abs(it[0] - first_p) if it[0] != "m2" else abs(it[1] - first_p))
            item = todo.pop(0)
            if item[0] == "m2":
                q = item[1]
                tg = {(2, q, i): 0.0 for i in TR if clash_m2(q, i, net, soft) is not None}
                other = {QPIN: DPIN, DPIN: QPIN}.get(net)
                if other in done_tracks:
                    tg.pop((2, q, done_tracks[other]), None)
                stubs = {}
            else:
                p, (lo2, hi2) = item
                tg = entries(net, p, lo2, hi2, soft)
                stubs = {n: (p, lo2, hi2) for n in tg}
            sources = src if not have_tree else {n: 0.0 for n in tree_nodes(net, connected)}
            path = search(net, sources, tg, False)
            if path is None and soft:
                path = search(net, sources, tg, True)
            if path is None:
                return None
            st = dict(stubs)
            if not have_tree:
                st.update({n: stub0[n] for n in [path[0][:3] + (0,)] if n in stub0})
            m1a, m2a, va = shapes(net, path, st)
            hit = victims(net, m1a, m2a, va)
            for v in sorted(hit):
                rip(v)
            ripped |= hit
            commit(net, m1a, m2a, va)
            if item[0] != "m2":
                connected.add(item[0])
            elif net in (DPIN, QPIN):
                done_tracks[net] = path[-1][2]
            have_tree = True
        return ripped

    order = sorted((n for n in terms if len(terms[n]) > 1 or n in (DPIN, QPIN)),
                   key=lambda n: (n not in HOME, -(max(terms[n]) - min(terms[n])), n))
    queue = list(order)
    rips = 0
    while queue:
        net = queue.pop(0)
        got = route_net(net, soft=False)
        if got is None:
            rip(net)
            got = route_net(net, soft=True)
            if got is None:
                raise RuntimeError(f"{CELL}: {net} cannot be routed even over the other nets")
            rips += len(got)
            if rp.debug:
                print("ripped", sorted(got), "for", net)
            queue += sorted(got)
        if rips > 2000:
            raise RuntimeError(f"{CELL}: routing does not converge (queue {queue})")
    for (net, p), ivs in sorted(m1s.items()):
        for a, b in ivs:
            m1.append((net, X(p), a, b))
    for (p, i), net in sorted(vias.items()):
        via1.append((net, X(p), t[i]))
    col = {p: base[p] + rcol[p] for p in base}
    runs = {}
    for (p, i), net in sorted(own.items(), key=lambda kv: (kv[0][1], kv[0][0])):
        r = runs.setdefault((net, i), [])
        if r and r[-1][1] == p - 1:
            r[-1][1] = p
        else:
            r.append([p, p])
    pins_on = {}
    for (net, i), rs in sorted(runs.items()):
        for a, b in rs:
            x1, x2 = X(a) - ve, X(b) + ve
            if net == DPIN and a == pos_lo:
                x1 = 0.0
            if net == QPIN and b == pos_hi:
                x2 = width
                x1 = min(x1, width - g.m2_min_len)
            m2.append((net, t[i], x1, x2))
            if (net == DPIN and x1 == 0.0) or (net == QPIN and x2 == width) or \
                    (net in rp.long_pins and (net not in pins_on or x2 - x1 > pins_on[net][2] - pins_on[net][1])):
                pins_on[net] = (i, x1, x2)

    # Metal1 area (M1.d): every Metal1 piece of a net in a column at least m1_min_len long
    for p in sorted(col):
        by = {}
        for a, b, n in col[p]:
            if n in (VSS, VDD):
                continue
            by.setdefault(n, []).append((a, b))
        for n, ivs in sorted(by.items()):
            ivs.sort()
            merged = [list(ivs[0])]
            for a, b in ivs[1:]:
                if a <= merged[-1][1] + 1e-9:
                    merged[-1][1] = max(merged[-1][1], b)
                else:
                    merged.append([a, b])
            for a, b in merged:
                if b - a >= g.m1_min_len - 1e-9:
                    continue
                grow = g.m1_min_len - (b - a)
                for na, nb in ((a, a + g.m1_min_len), (b - g.m1_min_len, b),
                               (a - grow / 2, b + grow / 2)):
                    na, nb = snap(na), snap_up(nb)
                    if free(p, na, nb, n, col):
                        m1.append((n, X(p), na, nb))
                        col[p].append((na, nb, n))
                        break
                else:
                    raise RuntimeError(f"{CELL}: no room to grow Metal1 of {n} at position {p}")

    # CLK: the Metal3 column on the 0.48 grid nearest the middle of the CLK terminals, over a
    # CLK Metal2 wire (Via2 at least M2 end enclosure inside it)
    ve2 = g.v2 / 2 + g.m2_end
    mid = (X(min(terms[CLK])) + X(max(terms[CLK]))) / 2
    cands = [(abs(g.column_x(k) - mid), g.column_x(k), i)
             for (n, i), rs in runs.items() if n == CLK for a, b in rs
             for k in range(int(width / g.col)) if X(a) - ve + ve2 <= g.column_x(k) <= X(b) + ve - ve2]
    if not cands:
        raise RuntimeError(f"{CELL}: no 0.48 column over a {CLK} Metal2 wire for the clock Metal3")
    _, xm3, ci = min(cands)
    m3_lo = snap_up(g.m3_clear)  # clear of the rail via stacks
    m3 = ((CLK, xm3, m3_lo, snap(g.height - m3_lo)),)
    via2 = ((CLK, xm3, t[ci]),)

    def m2pin(net):
        i, x1, x2 = pins_on[net]
        return (net, "Metal2", snap(x1), snap(t[i] - g.m2_w / 2), snap(x2), snap(t[i] + g.m2_w / 2))

    # D: the pin is the wire's piece at the left edge (up to its first via, at least M2.d long)
    di, dx1, dx2 = pins_on[DPIN]
    pins_on[DPIN] = (di, 0.0, max(min(X(p) for p in terms[DPIN]) + ve, g.m2_min_len))
    pins = (m2pin(DPIN), m2pin(QPIN)) + tuple(m2pin(n) for n in rp.long_pins) + (
            (CLK, "Metal3", snap(xm3 - g.m3_w / 2), m3_lo, snap(xm3 + g.m3_w / 2), snap(g.height - m3_lo)),)
    labels = []
    for net in rp.labelled:
        p, (lo, hi) = sorted(terms[net].items())[0]
        labels.append((net, "Metal1.text", X(p), snap((lo + hi) / 2)))
    n_islands = len(NMOS)
    n_mos = sum(isinstance(s, tuple) for _, seq in NMOS + PMOS for s in seq)
    notes = (f"{CELL}: {width:.2f} x {g.height:.2f} um = {width * g.height:.2f} um2, {n_mos} transistors, "
             f"{n_islands} NMOS islands in ptap rings, gate pitch {pitch:.2f} um",
             "Metal2: " + ", ".join(f"{n} t{i} {X(a):.2f}..{X(b):.2f}" for (n, i), rs in sorted(runs.items())
                                    for a, b in rs),
             f"clock Metal3 at x={xm3:.2f}, {m3_lo:.2f}..{g.height - m3_lo:.2f} um")
    return CellPlan(name=CELL, width=width, pitch=pitch, islands=islands, ring_x=ring_x, notes=notes,
                    m1=tuple((n, x, snap(a), snap(b)) for n, x, a, b in m1),
                    via1=tuple((n, x, snap(y)) for n, x, y in via1),
                    m2=tuple((n, snap(y), snap(a), snap(b)) for n, y, a, b in m2),
                    via2=via2, m3=m3, pins=pins, labels=tuple(labels))
