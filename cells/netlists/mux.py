"""Multiplexers."""

import hdl21 as h

from .devices import nfet, pfet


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


CELLS = {"at_mux2i_1": (at_mux2i_1, "A0 A1 S VGND VNB VPB VPWR Y")}
