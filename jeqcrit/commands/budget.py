import json
from pathlib import Path


def add_parser(subparsers):
    step = subparsers.add_parser("budget", help="print the run counts and times of a run")
    step.add_argument("--run", required=True)
    step.set_defaults(handler=handle)


def handle(args):
    print(budget(args.run))
    return 0


def budget(run):
    """Run counts and times of one run's jobs and arc edges, as reStructuredText tables."""
    root = Path("build/runs") / run
    summary = json.loads((root / "summary.json").read_text())
    tasks = summary["tasks"]
    crashed = [task for task in tasks if "error" in task]
    if crashed:
        raise ValueError(f"run {run} has {len(crashed)} crashed jobs, so its budget is incomplete")
    busy = sum(task["wall_seconds"] for task in tasks)
    wall = summary["wall_seconds"]
    idle = 1 - busy / (summary["jobs"] * wall) if wall else 0.0
    lines = [f"Characterisation of run ``{run}`` at {summary['corner']} with ``--jobs {summary['jobs']}``: "
             f"{wall:.0f} s wall, {busy:.0f} s of jobs, so the workers stood idle for "
             f"{100 * idle:.1f}% of the wall time.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - job", "     - runs", "     - mean s a run", "     - session load s", "     - job wall s"]
    total = 0
    for task in tasks:
        count = task["count"]
        total += count
        mean = task["seconds"] / count if count and "seconds" in task else None
        lines += [f"   * - {task.get('label') or Path(task['worker']).name}", f"     - {count}",
                  f"     - {mean:.3f}" if mean is not None else "     - ",
                  f"     - {task['load_seconds']:.1f}", f"     - {task['wall_seconds']:.0f}"]
    lines += ["", f"Runs in all: {total}, in {len(tasks)} sessions."]

    edges = {}
    for task in tasks:
        label = task.get("label") or ""
        if task.get("part") != "soft_delay":
            continue
        key = " ".join(label.split()[:3])
        entry = edges.setdefault(key, {"runs": 0, "seconds": 0.0, "jobs": 0})
        entry["runs"] += task["count"]
        entry["seconds"] += task["seconds"]
        entry["jobs"] += 1
    if edges:
        lines += ["", ".. list-table::", "   :header-rows: 1", "",
                  "   * - arc edge (soft delay)", "     - jobs", "     - runs", "     - mean s a run",
                  "     - core-seconds"]
        for key, entry in edges.items():
            lines += [f"   * - {key}", f"     - {entry['jobs']}", f"     - {entry['runs']}",
                      f"     - {entry['seconds'] / entry['runs']:.3f}", f"     - {entry['seconds']:.0f}"]
    return "\n".join(lines)
