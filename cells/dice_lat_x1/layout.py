"""dice_lat_x1 layout: explicit placement and routing (data for itsel.layout).

20 transistors (schematic CDL: input inverters D->DN and D->DI->DB, four pass
gates, the DICE core X0..X3 and the Q inverter on X1).

Columns: in every island, source/drain columns and gates alternate at half the
pitch (pitch = S/D column to S/D column).  Two NMOS islands, each in its own
ptap ring hole (one ring segment between them):
  B  DI |MN11 D| VSS |MN8 D| DN |MN7 G| X3 |MN3 X0| VSS |MN2 X3| X2 |MN6 G| DB
  A  DN |MN5 G| X1 |MN1 X2| VSS |MN9 DI| DB |MN4 G| X0 |MN0 X1| VSS |MN10 X1| Q
so the DICE nodes that hold the same value (X0/X2 and X1/X3) never share an
island (B holds X3, X2; A holds X1, X0).  PMOS islands (pairs around a VDD
column) over NMOS columns of the same gate or drain nets:
  B0  DI |MP11 D| VDD |MP8 D| DN       B6  X3 |MP3 X2| VDD |MP0 X3| X0
  A2  X1 |MP1 X0| VDD |MP9 DI| DB      A8  X2 |MP2 X1| VDD |MP10 X1| Q
(PMOS pairs also keep X0/X2 and X1/X3 apart).  Both D inverters sit next to
the D pin (B1, B3), so D is short.

X1 (the Q inverter's input) is three straight Metal1 columns (A2: MN5/MN1/MP1
drains, A9: MN0+MP2 gates, A11: MN10+MP10 gates) joined by one Metal2 wire on
t10 with no wire on the tracks beside it; X3 likewise (B6, B9, t10).  The
DICE cross links (X1-X2, X3-X0) make X0 and X2 span both islands: X0 on t6,
X2 on t1 and t8 joined by a Metal1 column over the ring segment; their
neighbours are DB (same value) or nothing, except X2-DN on t1/t2 over the ring.
G runs on t4 beside DI (t3; nothing on t5 over its length); DB (t7) and DN
(t2) are far apart.
Metal2 tracks (y = 0.21 + 0.42 i): t1 X2, t2 DN, t3 DI, t4 G, t5 D pin,
t6 X0, t7 DB, t8 X2, t9 Q pin, t10 X1 / X3.

Widths: none here.  Each Mos is placed by its CDL name; the generator gives
it the CDL's width, and the Metal1 that depends on widths (source/drain
straps, PMOS gate contacts) is read back through g.strap / g.gate_m1.  The
plan holds every NMOS from 0.30 to 0.74 um and every PMOS from 0.30 to
1.73 um, except MP2 (up to 1.655: its X2 strap meets X0's wire on A8) and
MP3 (up to 1.155: its gate contact meets X0's wire on B7); past those the
build stops with an error naming the device.
"""
import math

from itsel.layout.generator import CellPlan, Island, Mos
from itsel.layout.primitives import snap, snap_up


