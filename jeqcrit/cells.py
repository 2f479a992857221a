import re
from dataclasses import dataclass, field

class CellError(ValueError):
    pass


class StimulusError(CellError):
    pass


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


EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Arc:
    """One timing arc. An edge that the arc does not have, such as the rise of
    a clear arc, has no stimulus (None)."""
    related: str
    pin: str
    timing_type: str
    timing_sense: str
    rise: Stimulus
    fall: Stimulus

    def stimulus(self, edge):
        found = self.rise if edge == "rise" else self.fall
        if found is None:
            raise StimulusError(f"{self.name} has no {edge} edge")
        return found

    @property
    def edges(self):
        """The output edges the arc has, rise first."""
        return tuple(edge for edge in EDGES if (self.rise if edge == "rise" else self.fall) is not None)

    @property
    def name(self):
        return f"{self.related}_{self.pin}"


@dataclass(frozen=True)
class Cell:
    """A cell as jeqcrit characterises it. outputs maps each output pin to its
    Liberty function, or to ("state_function", text) for a clock gate's
    output. logic gives the output of one pin for input levels and a stored
    level (None for a combinational cell), before and after the inputs
    change, as the cell's own model for checking a stimulus."""
    name: str
    inputs: tuple
    outputs: dict
    arcs: tuple
    logic: object
    clocks: tuple = ()
    ff: dict = field(default_factory=dict)
    latch: dict = field(default_factory=dict)
    gating: dict = field(default_factory=dict)
    capacitance_levels: dict = field(default_factory=dict)
    area: float = 0.0

    @property
    def short(self):
        return self.name.split("__")[1]

    @property
    def stored(self):
        """Whether the cell holds a level, which a bench sets by .nodeset."""
        return bool(self.ff or self.latch or self.gating)


def _inverter(before, after, state):
    return 1 - before["A"], 1 - after["A"]


def _flop(before, after, state):
    # Q changes only on a rising CLK, to the D it had there
    rose = before["CLK"] == 0 and after["CLK"] == 1
    return state, (before["D"] if rose else state)


def _latch(before, after, state):
    # transparent while GATE is high; a falling GATE keeps the D it saw
    level = before["D"] if before["GATE"] else state
    return level, (after["D"] if after["GATE"] else level)


def _flop_reset(before, after, state):
    # RESET_B low clears Q at once and holds it; otherwise a rising CLK takes D
    now = 0 if before["RESET_B"] == 0 else state
    if after["RESET_B"] == 0:
        return now, 0
    rose = before["CLK"] == 0 and after["CLK"] == 1
    return now, (before["D"] if rose else now)


def _flop_enable(before, after, state):
    # a rising CLK takes D while DE is high and keeps Q while DE is low
    rose = before["CLK"] == 0 and after["CLK"] == 1
    taken = before["D"] if before["DE"] else state
    return state, (taken if rose else state)


def _clock_gate(before, after, state):
    # M0 follows GATE while CLK is low; GCLK is CLK and M0
    stored = before["GATE"] if before["CLK"] == 0 else state
    later = after["GATE"] if after["CLK"] == 0 else stored
    return before["CLK"] & stored, after["CLK"] & later


