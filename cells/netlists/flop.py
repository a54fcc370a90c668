"""Flip-flops."""

from decimal import Decimal

import hdl21 as h

from .devices import WMIN, WN, WP, nfet, pfet

# stack M2 to M4: STACK_FINGERS fingers of STACK_W each (a row's N finger is at most WN wide)
STACK_FINGERS = 2
STACK_W = WN
# clock inverter NMOS: its length sets the overlap window
CLKB_L = Decimal("1.7")
# M6 (gate CLK) and M7 (gate V1): long enough that QI falls after V1 has settled
M6_L = Decimal("1.0")
M7_L = Decimal("0.7")
if STACK_FINGERS not in (2, 3):
    raise ValueError(f"the stack is drawn in 2 or 3 fingers, not {STACK_FINGERS}")


@h.module
class at_dfxtp_ov_1:
    """Overlap-based positive-edge DFF. CLK and the local CLKB are both high for the
    inverter's fall delay, and V1 evaluates D in that window. Two inverters drive Q
    from the dynamic node QI."""

    CLK, D = h.Inputs(2)
    Q = h.Output()
    VGND, VNB, VPB, VPWR = h.Ports(4)
    clkb, v1, qi, qb, n67, n1a, n2a, n1b, n2b = h.Signals(9)
    if STACK_FINGERS == 3:
        n1c, n2c = h.Signals(2)

    # clock inverter
    mp0 = pfet(w=WMIN)(d=clkb, g=CLK, s=VPWR, b=VPB)
    mn0 = nfet(w=WMIN, l=CLKB_L)(d=clkb, g=CLK, s=VGND, b=VNB)

    # first stage: precharge, and the stack in two fingers (CLKB at V1, CLK at the rail)
    mp1 = pfet(w=WMIN)(d=v1, g=CLK, s=VPWR, b=VPB)
    mn2a = nfet(w=STACK_W)(d=v1, g=clkb, s=n1a, b=VNB)
    mn4a = nfet(w=STACK_W)(d=n1a, g=D, s=n2a, b=VNB)
    mn3a = nfet(w=STACK_W)(d=n2a, g=CLK, s=VGND, b=VNB)
    mn2b = nfet(w=STACK_W)(d=v1, g=clkb, s=n1b, b=VNB)
    mn4b = nfet(w=STACK_W)(d=n1b, g=D, s=n2b, b=VNB)
    mn3b = nfet(w=STACK_W)(d=n2b, g=CLK, s=VGND, b=VNB)
    if STACK_FINGERS == 3:
        mn2c = nfet(w=STACK_W)(d=v1, g=clkb, s=n1c, b=VNB)
        mn4c = nfet(w=STACK_W)(d=n1c, g=D, s=n2c, b=VNB)
        mn3c = nfet(w=STACK_W)(d=n2c, g=CLK, s=VGND, b=VNB)

    # second stage. M6 sits at QI and M7 at the rail: QI's fall then reaches V1 only through M5's gate, so V1
    # keeps M5 off and QI reaches 0 V after a capture of 0 that follows a 1, and QI is cut from n67 while CLK
    # is low
    mp5 = pfet(w=WMIN)(d=qi, g=v1, s=VPWR, b=VPB)
    mn6 = nfet(w=WMIN, l=M6_L)(d=qi, g=CLK, s=n67, b=VNB)
    mn7 = nfet(w=WMIN, l=M7_L)(d=n67, g=v1, s=VGND, b=VNB)

    # output inverters; the first one's gates are QI's load, which slows QI's fall
    mp8 = pfet(w=WP)(d=qb, g=qi, s=VPWR, b=VPB)
    mn8 = nfet(w=WN)(d=qb, g=qi, s=VGND, b=VNB)
    mp9 = pfet(w=WP)(d=Q, g=qb, s=VPWR, b=VPB)
    mn9 = nfet(w=WN)(d=Q, g=qb, s=VGND, b=VNB)


CELLS = {"at_dfxtp_ov_1": (at_dfxtp_ov_1, "CLK D VGND VNB VPB VPWR Q")}
