"""Multiplexers."""

from decimal import Decimal

import hdl21 as h

from .devices import WN, WP, nfet, pfet


@h.module
class at_mux2i_1:
    """Y = !(S ? A1 : A0): two three-state inverters sharing Y, enables on the rail side."""

    A0, A1, S = h.Inputs(3)
    Y = h.Output()
    VGND, VNB, VPB, VPWR = h.Ports(4)
    s_b, p0, p1, n0, n1 = h.Signals(5)

    # select inverter
    mp0 = pfet()(d=s_b, g=S, s=VPWR, b=VPB)
    mn0 = nfet()(d=s_b, g=S, s=VGND, b=VNB)

    # A0 leg, on while S is low
    mp1 = pfet()(d=p0, g=S, s=VPWR, b=VPB)
    mp2 = pfet()(d=Y, g=A0, s=p0, b=VPB)
    mn1 = nfet()(d=n0, g=s_b, s=VGND, b=VNB)
    mn2 = nfet()(d=Y, g=A0, s=n0, b=VNB)

    # A1 leg, on while S is high
    mp3 = pfet()(d=p1, g=s_b, s=VPWR, b=VPB)
    mp4 = pfet()(d=Y, g=A1, s=p1, b=VPB)
    mn3 = nfet()(d=n1, g=S, s=VGND, b=VNB)
    mn4 = nfet()(d=Y, g=A1, s=n1, b=VNB)


# transmission gates at the channel's full widths, so that li1 can pass over or under their
# contacts in the crowded tree
TG_N = WN
TG_P = WP


def tgate(a, b, on, off, body_n, body_p, wn=TG_N, wp=TG_P):
    """N and P halves of a transmission gate between a and b, conducting while on is high."""
    return nfet(w=wn)(d=b, g=on, s=a, b=body_n), pfet(w=wp)(d=b, g=off, s=a, b=body_p)


# at_mux4_2's input inverters and S0 level, as chosen by the sweep in doc/cells.rst
IN_N = WN
IN_P = WP
TG1_N = Decimal("0.42")
TG1_P = Decimal("0.64")


@h.module
class at_mux4_2:
    """X = A[S1 S0]. Each input drives an inverter, transmission gates on S0 and then S1
    select among the inverted inputs, and an output inverter of two fingers drives X.

    The lower half holds the input inverters, the S0 level and its inverter, the upper
    half the S1 level, its inverter and the output stage, so only lo and hi cross the
    middle rail.
    """

    A0, A1, A2, A3, S0, S1 = h.Inputs(6)
    X = h.Output()
    VGND, VNB, VPB, VPWR = h.Ports(4)
    a0_b, a1_b, a2_b, a3_b, s0_b, s1_b, lo, hi, xb = h.Signals(9)

    # lower half: input inverters, the S0 inverter and the first level
    mpi0 = pfet(w=IN_P)(d=a0_b, g=A0, s=VPWR, b=VPB)
    mni0 = nfet(w=IN_N)(d=a0_b, g=A0, s=VGND, b=VNB)
    mpi1 = pfet(w=IN_P)(d=a1_b, g=A1, s=VPWR, b=VPB)
    mni1 = nfet(w=IN_N)(d=a1_b, g=A1, s=VGND, b=VNB)
    mpi2 = pfet(w=IN_P)(d=a2_b, g=A2, s=VPWR, b=VPB)
    mni2 = nfet(w=IN_N)(d=a2_b, g=A2, s=VGND, b=VNB)
    mpi3 = pfet(w=IN_P)(d=a3_b, g=A3, s=VPWR, b=VPB)
    mni3 = nfet(w=IN_N)(d=a3_b, g=A3, s=VGND, b=VNB)
    mp0 = pfet()(d=s0_b, g=S0, s=VPWR, b=VPB)
    mn0 = nfet()(d=s0_b, g=S0, s=VGND, b=VNB)
    mn1, mp1 = tgate(a0_b, lo, s0_b, S0, VNB, VPB, TG1_N, TG1_P)
    mn2, mp2 = tgate(a1_b, lo, S0, s0_b, VNB, VPB, TG1_N, TG1_P)
    mn3, mp3 = tgate(a2_b, hi, s0_b, S0, VNB, VPB, TG1_N, TG1_P)
    mn4, mp4 = tgate(a3_b, hi, S0, s0_b, VNB, VPB, TG1_N, TG1_P)

    # upper half: the S1 inverter, the second level and the output inverter
    mp5 = pfet()(d=s1_b, g=S1, s=VPWR, b=VPB)
    mn5 = nfet()(d=s1_b, g=S1, s=VGND, b=VNB)
    mn6, mp6 = tgate(lo, xb, s1_b, S1, VNB, VPB)
    mn7, mp7 = tgate(hi, xb, S1, s1_b, VNB, VPB)
    mp8 = pfet()(d=X, g=xb, s=VPWR, b=VPB)
    mn8 = nfet()(d=X, g=xb, s=VGND, b=VNB)
    mp9 = pfet()(d=X, g=xb, s=VPWR, b=VPB)
    mn9 = nfet()(d=X, g=xb, s=VGND, b=VNB)


MUX4_UPPER = ("mp5", "mn5", "mp6", "mn6", "mp7", "mn7", "mp8", "mn8", "mp9", "mn9")

CELLS = {
    "at_mux2i_1": (at_mux2i_1, "A0 A1 S VGND VNB VPB VPWR Y"),
    "at_mux4_2": (at_mux4_2, "A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X", MUX4_UPPER),
}
