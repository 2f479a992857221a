import os
import signal
import time
from pathlib import Path


def sleeper(job):
    Path(job["marker"]).write_text("started")
    for _ in range(job.get("ticks", 600)):
        time.sleep(0.05)
    return {"runs": 1}


def killed(job):
    os.kill(os.getpid(), signal.SIGKILL)


def quick(job):
    return {"runs": 2, "value": job["value"]}
