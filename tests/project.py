import shutil
from pathlib import Path

CHECKOUT = Path(__file__).resolve().parent.parent


def enter(folder, monkeypatch):
    """Works in folder as the project root, which holds the checkout's corner limits."""
    (folder / "signoff").mkdir(exist_ok=True)
    shutil.copy(CHECKOUT / "signoff" / "jeqcrit.limits.toml", folder / "signoff")
    monkeypatch.chdir(folder)
