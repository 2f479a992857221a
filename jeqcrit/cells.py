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
class Condition:
    """The held inputs and the starting output level of one constraint table.
    A prelude is a series of input changes, (pin, level) pairs, that leads
    from a DC state to the starting levels, for a start whose stored level a
    DC solution would leave open, such as a flop with its clock high. The
    starting output level is the one after the prelude, which may move the
    output on its way there."""
    levels: dict
    output_before: int
    prelude: tuple = ()


CHECKS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "setup_falling", "hold_falling",
          "min_pulse_width")


@dataclass(frozen=True)
class Check:
    """One timing check of a constrained pin against its related pin, named by
    its Liberty timing_type. rise and fall hold the conditions of the
    rise_constraint and fall_constraint tables; a table's value is the
    greatest over its conditions, and a table that the kit does not have is
    left empty. For min_pulse_width the pin is its own related pin, and rise
    is the high pulse. With related_pulse the related pin returns after its
    edge, so that a clock gate's output can pulse."""
    pin: str
    related: str
    timing_type: str
    rise: tuple = ()
    fall: tuple = ()
    related_pulse: bool = False

    def __post_init__(self):
        if self.timing_type not in CHECKS:
            raise CellError(f"{self.timing_type!r} is not one of the checks {', '.join(CHECKS)}")
        if (self.timing_type == "min_pulse_width") != (self.pin == self.related):
            raise CellError(f"{self.name}: only a min_pulse_width has its own pin as related pin")

    def conditions(self, edge):
        found = self.rise if edge == "rise" else self.fall
        if not found:
            raise StimulusError(f"{self.name} has no {edge}_constraint table")
        return found

    @property
    def edges(self):
        return tuple(edge for edge in EDGES if (self.rise if edge == "rise" else self.fall))

    @property
    def kind(self):
        return "min_pulse_width" if self.timing_type == "min_pulse_width" else self.timing_type.split("_")[0]

    @property
    def before(self):
        """Whether the constrained edge comes before the related one when relaxed."""
        return self.kind in ("setup", "recovery")

    @property
    def related_rises(self):
        return self.timing_type.endswith("_rising")

    @property
    def name(self):
        return f"{self.pin}_{self.timing_type}"


@dataclass(frozen=True)
class Cell:
    """A cell as jeqcrit characterises it. outputs maps each output pin to its
    Liberty function, or to ("state_function", text) for a clock gate's
    output. logic gives the output of one pin for input levels and a stored
    level (None for a combinational cell), before and after the inputs
    change, and the stored level after them, as the cell's own model for
    checking a stimulus. constraints holds the cell's timing checks."""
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
    constraints: tuple = ()

    @property
    def short(self):
        return self.name.split("__")[1]

    @property
    def stored(self):
        """Whether the cell holds a level, which a bench sets by .nodeset."""
        return bool(self.ff or self.latch or self.gating)


def _inverter(before, after, state):
    return 1 - before["A"], 1 - after["A"], None


def _flop(before, after, state):
    # Q changes only on a rising CLK, to the D it had there
    rose = before["CLK"] == 0 and after["CLK"] == 1
    later = before["D"] if rose else state
    return state, later, later


def _latch(before, after, state):
    # transparent while GATE is high; a falling GATE keeps the D it saw
    level = before["D"] if before["GATE"] else state
    later = after["D"] if after["GATE"] else level
    return level, later, later


def _flop_reset(before, after, state):
    # RESET_B low clears Q at once and holds it; otherwise a rising CLK takes D
    now = 0 if before["RESET_B"] == 0 else state
    if after["RESET_B"] == 0:
        return now, 0, 0
    rose = before["CLK"] == 0 and after["CLK"] == 1
    later = before["D"] if rose else now
    return now, later, later


def _flop_enable(before, after, state):
    # a rising CLK takes D while DE is high and keeps Q while DE is low
    rose = before["CLK"] == 0 and after["CLK"] == 1
    taken = before["D"] if before["DE"] else state
    later = taken if rose else state
    return state, later, later


