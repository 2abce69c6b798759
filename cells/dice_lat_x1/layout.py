"""dice_lat_x1 layout: explicit placement and routing (data for itsel.layout).

Columns: in every island, source/drain columns and gates alternate at half the
pitch (pitch = S/D column to S/D column).  NMOS islands (left to right):
  A  DN |MN8 D| VSS |MN9 DN| DB |MN4 G| X0 |MN0 X1| VSS        (node X0)
  BC DN |MN7 G| X3 |MN3 X0| VSS |MN2 X3| X2 |MN6 G| DB         (nodes X3, X2)
  D  DN |MN5 G| X1 |MN1 X2| VSS |MN10 X1| Q                    (node X1)
each in its own ptap ring hole, so the DICE pairs that hold the same value
(X0/X2 and X1/X3) never share an island.  PMOS islands sit over the NMOS
columns of the same nets so that drains join with one vertical Metal1 line.
NMOS gate contacts sit above the NMOS islands, PMOS gate contacts below the
PMOS islands; each signal's NMOS and PMOS gates join in metal.
Metal2 tracks (y = 0.21 + 0.42 i): t1 DB, t2 DN, t3 G, t4 DN link / X1,
t5 D pin / X0 / X2, t6 X3 / Q pin, t8 X3 / X1, t9 X0, t10 X2.
"""
import math

from itsel.layout.generator import NMOS_W_MAX, CellPlan, Island, Mos
from itsel.layout.primitives import snap, snap_up


