import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import corners, playback

DECKS = Path("tests/cases/reference")


class ReferenceError(RuntimeError):
    pass


def point(text):
    match = re.search(r"^\* jeqcrit: (.*)$", text, re.MULTILINE)
    if not match:
        raise ReferenceError("deck has no '* jeqcrit:' line naming its point")
    fields = dict(item.split("=", 1) for item in match.group(1).split())
    try:
        return {"cell": fields["cell"], "arc": fields["arc"], "edge": fields["edge"],
                "transition": float(fields["transition"]), "load": float(fields["load"]),
                "charge": float(fields["charge"]), "corner": fields["corner"]}
    except (KeyError, ValueError) as error:
        raise ReferenceError(f"deck's point line is garbled: {error}") from error


def figures(output):
    found = {}
    for name in ("soft_delay_ps", "window_ps"):
        match = re.search(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
        if not match:
            raise ReferenceError(f"ngspice printed no {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError as error:
            raise ReferenceError(f"{name} is not a number: {match.group(1)!r}") from error
    return found


def characterised(cells_dir, where):
    path = Path(cells_dir) / where["corner"] / f"{where['cell']}.json"
    if not path.exists():
        raise ReferenceError(f"{path} is missing")
    data = json.loads(path.read_text())
    arc = next((a for a in data["arcs"] if a["name"] == where["arc"]), None)
    if arc is None or where["edge"] not in arc:
        raise ReferenceError(f"{path} has no {where['arc']} {where['edge']}")
    raw = arc[where["edge"]]["raw"]

    def same(a, b):
        return abs(a - b) <= 1e-9 * max(abs(a), abs(b))

    strike = [p for p in raw["strike"] if same(p["transition"], where["transition"])
              and same(p["load"], where["load"]) and same(p["charge"], where["charge"])]
    # the window is the clean edge of the soft-delay bench, whose filter is on the node
    clean = [p for p in raw.get("filter_clean", []) if same(p["transition"], where["transition"])
             and same(p["load"], where["load"])]
    if not strike or not clean:
        raise ReferenceError(f"{path} holds no raw point at {where}")
    if "soft_delay" not in strike[0] or "window" not in clean[0]:
        raise ReferenceError(f"the raw point failed: {strike[0].get('failed') or clean[0].get('failed')}")
    return {"soft_delay_ps": strike[0]["soft_delay"] * 1e3, "window_ps": clean[0]["window"] * 1e3}


def simulate(deck, run_dir, netlists, corner_name):
    """ngspice's standard output for the deck, filled with the corner's models and the netlists."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise ReferenceError("ngspice is not on PATH")
    corner = corners.get(corner_name)
    run_dir.mkdir(parents=True, exist_ok=True)
    text = deck.read_text().replace("{models}", str(corner.models)).replace(
        "{netlists}", str(Path(netlists).resolve()))
    filled = run_dir / deck.name
    filled.write_text(text)
    env = dict(os.environ, HOME=str(run_dir), OMP_NUM_THREADS="1")
    done = subprocess.run([binary, "-b", filled.name], cwd=run_dir, env=env, capture_output=True, text=True)
    (run_dir / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        said = re.findall(r"^error: (.*)$", done.stdout, re.MULTILINE)
        raise ReferenceError(f"ngspice exited with {done.returncode} on {deck.name}"
                             + (f": {said[-1]}" if said else ""))
    return done.stdout


def run_deck(deck, run_dir, netlists):
    where = point(deck.read_text())
    return where, figures(simulate(deck, run_dir, netlists, where["corner"]))


def compare(deck_figures, table_figures):
    """Each figure of the hand deck against the characterised raw point, 5% or 2 ps."""
    rows = []
    for name, value in deck_figures.items():
        raw = table_figures[name]
        bound = playback.allowed(value * 1e-3) * 1e3
        rows.append({"figure": name, "deck": value, "characterised": raw, "error": raw - value,
                     "allowed": bound, "status": "pass" if abs(raw - value) <= bound else "miss"})
    return rows


def decks_of(corner, decks=DECKS, cell_names=None):
    """The reference decks whose point lies at corner, of the cells named or of all."""
    paths = [deck for deck in sorted(Path(decks).glob("*.sp")) if point(deck.read_text())["corner"] == corner
             and (cell_names is None or point(deck.read_text())["cell"] in cell_names)]
    if not paths:
        raise ReferenceError(f"no reference deck in {decks} for {corner}"
                             + (f" and {', '.join(cell_names)}" if cell_names else ""))
    return paths


def run(corner, run_name, netlists="build/extracted", cells_dir="build/cells", decks=DECKS, cell_names=None):
    results = []
    paths = decks_of(corner, decks, cell_names)
    for deck in paths:
        entry = {"deck": deck.name}
        try:
            where, found = run_deck(deck, Path("build/runs") / run_name / f"reference_{deck.stem}", netlists)
            entry.update(where)
            entry["rows"] = compare(found, characterised(cells_dir, where))
            entry["status"] = "pass" if all(r["status"] == "pass" for r in entry["rows"]) else "miss"
        except ReferenceError as error:
            entry.update(status="failed", reason=str(error))
        results.append(entry)
    return results