CELLS = {
    "sky130_fd_sc_hd__inv_1": Cell(
        name="sky130_fd_sc_hd__inv_1",
        inputs=("A",),
        outputs={"Y": "(!A)"},
        arcs=(Arc("A", "Y", "combinational", "negative_unate",
                  rise=Stimulus("A", False, {}, 0),
                  fall=Stimulus("A", True, {}, 1)),),
        logic=_inverter,
        area=3.7536,
    ),
    "sky130_fd_sc_hd__dfxtp_1": Cell(
        name="sky130_fd_sc_hd__dfxtp_1",
        inputs=("CLK", "D"),
        outputs={"Q": "IQ"},
        arcs=(Arc("CLK", "Q", "rising_edge", "non_unate",
                  rise=Stimulus("CLK", True, {"D": 1}, 0),
                  fall=Stimulus("CLK", True, {"D": 0}, 1)),),
        logic=_flop,
        clocks=("CLK",),
        ff={"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D"},
        capacitance_levels={"CLK": 0, "D": 0},
        area=20.0192,
    ),
    "sky130_fd_sc_hd__dlxtp_1": Cell(
        name="sky130_fd_sc_hd__dlxtp_1",
        inputs=("D", "GATE"),
        outputs={"Q": "IQ"},
        arcs=(Arc("D", "Q", "combinational", "positive_unate",
                  rise=Stimulus("D", True, {"GATE": 1}, 0),
                  fall=Stimulus("D", False, {"GATE": 1}, 1)),
              Arc("GATE", "Q", "rising_edge", "non_unate",
                  rise=Stimulus("GATE", True, {"D": 1}, 0),
                  fall=Stimulus("GATE", True, {"D": 0}, 1))),
        logic=_latch,
        clocks=("GATE",),
        latch={"names": ("IQ", "IQ_N"), "enable": "GATE", "data_in": "D"},
        capacitance_levels={"D": 0, "GATE": 0},
        area=15.0144,
    ),
    "sky130_fd_sc_hd__dlclkp_2": Cell(
        name="sky130_fd_sc_hd__dlclkp_2",
        inputs=("CLK", "GATE"),
        outputs={"GCLK": ("state_function", "(CLK*M0)")},
        arcs=(Arc("CLK", "GCLK", "combinational", "positive_unate",
                  rise=Stimulus("CLK", True, {"GATE": 1}, 0),
                  fall=Stimulus("CLK", False, {"GATE": 1}, 1)),),
        logic=_clock_gate,
        clocks=("CLK",),
        gating={"kind": "latch_posedge", "clock": "CLK", "enable": "GATE", "node": "M0",
                "statetable": ("CLK GATE", "M0", "L L : - : L, L H : - : H, H - : - : N")},
        capacitance_levels={"CLK": 0, "GATE": 0},
        area=18.768,
    ),
    # the clear arc's side state is CLK low and D low, the slowest of the four
    # at the points of the design review's row DR36
    "sky130_fd_sc_hd__dfrtp_4": Cell(
        name="sky130_fd_sc_hd__dfrtp_4",
        inputs=("CLK", "D", "RESET_B"),
        outputs={"Q": "IQ"},
        arcs=(Arc("CLK", "Q", "rising_edge", "non_unate",
                  rise=Stimulus("CLK", True, {"D": 1, "RESET_B": 1}, 0),
                  fall=Stimulus("CLK", True, {"D": 0, "RESET_B": 1}, 1)),
              Arc("RESET_B", "Q", "clear", "positive_unate",
                  rise=None,
                  fall=Stimulus("RESET_B", False, {"CLK": 0, "D": 0}, 1))),
        logic=_flop_reset,
        clocks=("CLK",),
        ff={"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        capacitance_levels={"CLK": 0, "D": 0, "RESET_B": 1},
        area=28.7776,
    ),
    # DE high is the only side state under which CLK moves Q
    "sky130_fd_sc_hd__edfxtp_1": Cell(
        name="sky130_fd_sc_hd__edfxtp_1",
        inputs=("CLK", "D", "DE"),
        outputs={"Q": "IQ"},
        arcs=(Arc("CLK", "Q", "rising_edge", "non_unate",
                  rise=Stimulus("CLK", True, {"D": 1, "DE": 1}, 0),
                  fall=Stimulus("CLK", True, {"D": 0, "DE": 1}, 1)),),
        logic=_flop_enable,
        clocks=("CLK",),
        ff={"names": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)"},
        capacitance_levels={"CLK": 0, "D": 0, "DE": 0},
        area=30.0288,
    ),
}




def cell(name):
    if name not in CELLS:
        short = {c.short: c for c in CELLS.values()}
        if name in short:
            return short[name]
        raise CellError(f"no cell {name!r}; jeqcrit knows {', '.join(CELLS)}")
    return CELLS[name]


def stimulus_text(cell, arc, edge):
    """The stimulus of one output edge in words, as a deck's comment gives it."""
    stimulus = arc.stimulus(edge)
    parts = [f"{stimulus.switch} {'rises' if stimulus.switch_rises else 'falls'}"]
    parts += [f"{pin} {'high' if level else 'low'}" for pin, level in sorted(stimulus.levels.items())]
    parts.append(f"{arc.pin} starts {'high' if stimulus.output_before else 'low'}")
    return ", ".join(parts)


def check_stimulus(cell, arc, edge):
    """Refuses a stimulus under which the cell's own logic does not move the
    output from its starting level to the other: a side level that blocks
    the edge, or a starting level that no stored level gives."""
    stimulus = arc.stimulus(edge)
    if set(stimulus.levels) | {stimulus.switch} != set(cell.inputs) or stimulus.switch in stimulus.levels:
        raise StimulusError(f"{cell.name} {arc.name} {edge}: the stimulus must switch one input and hold "
                            f"the others, not {stimulus.switch} with {sorted(stimulus.levels)}")
    before = dict(stimulus.levels, **{stimulus.switch: 0 if stimulus.switch_rises else 1})
    after = dict(before, **{stimulus.switch: 1 - before[stimulus.switch]})
    states = (0, 1) if cell.stored else (None,)
    starts = [state for state in states if cell.logic(before, after, state)[0] == stimulus.output_before]
    if not starts:
        raise StimulusError(f"{cell.name} {arc.name} {edge}: {stimulus_text(cell, arc, edge)} is refused, "
                            f"because {arc.pin} cannot start {'high' if stimulus.output_before else 'low'}")
    for state in starts:
        if cell.logic(before, after, state)[1] != 1 - stimulus.output_before:
            raise StimulusError(f"{cell.name} {arc.name} {edge}: {stimulus_text(cell, arc, edge)} is refused, "
                                f"because {arc.pin} does not switch")
    return stimulus_text(cell, arc, edge)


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