def plan(g):
    # pitch: a gate pad (Cont + 2 Cnt.d) Gat.d from the S/D Activ, and a Via1
    # pad M1.b from a neighbouring Metal1 line
    half = snap_up(max(g.sd_half + g.poly_act + g.cont / 2 + g.poly_cont,
                       g.m1_w / 2 + g.m1_sp + g.v1 / 2 + g.v1_side))
    pitch = 2 * half
    edge = g.ring_w / 2 + g.act_sp + g.sd_half  # cell edge -> first S/D column
    gap = 2 * g.sd_half + 2 * g.act_sp + g.ring_w  # S/D column -> S/D column across a ring
    need = 2 * edge + (8 + 8 + 6) * half + 2 * gap
    ncols = math.ceil(need / g.col - 1e-9)
    width = snap(ncols * g.col)
    off = snap((width - need) / 2)

    xa = snap(off + edge)
    xb = snap(xa + 8 * half + gap)
    xd = snap(xb + 8 * half + gap)
    a = [snap(xa + k * half) for k in range(9)]
    b = [snap(xb + k * half) for k in range(9)]
    d = [snap(xd + k * half) for k in range(7)]
    ring_x = (snap(a[8] + gap / 2), snap(b[8] + gap / 2))

    WN, WS, WP, WQ = 0.74, 0.55, 1.12, 0.42  # from the CDL (MN8.. / MN0.. / MP8.. / MP0..)
    islands = (
        Island("n", a[0], ("DN", Mos("MN8", "D", WN), "VSS", Mos("MN9", "DN", WN), "DB",
                           Mos("MN4", "G", WN), "X0", Mos("MN0", "X1", WS), "VSS")),
        Island("n", b[0], ("DN", Mos("MN7", "G", WN), "X3", Mos("MN3", "X0", WS), "VSS",
                           Mos("MN2", "X3", WS), "X2", Mos("MN6", "G", WN), "DB")),
        Island("n", d[0], ("DN", Mos("MN5", "G", WN), "X1", Mos("MN1", "X2", WS), "VSS",
                           Mos("MN10", "X1", WN), "Q")),
        Island("p", a[0], ("DN", Mos("MP8", "D", WP), "VDD", Mos("MP9", "DN", WP), "DB")),
        Island("p", a[6], ("X0", Mos("MP0", "X3", WQ), "VDD")),
        Island("p", b[2], ("X3", Mos("MP3", "X2", WQ), "VDD", Mos("MP2", "X1", WQ), "X2")),
        Island("p", d[2], ("X1", Mos("MP1", "X0", WQ), "VDD", Mos("MP10", "X1", WP), "Q")),
    )

    t = [g.track_y(i) for i in range(12)]
    vh = g.v1 / 2 + g.m1_end  # Via1 pad half height (M1 end-cap)
    ve = g.v1 / 2 + g.m2_end  # Metal2 wire end past a Via1 centre
    hc = g.cont / 2 + g.m1_end
    npad = g.npad_cy(NMOS_W_MAX)
    n_lo = npad - hc  # bottom of the Metal1 on an NMOS gate contact
    p_big = g.ppad_cy(WP) + hc  # top of the Metal1 on a 1.12 um PMOS gate contact
    p_small_lo = g.ppad_cy(WQ) - hc  # bottom of the Metal1 on a 0.42 um PMOS gate contact
    p_small_hi = g.ppad_cy(WQ) + hc
    nsd = lambda w: g.contacts(g.nmos_y0, g.nmos_y0 + w)  # noqa: E731
    psd = lambda w: g.contacts(g.pmos_top - w, g.pmos_top)  # noqa: E731
    n_bot = lambda w: nsd(w)[0] - hc  # noqa: E731
    p_top = lambda w: psd(w)[-1] + hc  # noqa: E731
    g_top = snap_up(max(t[3] + vh, n_lo + g.m1_min_len))  # G gate lines: M1.d area

    m1 = (
        ("DN", a[0], n_bot(WN), p_top(WP)),
        ("D", a[1], n_lo, p_big),
        ("DN", a[3], n_lo, p_big),
        ("DB", a[4], n_bot(WN), p_top(WP)),
        ("G", a[5], n_lo, g_top),
        ("X0", a[6], n_bot(WS), p_top(WQ)),
        ("X1", a[7], n_lo, t[4] + vh),
        ("X3", a[7], t[8] - vh, p_small_hi),
        ("G", b[1], n_lo, g_top),
        ("X3", b[2], n_bot(WS), p_top(WQ)),
        ("X0", b[3], n_lo, t[5] + vh),
        ("X2", b[3], p_small_lo, t[10] + vh),
        ("X3", b[5], n_lo, t[6] + vh),
        ("X1", b[5], t[8] - vh, p_small_hi),
        ("X2", b[6], n_bot(WS), p_top(WQ)),
        ("G", b[7], n_lo, g_top),
        ("G", d[1], n_lo, g_top),
        ("X1", d[2], n_bot(WS), p_top(WQ)),
        ("X2", d[3], n_lo, t[5] + vh),
        ("X0", d[3], min(t[9] - vh, snap(p_small_hi - g.m1_min_len)), p_small_hi),
        ("X1", d[5], n_lo, p_big),
        ("Q", d[6], n_bot(WN), p_top(WP)),
    )
    via1 = (
        ("DB", a[4], t[1]), ("DB", b[8], t[1]),
        ("DN", a[0], t[2]), ("DN", b[0], t[2]), ("DN", d[0], t[2]),
        ("G", a[5], t[3]), ("G", b[1], t[3]), ("G", b[7], t[3]), ("G", d[1], t[3]),
        ("DN", a[0], t[4]), ("DN", a[3], t[4]),
        ("X1", a[7], t[4]), ("X1", d[2], t[4]), ("X1", d[5], t[4]),
        ("D", a[1], t[5]),
        ("X0", a[6], t[5]), ("X0", b[3], t[5]),
        ("X2", b[6], t[5]), ("X2", d[3], t[5]),
        ("X3", b[2], t[6]), ("X3", b[5], t[6]),
        ("Q", d[6], t[6]),
        ("X3", a[7], t[8]), ("X3", b[2], t[8]),
        ("X1", b[5], t[8]), ("X1", d[2], t[8]),
        ("X0", a[6], t[9]), ("X0", d[3], t[9]),
        ("X2", b[3], t[10]), ("X2", b[6], t[10]),
    )
    m2 = (
        ("DB", t[1], a[4] - ve, b[8] + ve),
        ("DN", t[2], a[0] - ve, d[0] + ve),
        ("G", t[3], a[5] - ve, d[1] + ve),
        ("DN", t[4], a[0] - ve, a[3] + ve),
        ("X1", t[4], a[7] - ve, d[5] + ve),
        ("D", t[5], 0.0, a[1] + ve),
        ("X0", t[5], a[6] - ve, b[3] + ve),
        ("X2", t[5], b[6] - ve, d[3] + ve),
        ("X3", t[6], b[2] - ve, b[5] + ve),
        ("Q", t[6], d[6] - ve, width),
        ("X3", t[8], a[7] - ve, b[2] + ve),
        ("X1", t[8], b[5] - ve, d[2] + ve),
        ("X0", t[9], a[6] - ve, d[3] + ve),
        ("X2", t[10], b[3] - ve, b[6] + ve),
    )
    # clock: Metal3 on the 0.48 column nearest the middle of the G wire
    mid = (a[5] + d[1]) / 2
    k = int(round((mid - g.col / 2) / g.col))
    xg = g.column_x(k)
    m3_lo = snap_up(g.m3_sp / 2)  # M3.b to a stacked row's clock line
    m3 = (("G", xg, m3_lo, snap(g.height - m3_lo)),)
    via2 = (("G", xg, t[3]),)
    pins = (
        ("D", "Metal2", 0.0, snap(t[5] - g.m2_w / 2), snap(a[1] + ve), snap(t[5] + g.m2_w / 2)),
        ("Q", "Metal2", snap(d[6] - ve), snap(t[6] - g.m2_w / 2), width, snap(t[6] + g.m2_w / 2)),
        ("G", "Metal3", snap(xg - g.m3_w / 2), m3_lo, snap(xg + g.m3_w / 2), snap(g.height - m3_lo)),
    )
    ylab = snap(g.ring_y1(NMOS_W_MAX) + 0.1)
    labels = tuple((net, "Metal1.text", x, ylab) for net, x in
                   (("X0", a[6]), ("X1", d[2]), ("X2", b[6]), ("X3", b[2]), ("DN", a[0]), ("DB", a[4])))
    # the Metal1 joining X0 (its via on t5) to the gate of MN3 (NMOS of X3)
    cut_y = snap((n_lo + 2 * hc + t[5] - vh) / 2)
    interlocks = {"X0-MN3.gate": (snap(b[3] - 0.15), snap(cut_y - 0.1), snap(b[3] + 0.15), snap(cut_y + 0.1))}
    notes = (f"dice_lat_x1: {width:.2f} x {g.height:.2f} um, 3 NMOS islands in ptap rings "
             f"(X0 | X3,X2 | X1), gate pitch {pitch:.2f} um",
             f"same-value DICE nodes on separate islands: NMOS drains X0-X2 {b[6] - a[6]:.2f} um apart, "
             f"X1-X3 {d[2] - b[2]:.2f} um apart; clock Metal3 at x={xg:.2f}")
    return CellPlan(name="dice_lat_x1", width=width, pitch=pitch, islands=islands, ring_x=ring_x,
                    notes=notes,
                    m1=tuple((n, x, snap(y1), snap(y2)) for n, x, y1, y2 in m1),
                    via1=via1, m2=tuple((n, y, snap(x1), snap(x2)) for n, y, x1, x2 in m2),
                    via2=via2, m3=m3, pins=pins, labels=labels, interlocks=interlocks)