def _clock_gate(before, after, state):
    # M0 follows GATE while CLK is low; GCLK is CLK and M0
    stored = before["GATE"] if before["CLK"] == 0 else state
    later = after["GATE"] if after["CLK"] == 0 else stored
    return before["CLK"] & stored, after["CLK"] & later, later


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
        constraints=(
            Check("D", "CLK", "setup_rising", rise=(Condition({}, 0),), fall=(Condition({}, 1),)),
            Check("D", "CLK", "hold_rising", rise=(Condition({}, 1),), fall=(Condition({}, 0),)),
            Check("CLK", "CLK", "min_pulse_width",
                  rise=(Condition({"D": 1}, 0), Condition({"D": 0}, 1)),
                  fall=(Condition({"D": 1}, 0, (("CLK", 1), ("D", 1))),
                        Condition({"D": 0}, 1, (("CLK", 1), ("D", 0))))),
        ),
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
        constraints=(
            Check("D", "GATE", "setup_falling", rise=(Condition({}, 0),), fall=(Condition({}, 1),)),
            Check("D", "GATE", "hold_falling", rise=(Condition({}, 0),), fall=(Condition({}, 1),)),
            Check("GATE", "GATE", "min_pulse_width", rise=(Condition({"D": 1}, 0), Condition({"D": 0}, 1))),
        ),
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
        constraints=(
            Check("GATE", "CLK", "setup_rising", rise=(Condition({}, 0),), fall=(Condition({}, 0),),
                  related_pulse=True),
            Check("GATE", "CLK", "hold_rising", rise=(Condition({}, 0),), fall=(Condition({}, 0),),
                  related_pulse=True),
            # M0 can only be stored high with CLK high by clocking it in, which moves GCLK
            Check("CLK", "CLK", "min_pulse_width",
                  fall=(Condition({"GATE": 1}, 0, (("CLK", 1), ("GATE", 1))),
                        Condition({"GATE": 0}, 1, (("CLK", 1), ("GATE", 0))))),
        ),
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
        constraints=(
            Check("D", "CLK", "setup_rising", rise=(Condition({"RESET_B": 1}, 0),),
                  fall=(Condition({"RESET_B": 1}, 1),)),
            Check("D", "CLK", "hold_rising", rise=(Condition({"RESET_B": 1}, 1),),
                  fall=(Condition({"RESET_B": 1}, 0),)),
            Check("RESET_B", "CLK", "recovery_rising", rise=(Condition({"D": 1}, 0),)),
            Check("RESET_B", "CLK", "removal_rising", rise=(Condition({"D": 1}, 0),)),
            Check("CLK", "CLK", "min_pulse_width",
                  rise=(Condition({"D": 1, "RESET_B": 1}, 0), Condition({"D": 0, "RESET_B": 1}, 1)),
                  fall=(Condition({"D": 1, "RESET_B": 1}, 0, (("CLK", 1), ("D", 1))),
                        Condition({"D": 0, "RESET_B": 1}, 1, (("CLK", 1), ("D", 0))))),
            Check("RESET_B", "RESET_B", "min_pulse_width",
                  fall=(Condition({"CLK": 0, "D": 0}, 1), Condition({"CLK": 0, "D": 1}, 1),
                        Condition({"CLK": 1, "D": 0}, 1, (("CLK", 1), ("D", 0))),
                        Condition({"CLK": 1, "D": 1}, 1, (("CLK", 1),)))),
        ),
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
        # DE is checked with Q away from D, so that taking D moves Q, and with D high and low
        constraints=(
            Check("D", "CLK", "setup_rising", rise=(Condition({"DE": 1}, 0),), fall=(Condition({"DE": 1}, 1),)),
            Check("D", "CLK", "hold_rising", rise=(Condition({"DE": 1}, 1),), fall=(Condition({"DE": 1}, 0),)),
            Check("DE", "CLK", "setup_rising", rise=(Condition({"D": 1}, 0), Condition({"D": 0}, 1)),
                  fall=(Condition({"D": 1}, 0), Condition({"D": 0}, 1))),
            Check("DE", "CLK", "hold_rising", rise=(Condition({"D": 1}, 0), Condition({"D": 0}, 1)),
                  fall=(Condition({"D": 1}, 0), Condition({"D": 0}, 1))),
        ),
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


@dataclass(frozen=True)
class Plan:
    """How one constraint table is judged. kind is "edge" when the relaxed
    order moves the output once ("capture" for a pulse width), "level" when
    it leaves the output where it was and "pulse" when the output pulses;
    launch is the input change, a (pin, level) pair, that moves the output
    first. levels are the input levels of the DC state, from which the
    prelude and then the changes, in relaxed order, are made. start is the
    output level when the changes begin, dc its level in the DC state."""
    kind: str
    output: str
    start: int
    dc: int
    launch: tuple
    levels: dict
    prelude: tuple
    changes: tuple
    text: str


def _moves(level, pin):
    return f"{pin} {'rises' if level else 'falls'}"


