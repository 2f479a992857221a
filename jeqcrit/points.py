from .grids import FC, NS, PF
from .measure import MeasureError
from .ngspice import RunFailed

FAILURES = (RunFailed, MeasureError)


class RunLimit(RuntimeError):
    pass


class Points:
    """Cached runs of one bench, in ns, pF and fC."""

    def __init__(self, bench, limit=None):
        self.bench = bench
        self.limit = limit
        self.clean_runs = {}
        self.strike_runs = {}

    def _count(self):
        if self.limit is not None and self.bench.runs >= self.limit:
            raise RunLimit(f"the bench reached its limit of {self.limit} runs")

    def clean(self, slew, load):
        key = (slew, load)
        if key not in self.clean_runs:
            self._count()
            try:
                result = self.bench.clean(slew * NS, load * PF)
                self.clean_runs[key] = {name: value / NS for name, value in result.items()}
            except FAILURES as error:
                self.clean_runs[key] = {"failed": str(error)}
        return self.clean_runs[key]

    def strike(self, slew, load, charge):
        key = (slew, load, charge)
        if key in self.strike_runs:
            return self.strike_runs[key]
        clean = self.clean(slew, load)
        if "failed" in clean:
            self.strike_runs[key] = {"failed": "clean run failed: " + clean["failed"]}
            return self.strike_runs[key]
        self._count()
        try:
            result = self.bench.arrival(slew * NS, load * PF, charge * FC, clean["td"] * NS)
            self.strike_runs[key] = {"arrival": result["arrival"] / NS}
        except FAILURES as error:
            self.strike_runs[key] = {"failed": str(error)}
            return self.strike_runs[key]
        reference = self.strike(slew, load, 0.0) if charge else self.strike_runs[key]
        if "failed" in reference:
            self.strike_runs[key] = {"failed": "run without charge failed: " + reference["failed"]}
        else:
            self.strike_runs[key]["soft_delay"] = self.strike_runs[key]["arrival"] - reference["arrival"]
        return self.strike_runs[key]
