"""What the characteriser needs to know of each cell beyond its netlist."""

import dataclasses

from char.logic import Function

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# input slews are 20-80% times in ns, loads in pF
SLEWS = (0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5)
MAX_TRANSITION = 1.5

# at_dfxtp_ov_1 holds its window only for the CLK edges of the overlap study (doc/overlap.rst): its stated CLK
# slew range, 20-80% in ps. Above 160 ps the race bound fails at the hot corners and a chain of flops races through
# (reports/overlap_sizing.txt).
SLEW_MIN = 20
SLEW_MAX = 160
CLOCK_SLEWS = (SLEW_MIN / 1000, 0.035, 0.05, 0.075, 0.1, 0.13, SLEW_MAX / 1000)
CLOCK_MAX_TRANSITION = SLEW_MAX / 1000
CONSTRAINT_DATA_SLEWS = (0.01, 0.25, 1.5)
CONSTRAINT_CLOCK_SLEWS = (SLEW_MIN / 1000, 0.1, SLEW_MAX / 1000)


def loads(top, count=7, bottom=0.0005):
    ratio = (top / bottom) ** (1 / (count - 1))
    return tuple(round(bottom * ratio ** step, 7) for step in range(count))


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str = None
    three_state: str = None      # the output is off where this is true
    clock: str = None            # a rising-edge flop: Q takes next_state at the clock's rise
    next_state: str = None
    max_load: float = 0.075
    # stored nodes that float: (node, when it floats, its level), as Liberty functions of the pins and Q
    held: tuple = ()

    @property
    def flop(self):
        return self.clock is not None

    @property
    def loads(self):
        return loads(self.max_load)

    def logic(self):
        return Function(self.function)

    def disabled(self):
        return Function(self.three_state) if self.three_state else None

    def slews(self, pin):
        return CLOCK_SLEWS if pin == self.clock else SLEWS

    def max_transition(self, pin):
        return CLOCK_MAX_TRANSITION if pin == self.clock else MAX_TRANSITION

    def ports(self):
        return set(self.inputs) | {self.output} | set(SUPPLIES)


CELLS = {cell.name: cell for cell in (
    Cell("at_einvp_1", ("A", "TE"), "Z", function="!A", three_state="!TE", max_load=0.075),
    Cell("at_mux2i_1", ("A0", "A1", "S"), "Y", function="!((A0&!S)|(A1&S))", max_load=0.07),
    Cell("at_mux4_2", ("A0", "A1", "A2", "A3", "S0", "S1"), "X",
         function="(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)", max_load=0.15),
    Cell("at_dfxtp_ov_1", ("CLK", "D"), "Q", clock="CLK", next_state="D", max_load=0.13,
         held=(("qi", "!CLK", "Q"), ("v1", "CLK", "!Q"))),
)}
