from pathlib import Path

from .. import constraint_reference, playback, pool, provenance, reference
from .common import DEFAULT_CORNER, jobs_count, preflight, run_name
from .playback import print_playback


def add_parser(subparsers):
    step = subparsers.add_parser("reference", help="run the hand-written reference decks against the raw points")
    step.add_argument("--corner", default=DEFAULT_CORNER)
    step.add_argument("--cells", nargs="+", help="only the decks of these cells")
    step.add_argument("--run")
    step.add_argument("--strict", action="store_true",
                      help="exit with 1 on a miss, and end with one line naming every miss")
    step.add_argument("--injected", action="store_true",
                      help="also run the injected-charge check at the playback points of the cells")
    step.add_argument("--jobs", type=jobs_count, default=pool.cores())
    step.add_argument("--soft-delay-only", action="store_true",
                      help="leave out the constraint decks, for a rebuild that has no constraint tables")
    step.set_defaults(handler=handle)


def handle(args):
    corner, names = preflight(args.corner, args.cells or [], "build/extracted")
    run = run_name(args.run)
    results = reference.run(corner.name, run, cell_names=names or None)
    if not args.soft_delay_only:
        results += constraint_reference.run(corner.name, run, cell_names=names or None)
    out = Path("build/checks") / corner.name / "reference.json"
    read = provenance.cell_files(corner.name, sorted({e["cell"] for e in results if "cell" in e}))
    provenance.write_json(out, {**provenance.record(run, [p for p in read if p.exists()]), "decks": results})
    misses = []
    for entry in results:
        if entry["status"] == "failed":
            print(f"  failed {entry['deck']}: {entry['reason']}")
            misses.append(f"reference {entry['deck']} failed")
            continue
        for row in entry["rows"]:
            print(f"  {row['status']:6} {entry['deck']} {row['figure']}: deck {row['deck']:.3f}, "
                  f"characterised {row['characterised']:.3f} ({row['error']:+.3f}, bound {row['allowed']:.3f})")
            if row["status"] != "pass":
                where = (f"{entry['pin']} {entry['timing_type']}" if entry.get("kind") == "constraint"
                         else f"{entry['arc']} {entry['edge']}")
                misses.append(f"reference {entry['cell']} {where} {row['figure']}")
    if args.injected:
        cases = f"tests/cases/playback_{corner.name}.json"
        report = playback.run(corner.name, None, cases, args.jobs, run, cell_names=names,
                              out=Path("build/checks") / corner.name / "injected.json")
        injected = [v for v in report["verdicts"] if v["table"] == "injected_charge"]
        print_playback({**report, "verdicts": injected, "crashed": []})
        misses += [f"injected_charge {v['cell']} {v['related']}_{v['pin']} {v['edge']}"
                   for v in injected if v["status"] != "pass"]
        misses += [f"injected_charge job crashed: {crash['error']}" for crash in report["crashed"]]
    if args.strict:
        print("MISS " + "; ".join(sorted(misses)) if misses else "NO MISS")
        return 1 if misses else 0
    return 0