def constraint_text(cell, check, edge, condition):
    """The stimulus of one constraint table in words."""
    output = next(iter(cell.outputs))
    if check.kind == "min_pulse_width":
        parts = [f"{check.pin} pulses {'high' if edge == 'rise' else 'low'}"]
    else:
        order = "before" if check.before else "after"
        clock = _moves(check.related_rises, check.related) + (" and returns" if check.related_pulse else "")
        parts = [f"{_moves(edge == 'rise', check.pin)} {order} {clock}"]
    parts += [f"{pin} {'high' if level else 'low'}" for pin, level in sorted(condition.levels.items())]
    parts.append(f"{output} starts {'high' if condition.output_before else 'low'}")
    if condition.prelude:
        parts.append("after " + " and ".join(_moves(level, pin) for pin, level in condition.prelude))
    return ", ".join(parts)


def constraint_changes(check, edge, condition):
    """Starting input levels of one constraint table, and its input changes
    in relaxed and in violating order, each change a (pin, level) pair. A
    pulse too narrow to count is no change at all."""
    if check.kind == "min_pulse_width":
        start = 0 if edge == "rise" else 1
        levels = dict(condition.levels, **{check.pin: start})
        return levels, ((check.pin, 1 - start), (check.pin, start)), ()
    related = 0 if check.related_rises else 1
    constrained = 0 if edge == "rise" else 1
    levels = dict(condition.levels, **{check.related: related, check.pin: constrained})
    clock = ((check.related, 1 - related),)
    back = ((check.related, related),) if check.related_pulse else ()
    data = ((check.pin, 1 - constrained),)
    if check.before:
        return levels, data + clock + back, clock + data + back
    return levels, clock + back + data, data + clock + back


def _trace(cell, levels, state, changes):
    outputs = [cell.logic(levels, levels, state)[0]]
    now = dict(levels)
    for pin, level in changes:
        after = dict(now, **{pin: level})
        _, out, state = cell.logic(now, after, state)
        outputs.append(out)
        now = after
    return tuple(outputs)


def check_constraint(cell, check, edge, condition):
    """Judges one constraint table's stimulus by the cell's own logic and
    returns its Plan. Refuses a condition under which the output cannot
    start at its level, or under which the output does the same when the
    constrained pin changes on the wrong side of the related edge, so that
    the check could never fail."""
    output = next(iter(cell.outputs))
    text = constraint_text(cell, check, edge, condition)
    named = f"{cell.name} {check.name} {edge}"
    driven = {check.pin, check.related}
    if set(condition.levels) | driven != set(cell.inputs) or driven & set(condition.levels):
        raise StimulusError(f"{named}: the stimulus must drive {sorted(driven)} and hold the other inputs, "
                            f"not {sorted(condition.levels)}")
    start, relaxed, violating = constraint_changes(check, edge, condition)
    prelude = tuple(condition.prelude)
    levels = dict(start)
    for pin, level in reversed(prelude):
        levels[pin] = 1 - level
    now = dict(levels)
    for pin, level in prelude:
        if pin not in now or now[pin] == level:
            raise StimulusError(f"{named}: {text} is refused, because its prelude does not change {pin}")
        now[pin] = level
    states = (0, 1) if cell.stored else (None,)
    traces = {state: _trace(cell, levels, state, prelude + relaxed) for state in states}
    starts = [state for state in states if traces[state][len(prelude)] == condition.output_before]
    if not starts:
        raise StimulusError(f"{named}: {text} is refused, because {output} cannot start "
                            f"{'high' if condition.output_before else 'low'}" + " after its prelude" * bool(prelude))
    # a DC state that the prelude does not move is taken where there is one
    kept = [state for state in starts if traces[state][0] == condition.output_before]
    starts = kept or starts
    if len({traces[state] for state in starts}) > 1:
        raise StimulusError(f"{named}: {text} is refused, because the starting level of {output} "
                            "leaves the stored level open")
    trace = traces[starts[0]]
    if any(_trace(cell, levels, state, prelude + violating)[len(prelude):] == trace[len(prelude):]
           for state in starts):
        raise StimulusError(f"{named}: {text} is refused, because a held level blocks the check: "
                            f"{output} does the same in the violating order")
    dc = trace[0]
    trace = trace[len(prelude):]
    moves = [k for k in range(1, len(trace)) if trace[k] != trace[k - 1]]
    if not moves:
        kind = "level"
    elif len(moves) == 1:
        kind = "capture" if check.kind == "min_pulse_width" else "edge"
    elif len(moves) == 2 and trace[-1] == trace[0]:
        kind = "pulse"
    else:
        raise StimulusError(f"{named}: {text} is refused, because {output} moves {len(moves)} times")
    if check.kind == "min_pulse_width" and kind != "capture":
        raise StimulusError(f"{named}: {text} is refused, because the pulse does not move {output}")
    launch = relaxed[moves[0] - 1] if moves else None
    return Plan(kind, output, condition.output_before, dc, launch, levels, prelude, relaxed, text)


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
