import os
import shutil
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "read_liberty.tcl"


class StaError(RuntimeError):
    pass


def read_liberty(paths):
    """Reads Liberty files in OpenSTA; any warning or error fails."""
    binary = shutil.which("sta")
    if binary is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    env = dict(os.environ, JEQCRIT_LIBS=" ".join(str(Path(p).resolve()) for p in paths))
    done = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=env,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    problems = [line for line in text.splitlines()
                if line.startswith(("Warning", "Error", "JEQCRIT ERROR")) or " warning " in line.lower()]
    if done.returncode != 0 or problems or "JEQCRIT DONE" not in text:
        raise StaError(f"sta read {paths} with exit {done.returncode}:\n" + "\n".join(problems or text.splitlines()[-20:]))
    return [line.split()[2:] for line in text.splitlines() if line.startswith("JEQCRIT LIBRARY")]
