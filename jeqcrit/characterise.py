import json
import time
from pathlib import Path

from . import cells, corners, grids, refine
from .bench import Bench
from .points import Points, RunLimit


RAW = ("clean", "filter_clean", "strike")


def raw(points):
    """The runs of one session: clean runs of the timing bench under clean,
    those of the soft-delay bench (the filter on the node, load the added
    capacitor) under filter_clean, and struck runs under strike."""
    # a clean run's own "transition" is the output's, so it is renamed beside the input's
    clean = [{"transition": t, "load": c,
              **{("output_transition" if name == "transition" else name): value for name, value in run.items()}}
             for (t, c), run in sorted(points.clean_runs.items())]
    strike = [{"transition": t, "load": c, "charge": q, **run}
              for (t, c, q), run in sorted(points.strike_runs.items())]
    return {"filter_clean" if points.bench.real_filter else "clean": clean, "strike": strike}


def _label(job):
    return f"{cells.cell(job['cell']).short} {job['arc']} {job['edge']}"


def _stats(bench, began, loaded, job):
    return {"count": bench.runs, "seconds": bench.seconds, "load_seconds": loaded,
            "wall_seconds": time.perf_counter() - began, "worker": job["run_dir"],
            "started": job.get("started", 0.0)}


def _reference_points(points, job):
    """The points of the hand-written reference decks, run on this bench so
    that the decks have a characterised run to compare with."""
    for slew, load, charge in job.get("reference_points", ()):
        points.strike(slew, load, charge)


# parts run on the soft-delay bench, with the filter on the struck node
FILTERED = ("soft_delay", "reference", "refine_soft_delay")


def _open(job):
    """The bench of a job's arc edge, with the time it took to load."""
    corner = corners.get(job["corner"])
    cell = cells.cell(job["cell"])
    arc = next(a for a in cell.arcs if a.name == job["arc"])
    began = time.perf_counter()
    job["started"] = time.time()
    bench = Bench(cell, arc, job["edge"], corner, job["netlists"], job["run_dir"],
                  real_filter=job.get("part") in FILTERED)
    return corner, cell, arc, bench, began, time.perf_counter() - began


def refine_job(job):
    """The refinement of one arc edge of one cell at one corner: its timing
    grid on the timing bench, or its window and soft-delay grids on the
    soft-delay bench, each in a session of its own."""
    corner, cell, arc, bench, began, loaded = _open(job)
    points = Points(bench, job.get("run_limit", grids.run_limit(cell.name)))
    result = {"cell": cell.name, "arc": arc.name, "edge": job["edge"], "corner": corner.name, "part": job["part"]}
    if job["part"] == "refine_timing":
        result["timing"] = refine.timing(points, job["transitions"], job["loads"])
    else:
        result["window"] = refine.timing(points, job["transitions"], job["soft_loads"], names=("window",))
        log = open(Path(job["run_dir"]) / "progress.txt", "a")

        def progress(entry):
            log.write(json.dumps(entry) + "\n")
            log.flush()
            print(f"{_label(job)} round {entry['round']}: {entry['loads']} slices, {entry['points']} points, "
                  f"{entry['checks']} checks ({entry['estimated']} estimated), {entry['missed']} missing, "
                  f"{entry['runs']} runs so far", flush=True)

        try:
            result["soft_delay"] = refine.soft_delay(points, job["soft_loads"], job["transitions"],
                                                     progress=progress, cap=grids.soft_cap(cell.name))
        finally:
            log.close()
        try:
            _reference_points(points, job)
        except RunLimit:
            pass
    result["raw"] = raw(points)
    result["runs"] = _stats(bench, began, loaded, job)
    bench.close()
    (Path(job["run_dir"]) / "result.json").write_text(json.dumps(result))
    return result


def part_job(job):
    """One part of an arc edge on its committed grid, in its own session: the
    timing grid with the reference points, or the soft-delay points of some
    slices."""
    corner, cell, arc, bench, began, loaded = _open(job)
    points = Points(bench)
    run_part(points, job)
    result = {"cell": cell.name, "arc": arc.name, "edge": job["edge"], "corner": corner.name,
              "part": job["part"], "slices": job.get("slices"), "raw": raw(points),
              "runs": _stats(bench, began, loaded, job)}
    bench.close()
    (Path(job["run_dir"]) / "result.json").write_text(json.dumps(result))
    return result


def run_part(points, job):
    if job["part"] == "reference":
        _reference_points(points, job)
        return
    if job["part"] == "timing":
        _clean_grid(points, job["axes"])
        return
    if job.get("window"):
        _clean_grid(points, job["window"])
    _reference_points(points, job)
    for entry in job["slices"]:
        for line in entry["lines"]:
            for slew in line["transitions"]:
                points.strike(slew, entry["load"], line["charge"])


def _clean_grid(points, axes):
    xs, ys = axes
    for x in xs:
        for y in ys:
            points.clean(x, y)


def parts(grid, jobs):
    """The jobs of one arc edge: its timing grid, and its soft-delay slices
    dealt into at most jobs groups of about equal size, the first of which
    runs the window grid too."""
    out = [{"part": "timing", "axes": grid["timing"]}]
    if grid["soft_delay"] is None:
        return out
    slices = grid["soft_delay"]
    count = max(1, min(jobs, len(slices)))
    groups = [[] for _ in range(count)]
    sizes = [0] * count
    for entry in sorted(slices, key=lambda e: -grids.slices_size([e])):
        smallest = sizes.index(min(sizes))
        groups[smallest].append(entry)
        sizes[smallest] += grids.slices_size([entry])
    for number, group in enumerate(groups):
        out.append({"part": "soft_delay", "slices": sorted(group, key=lambda e: e["load"]),
                    "window": grid["window"] if number == 0 else None})
    return out


