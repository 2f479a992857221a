import hashlib
import json
import os
from pathlib import Path


class StaleReport(ValueError):
    pass


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def record(run, paths):
    """What a check read: its run and the digest of each file."""
    return {"run": run, "read": {str(path): digest(path) for path in sorted(map(str, paths))}}


def cell_files(corner, cell_names, cells_dir="build/cells"):
    return [Path(cells_dir) / corner / f"{name}.json" for name in cell_names]


def problems(report_path, report, run, needed):
    """Why a check's report does not judge the results of run: another run,
    or a file it read that has changed since, or one it never read."""
    found = []
    if report.get("run") != run:
        return [f"{report_path} is from run {report.get('run')}, not from run {run}"]
    read = report.get("read")
    if not isinstance(read, dict):
        return [f"{report_path} names no files that it read"]
    for path in sorted(set(map(str, needed)) | set(read)):
        if path not in read:
            found.append(f"{report_path} did not read {path}")
        elif not os.path.exists(path):
            found.append(f"{report_path} read {path}, which is gone")
        elif digest(path) != read[path]:
            found.append(f"{path} changed after {report_path} read it")
    return found


def write_json(path, data):
    """Writes by rename, so that an interrupted write leaves the file before it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(json.dumps(data, indent=1))
    os.replace(part, path)
