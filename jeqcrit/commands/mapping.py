from pathlib import Path

from .. import corners, mapping, provenance
from .common import DEFAULT_CORNER, lib_path, run_name


def add_parser(subparsers):
    step = subparsers.add_parser("mapping", help="map a design onto the written Liberty and link it in OpenSTA")
    step.add_argument("--corner", default=DEFAULT_CORNER)
    step.add_argument("--design", required=True, help="a Verilog design, such as tests/cases/mapping/johnson.v")
    step.add_argument("--top", help="its top module; by default the design's file name without .v")
    step.add_argument("--run")
    step.set_defaults(handler=handle)


def handle(args):
    corner = corners.get(args.corner)
    run = run_name(args.run)
    lib, design = lib_path(corner), Path(args.design)
    top = args.top or design.stem
    found = mapping.check(lib, design, top, Path("build/runs") / run / f"mapping_{design.stem}")
    print(f"mode {found['reason']}")
    for kind, count in found["counts"].items():
        print(f"  {count:4} {kind}")
    report = {**provenance.record(run, [lib, design]), "liberty": str(lib), "liberty_sha256": provenance.digest(lib),
              "design": str(design), "top": top, "mode": found["mode"], "counts": found["counts"],
              "problems": found["problems"]}
    provenance.write_json(Path("build/checks") / corner.name / f"mapping_{top}.json", report)
    for problem in found["problems"]:
        print(f"MAPPING FAIL {problem}")
    print("MAPPING PASS" if not found["problems"] else f"MAPPING FAIL ({len(found['problems'])})")
    return 1 if found["problems"] else 0