def plan(g):
    # pitch: a gate pad (Cont + 2 Cnt.d) Gat.d from the S/D Activ, and a Via1
    # pad M1.b from a neighbouring Metal1 line
    half = snap_up(max(g.sd_half + g.poly_act + g.cont / 2 + g.poly_cont,
                       g.m1_w / 2 + g.m1_sp + g.v1 / 2 + g.v1_side))
    pitch = 2 * half
    edge = g.ring_w / 2 + g.act_sp + g.sd_half  # cell edge -> first S/D column
    gap = 2 * g.sd_half + 2 * g.act_sp + g.ring_w  # S/D column -> S/D column across a ring
    need = 2 * edge + (12 + 12) * half + gap
    ncols = math.ceil(need / g.col - 1e-9)
    width = snap(ncols * g.col)
    off = snap((width - need) / 2)

    xb = snap(off + edge)
    xa = snap(xb + 12 * half + gap)
    B = [snap(xb + k * half) for k in range(13)]
    A = [snap(xa + k * half) for k in range(13)]
    xr = snap(B[12] + gap / 2)  # interior ring segment (free for a Metal1 column)

    # device widths: the CDL's (the generator fills each Mos in from it); the
    # Metal1 that depends on them is read back through g.strap / g.gate_m1
    VSS, VDD = g.ground, g.power
    nB, nA, pB0, pB6, pA2, pA8 = islands = (
        Island("n", B[0], ("DI", Mos("MN11", "D"), VSS, Mos("MN8", "D"), "DN",
                           Mos("MN7", "G"), "X3", Mos("MN3", "X0"), VSS,
                           Mos("MN2", "X3"), "X2", Mos("MN6", "G"), "DB")),
        Island("n", A[0], ("DN", Mos("MN5", "G"), "X1", Mos("MN1", "X2"), VSS,
                           Mos("MN9", "DI"), "DB", Mos("MN4", "G"), "X0",
                           Mos("MN0", "X1"), VSS, Mos("MN10", "X1"), "Q")),
        Island("p", B[0], ("DI", Mos("MP11", "D"), VDD, Mos("MP8", "D"), "DN")),
        Island("p", B[6], ("X3", Mos("MP3", "X2"), VDD, Mos("MP0", "X3"), "X0")),
        Island("p", A[2], ("X1", Mos("MP1", "X0"), VDD, Mos("MP9", "DI"), "DB")),
        Island("p", A[8], ("X2", Mos("MP2", "X1"), VDD, Mos("MP10", "X1"), "Q")),
    )

    t = [g.track_y(i) for i in range(12)]
    vh = g.v1 / 2 + g.m1_end  # Via1 pad half height (M1 end-cap)
    ve = g.v1 / 2 + g.m2_end  # Metal2 wire end past a Via1 centre
    n_lo, n_hi = g.gate_m1("MN0")  # Metal1 on an NMOS gate contact (same for all: slice)
    pp_hi = lambda name: g.gate_m1(name)[1]  # noqa: E731  top of the Metal1 on a PMOS gate contact
    n_bot = lambda isl, k: g.strap(isl, k)[0]  # noqa: E731  bottom of an NMOS S/D strap (column k)
    p_top = lambda isl, k: g.strap(isl, k)[1]  # noqa: E731  top of a PMOS S/D strap (column k)
    g_top = snap_up(max(t[4] + vh, n_lo + g.m1_min_len))  # G gate lines: M1.d area

    def up_to_gate(y, name):
        """Metal1 from a Via1 on track y to a PMOS gate contact, wherever the
        device's width puts the contact (above or below the via), and at
        least M1.d long."""
        lo = min(y - vh, pp_hi(name))
        return lo, max(pp_hi(name), y - vh + g.m1_min_len)

    m1 = (
        ("DI", B[0], n_bot(nB, 0), p_top(pB0, 0)),
        ("D", B[1], n_lo, pp_hi("MP11")),
        ("D", B[3], n_lo, pp_hi("MP8")),
        ("DN", B[4], n_bot(nB, 2), p_top(pB0, 2)),
        ("G", B[5], n_lo, g_top),
        ("X3", B[6], n_bot(nB, 3), p_top(pB6, 0)),
        ("X0", B[7], n_lo, t[6] + vh),
        ("X2", B[7], *up_to_gate(t[8], "MP3")),
        ("X3", B[9], n_lo, t[10] + vh),
        ("X2", B[10], t[1] - vh, t[1] - vh + g.m1_min_len),
        ("X0", B[10], t[6] - vh, p_top(pB6, 2)),
        ("G", B[11], n_lo, g_top),
        ("DB", B[12], n_bot(nB, 6), t[7] + vh),
        ("X2", xr, t[1] - vh, t[8] + vh),
        ("DN", A[0], n_bot(nA, 0), t[2] + vh),  # strap to the t2 via, however narrow MN5 is
        ("G", A[1], n_lo, g_top),
        ("X1", A[2], n_bot(nA, 1), p_top(pA2, 0)),
        ("X2", A[3], t[1] - vh, n_hi),
        ("X0", A[3], *up_to_gate(t[6], "MP1")),
        ("DI", A[5], n_lo, pp_hi("MP9")),
        ("DB", A[6], n_bot(nA, 3), p_top(pA2, 2)),
        ("G", A[7], n_lo, g_top),
        ("X0", A[8], n_bot(nA, 4), t[6] + vh),
        ("X2", A[8], t[8] - vh, p_top(pA8, 0)),
        ("X1", A[9], n_lo, t[10] + vh),
        ("X1", A[11], n_lo, t[10] + vh),
        ("Q", A[12], n_bot(nA, 6), p_top(pA8, 2)),
    )
    via1 = (
        ("X2", B[10], t[1]), ("X2", xr, t[1]), ("X2", A[3], t[1]),
        ("DN", B[4], t[2]), ("DN", A[0], t[2]),
        ("G", B[5], t[4]), ("G", B[11], t[4]), ("G", A[1], t[4]), ("G", A[7], t[4]),
        ("DI", B[0], t[3]), ("DI", A[5], t[3]),
        ("D", B[1], t[5]), ("D", B[3], t[5]),
        ("X0", B[7], t[6]), ("X0", B[10], t[6]), ("X0", A[3], t[6]), ("X0", A[8], t[6]),
        ("DB", B[12], t[7]), ("DB", A[6], t[7]),
        ("X2", B[7], t[8]), ("X2", xr, t[8]), ("X2", A[8], t[8]),
        ("Q", A[12], t[9]),
        ("X3", B[6], t[10]), ("X3", B[9], t[10]),
        ("X1", A[2], t[10]), ("X1", A[9], t[10]), ("X1", A[11], t[10]),
    )
    q_x1 = min(A[12] - ve, width - g.m2_min_len)  # Q pin wire: M2.d area
    m2 = (
        ("X2", t[1], B[10] - ve, A[3] + ve),
        ("DN", t[2], B[4] - ve, A[0] + ve),
        ("DI", t[3], B[0] - ve, A[5] + ve),
        ("G", t[4], B[5] - ve, A[7] + ve),
        ("D", t[5], 0.0, B[3] + ve),
        ("X0", t[6], B[7] - ve, A[8] + ve),
        ("DB", t[7], B[12] - ve, A[6] + ve),
        ("X2", t[8], B[7] - ve, A[8] + ve),
        ("Q", t[9], q_x1, width),
        ("X3", t[10], B[6] - ve, B[9] + ve),
        ("X1", t[10], A[2] - ve, A[11] + ve),
    )
    # clock: Metal3 on the 0.48 column nearest the middle of the G wire, but
    # not over the X2 Metal1 column on the ring segment
    mid = (B[5] + A[7]) / 2
    k = int(round((mid - g.col / 2) / g.col))
    if abs(g.column_x(k) - xr) < g.col / 2:
        k += 1
    xg = g.column_x(k)
    m3_lo = snap_up(g.m3_clear)  # clear of the rail via stacks (and of a stacked row's clock line)
    m3 = (("G", xg, m3_lo, snap(g.height - m3_lo)),)
    via2 = (("G", xg, t[4]),)
    pins = (
        ("D", "Metal2", 0.0, snap(t[5] - g.m2_w / 2), snap(B[3] + ve), snap(t[5] + g.m2_w / 2)),
        ("Q", "Metal2", snap(q_x1), snap(t[9] - g.m2_w / 2), width, snap(t[9] + g.m2_w / 2)),
        ("G", "Metal3", snap(xg - g.m3_w / 2), m3_lo, snap(xg + g.m3_w / 2), snap(g.height - m3_lo)),
    )
    labels = tuple((net, "Metal1.text", x, y) for net, x, y in
                   (("X0", A[8], t[6]), ("X1", A[2], t[10]), ("X2", B[10], t[1]), ("X3", B[6], t[10]),
                    ("DN", B[4], t[2]), ("DB", A[6], t[7]), ("DI", B[0], t[3])))
    notes = (f"dice_lat_x1: {width:.2f} x {g.height:.2f} um = {width * g.height:.2f} um2, "
             f"2 NMOS islands in ptap rings (X3,X2 | X1,X0), gate pitch {pitch:.2f} um",
             f"same-value DICE nodes on separate islands: NMOS drains X0-X2 {A[8] - B[10]:.2f} um apart, "
             f"X1-X3 {A[2] - B[6]:.2f} um apart; clock Metal3 at x={xg:.2f}")
    return CellPlan(name="dice_lat_x1", width=width, pitch=pitch, islands=islands, ring_x=(xr,),
                    notes=notes,
                    m1=tuple((n, x, snap(y1), snap(y2)) for n, x, y1, y2 in m1),
                    via1=via1, m2=tuple((n, y, snap(x1), snap(x2)) for n, y, x1, x2 in m2),
                    via2=via2, m3=m3, pins=pins, labels=labels)
