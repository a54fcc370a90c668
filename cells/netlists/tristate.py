"""Three-state inverters."""

import hdl21 as h

from .devices import WMIN, nfet, pfet


@h.module
class at_einvp_1:
    """Z = TE ? !A : z. The enable devices sit on the rail side of each stack."""

    A, TE = h.Inputs(2)
    Z = h.Output()
    VGND, VNB, VPB, VPWR = h.Ports(4)
    te_b, pu, pd = h.Signals(3)

    # enable inverter, at the least width because it drives one gate
    mp0 = pfet(w=WMIN)(d=te_b, g=TE, s=VPWR, b=VPB)
    mn0 = nfet(w=WMIN)(d=te_b, g=TE, s=VGND, b=VNB)

    # output stack
    mp1 = pfet()(d=pu, g=te_b, s=VPWR, b=VPB)
    mp2 = pfet()(d=Z, g=A, s=pu, b=VPB)
    mn1 = nfet()(d=pd, g=TE, s=VGND, b=VNB)
    mn2 = nfet()(d=Z, g=A, s=pd, b=VNB)


CELLS = {"at_einvp_1": (at_einvp_1, "A TE VGND VNB VPB VPWR Z")}
