import json
import re
from pathlib import Path

from .reference import ReferenceError, simulate

DECKS = Path("tests/cases/reference_constraints")
TIMING_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
                "recovery_falling", "removal_rising", "removal_falling", "min_pulse_width")
TABLES = ("rise_constraint", "fall_constraint")
BOUND_PS = 10.0


def point(text):
    match = re.search(r"^\* jeqcrit: (.*)$", text, re.MULTILINE)
    if not match:
        raise ReferenceError("deck has no '* jeqcrit:' line naming its point")
    try:
        fields = dict(item.split("=", 1) for item in match.group(1).split())
    except ValueError as error:
        raise ReferenceError(f"deck's point line is garbled: {match.group(1)!r}") from error
    try:
        where = {"cell": fields["cell"], "pin": fields["pin"], "related": fields["related"],
                 "timing_type": fields["timing_type"], "table": fields["table"],
                 "related_transition": float(fields["related_transition"]),
                 "constrained_transition": None, "load": float(fields["load"]), "corner": fields["corner"]}
        # a pulse width has one transition axis, the related pin's own
        if where["timing_type"] != "min_pulse_width":
            where["constrained_transition"] = float(fields["constrained_transition"])
    except (KeyError, ValueError) as error:
        raise ReferenceError(f"deck's point line is garbled: {error}") from error
    if where["timing_type"] not in TIMING_TYPES:
        raise ReferenceError(f"deck's point line names no check jeqcrit knows: {where['timing_type']!r}")
    if where["table"] not in TABLES:
        raise ReferenceError(f"deck's point line names no constraint table: {where['table']!r}")
    return where


def constraint(output):
    match = re.search(r"^constraint_ps = (\S+)\s*$", output, re.MULTILINE)
    if not match:
        said = re.findall(r"^error: (.*)$", output, re.MULTILINE)
        raise ReferenceError("ngspice printed no constraint_ps" + (f": {said[-1]}" if said else ""))
    try:
        return float(match.group(1))
    except ValueError as error:
        raise ReferenceError(f"constraint_ps is not a number: {match.group(1)!r}") from error


def run_deck(deck, run_dir, netlists):
    """The deck's point and the constraint in ps that its own search found."""
    where = point(deck.read_text())
    return where, constraint(simulate(deck, run_dir, netlists, where["corner"]))


def compare(deck_ps, characterised_ps):
    """The characterised constraint against the deck's, within 10 ps either way.

    The bound is wide enough for two correct searches of one point. Each
    search resolves its constraint to 0.5 ps, so two agree to 1 ps. Setting
    dfxtp_1's stored level by .nodeset instead of clocking it in moved its
    setup by 0.5 ps, and a largest step of 1, 2 or 5 ps in the transient
    left it unchanged. The clock gate's setup depends on the width of the CLK
    pulse (126.0, 123.0 and 115.2 ps for 0.85, 1 and 2 ns), so a bench must
    use the deck's 1 ns pulse.

    The bound is narrow enough to catch a swapped edge or sense. At the
    decks' points (tt_025C_1v80, 0.5 ns transitions, 0.5 fF), reversing the
    constrained edge moves the value by 76 ps at least:

    ============================  =========  =========
    check                         rise (ps)  fall (ps)
    ============================  =========  =========
    dfxtp_1 setup of D            98.6       224.6
    dfxtp_1 hold of D             -64.1      -140.2
    dlclkp_2 setup of GATE        123.0      223.6
    ============================  =========  =========

    No value lies nearer zero than 64 ps, so a reversed sign moves it by
    128 ps at least. The pulse-width deck lies at a CLK transition of
    0.01 ns, because at 0.5 ns the narrowest pulse that reaches both rails
    (the ramp's 833 ps) already passes and is the table's value; its high
    pulse is 161.6 ps there.
    The setup and the hold of D's rise are 98.6 and -64.1 ps, and still
    34.5 ps apart when the hold is given in the setup's sign. The recovery
    and the removal of dfrtp_4's RESET_B are -210.9 and 545.4 ps. The
    nearest of these swaps is more than three times the bound away.
    """
    error = characterised_ps - deck_ps
    return {"deck": deck_ps, "characterised": characterised_ps, "error": error, "allowed": BOUND_PS,
            "status": "pass" if abs(error) <= BOUND_PS else "miss"}


def characterised(cells_dir, where):
    """The characterised constraint (ps) at a constraint deck's point, which
    lies on the kit's index of the check."""
    path = Path(cells_dir) / where["corner"] / f"{where['cell']}.json"
    if not path.exists():
        raise ReferenceError(f"{path} is missing")
    data = json.loads(path.read_text())
    what = f"{where['cell']} {where['timing_type']} of {where['pin']} {where['table']}"
    entry = next((c for c in data.get("constraints", []) if (c["pin"], c["related"], c["timing_type"]) ==
                  (where["pin"], where["related"], where["timing_type"])), None)
    edge = where["table"].split("_")[0]
    if entry is None or edge not in entry:
        raise ReferenceError(f"{path} has no {what}")
    found = entry[edge]
    if found.get("status") != "ok":
        raise ReferenceError(f"{what} failed: {found.get('reason')}")

    def position(axis, value, name):
        for number, point_value in enumerate(axis):
            if abs(point_value - value) <= 1e-9 * max(abs(value), 1e-12):
                return number
        raise ReferenceError(f"{what} has no {name} {value:g} ns on its index {axis}")

    row = position(found["index_1"], where["related_transition"], "related transition")
    if "index_2" not in found:
        return found["values"][row] * 1e3
    column = position(found["index_2"], where["constrained_transition"], "constrained transition")
    return found["values"][row][column] * 1e3


def run(corner, run_name, netlists="build/extracted", cells_dir="build/cells", decks=DECKS, cell_names=None):
    """The constraint decks of the cells at corner against the characterised tables."""
    results = []
    for deck in sorted(Path(decks).glob("*.sp")):
        entry = {"deck": deck.name, "kind": "constraint"}
        try:
            where = point(deck.read_text())
            if where["corner"] != corner or (cell_names is not None and where["cell"] not in cell_names):
                continue
            where, found = run_deck(deck, Path("build/runs") / run_name / f"reference_{deck.stem}", netlists)
            entry.update(where)
            row = compare(found, characterised(cells_dir, where))
            entry["rows"] = [{"figure": f"{where['timing_type']}_{where['table']}_ps", **row}]
            entry["status"] = row["status"]
        except ReferenceError as error:
            entry.update(status="failed", reason=str(error))
        results.append(entry)
    return results
