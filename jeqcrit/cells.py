import re
from dataclasses import dataclass, field

SUPPLIES = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
FILTER = "sky130_fd_sc_hd__inv_1"


@dataclass(frozen=True)
class Stimulus:
    """How one output edge of an arc is made: the switching input, the
    levels of the other inputs, and the output level before the edge."""
    switch: str
    switch_rises: bool
    levels: dict
    output_before: int


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    timing_type: str
    timing_sense: str
    rise: Stimulus
    fall: Stimulus

    def stimulus(self, edge):
        return self.rise if edge == "rise" else self.fall

    @property
    def name(self):
        return f"{self.related}_{self.pin}"


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    arcs: tuple
    clocks: tuple = ()
    ff: dict = field(default_factory=dict)
    capacitance_levels: dict = field(default_factory=dict)
    area: float = 0.0

    @property
    def short(self):
        return self.name.split("__")[1]


CELLS = {
    "sky130_fd_sc_hd__inv_1": Cell(
        name="sky130_fd_sc_hd__inv_1",
        inputs=("A",),
        outputs={"Y": "(!A)"},
        arcs=(Arc("A", "Y", "combinational", "negative_unate",
                  rise=Stimulus("A", False, {}, 0),
                  fall=Stimulus("A", True, {}, 1)),),
        area=3.7536,
    ),
    "sky130_fd_sc_hd__dfxtp_1": Cell(
        name="sky130_fd_sc_hd__dfxtp_1",
        inputs=("CLK", "D"),
        outputs={"Q": "IQ"},
        arcs=(Arc("CLK", "Q", "rising_edge", "non_unate",
                  rise=Stimulus("CLK", True, {"D": 1}, 0),
                  fall=Stimulus("CLK", True, {"D": 0}, 1)),),
        clocks=("CLK",),
        ff={"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D"},
        capacitance_levels={"CLK": 0, "D": 0},
        area=20.0192,
    ),
}


class CellError(ValueError):
    pass


def cell(name):
    if name not in CELLS:
        short = {c.short: c for c in CELLS.values()}
        if name in short:
            return short[name]
        raise CellError(f"no cell {name!r}; jeqcrit knows {', '.join(CELLS)}")
    return CELLS[name]


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CellError(f"netlist has no .subckt {name}")
    return match.group(1).split()


def output_stage_gate(text, name, pin):
    """The node that drives the gates of the devices on an output pin.

    A stored state is set through this node with .nodeset, because the
    output pin itself sits behind an inverter and a nodeset there does not
    reach the latch."""
    body = text.split(f".subckt {name}", 1)[-1]
    gates = set()
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith(("X", "M")) or len(fields) < 5:
            continue
        drain, gate, source = fields[1], fields[2], fields[3]
        if pin in (drain, source):
            gates.add(gate)
    if len(gates) != 1:
        raise CellError(f"{name}: output {pin} is driven from {sorted(gates) or 'no gate'}, "
                        "not from one node")
    return gates.pop()