def merge(results):
    """Raw runs of the parts of one arc edge, soft-delay parts first."""
    ordered = sorted(results, key=lambda r: (r["part"] == "timing",
                                             [e["load"] for e in r.get("slices") or []]))
    return {name: [e for r in ordered for e in r["raw"].get(name, [])] for name in RAW}


def _first(entries, keys):
    found = {}
    for entry in entries:
        found.setdefault(tuple(entry[k] for k in keys), entry)
    return found


def timing_table(raw_runs, axes):
    xs, ys = axes
    clean = _first(raw_runs["clean"], ("transition", "load"))
    missing = [(x, y) for x in xs for y in ys if (x, y) not in clean]
    failed = [(x, y, clean[x, y]["failed"]) for x in xs for y in ys
              if (x, y) in clean and "failed" in clean[x, y]]
    if missing or failed:
        return {"status": "failed", "reason": f"{len(failed)} grid runs failed, {len(missing)} not run",
                "failed": failed, "missing": missing, "index_1": xs, "index_2": ys}
    return {"status": "ok", "index_1": xs, "index_2": ys,
            "delay": [[clean[x, y]["delay"] for y in ys] for x in xs],
            "transition": [[clean[x, y]["output_transition"] for y in ys] for x in xs], "unresolved": []}


def window_table(raw_runs, axes):
    """The window of vulnerability from the clean runs of the soft-delay bench,
    over input transition and added load."""
    xs, ys = axes
    clean = _first(raw_runs.get("filter_clean", []), ("transition", "load"))
    missing = [(x, y) for x in xs for y in ys if (x, y) not in clean]
    failed = [(x, y, clean[x, y]["failed"]) for x in xs for y in ys
              if (x, y) in clean and "failed" in clean[x, y]]
    if missing or failed:
        return {"status": "failed", "reason": f"{len(failed)} window runs failed, {len(missing)} not run",
                "failed": failed, "missing": missing}
    return {"status": "ok", "index_1": xs, "index_2": ys, "window": [[clean[x, y]["window"] for y in ys] for x in xs]}


def soft_table(raw_runs, slices):
    """The soft-delay slices of an arc edge from the runs on its committed grid."""
    strike = _first(raw_runs["strike"], ("transition", "load", "charge"))
    missing, failed, falls, out = [], [], [], []
    for entry in slices:
        load, lines = entry["load"], []
        for line in entry["lines"]:
            values = []
            for slew in line["transitions"]:
                run = strike.get((slew, load, line["charge"]))
                if run is None:
                    missing.append((slew, load, line["charge"]))
                elif "failed" in run:
                    failed.append({"transition": slew, "load": load, "charge": line["charge"], "failed": run["failed"]})
                else:
                    values.append(run["soft_delay"])
            lines.append({**line, "values": values})
        # soft delay must rise with charge wherever two neighbouring lines share a transition
        for low, high in zip(lines, lines[1:]):
            below = dict(zip(low["transitions"], low["values"]))
            for slew, value in zip(high["transitions"], high["values"]):
                if slew in below and value < below[slew]:
                    falls.append({"transition": slew, "load": load, "charges": [low["charge"], high["charge"]],
                                  "soft_delay": [below[slew], value]})
        out.append({"load": load, "lines": lines})
    if missing or failed:
        return {"status": "failed", "reason": f"{len(failed)} grid runs failed, {len(missing)} not run",
                "failed": failed, "missing": missing}
    if falls:
        return {"status": "failed", "reason": "soft delay falls with rising charge", "falls": falls}
    return {"status": "ok", "slices": out}


def reference_entry(results):
    """An arc edge of a reference-only run: its raw runs and no tables."""
    reason = "a reference-only run writes no tables"
    crashed = [r["error"] for r in results if "error" in r]
    if crashed:
        reason = f"its job crashed: {crashed[0]}"
    done = [r for r in results if "error" not in r]
    return {"raw": merge(done), "runs": [r["runs"] for r in done],
            "timing": {"status": "failed", "reason": reason}, "soft_delay": {"status": "failed", "reason": reason}}


def edge_entry(grid, results):
    """Tables of one arc edge from its parts; a part that crashed fails what it held."""
    crashed = {r["job"]["part"]: r["error"] for r in results if "error" in r}
    runs = merge([r for r in results if "error" not in r])
    entry = {"raw": runs, "runs": [r["runs"] for r in results if "error" not in r]}
    if "timing" in crashed:
        entry["timing"] = {"status": "failed", "reason": f"its job crashed: {crashed['timing']}"}
    else:
        entry["timing"] = timing_table(runs, grid["timing"])
    if grid["soft_delay"] is None:
        entry["soft_delay"] = {"status": "failed", "reason": f"no committed soft-delay grid: {grid['left_out']}"}
        entry["window"] = dict(entry["soft_delay"])
    elif "soft_delay" in crashed:
        entry["soft_delay"] = {"status": "failed", "reason": f"a job crashed: {crashed['soft_delay']}"}
        entry["window"] = dict(entry["soft_delay"])
    else:
        entry["soft_delay"] = soft_table(runs, grid["soft_delay"])
        entry["window"] = window_table(runs, grid["window"])
    return entry
