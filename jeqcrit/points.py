from . import grids
from .grids import FC, NS, PF
from .measure import MeasureError
from .ngspice import RunFailed

FAILURES = (RunFailed, MeasureError)


class RunLimit(RuntimeError):
    pass


class Points:
    """Cached runs of one bench, in ns, pF and fC."""

    def __init__(self, bench, limit=None, top_transition=grids.TRANSITIONS[-1]):
        self.bench = bench
        self.limit = limit
        self.top_transition = top_transition
        self.clean_runs = {}
        self.strike_runs = {}
        self.solved = {}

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

    def ramp_left(self, slew, load):
        """Input ramp left when the clean output crosses Vdd/2 (ns), negative
        when the ramp ended before, or None for a failed clean run."""
        clean = self.clean(slew, load)
        if "failed" in clean:
            return None
        return self.bench.ramp_end(slew * NS) / NS - clean["td"]

    def ramp_top(self, load):
        """Ramp left at the strike at the slowest transition, never below 0, or None."""
        left = self.ramp_left(self.top_transition, load)
        return None if left is None else max(0.0, left)

    def transition(self, ratio, load, hint=None):
        """The input transition whose ramp left at the strike is ratio times the
        ramp left at the slowest transition, or {"failed": reason}. Ratio 0 gives
        the knee, where the ramp ends as the output crosses Vdd/2. Where even the
        slowest ramp ends before the output crosses, every ratio gives the
        slowest transition."""
        key = (ratio, load)
        if key not in self.solved:
            self.solved[key] = self._solve(ratio, load, hint)
        return self.solved[key]

    def _solve(self, ratio, load, hint):
        top = self.ramp_top(load)
        if top is None:
            return {"failed": f"clean run at {self.top_transition:g} ns failed: "
                              f"{self.clean(self.top_transition, load)['failed']}"}
        if top <= grids.RAMP_TOLERANCE or ratio >= 1.0:
            return self.top_transition
        target = ratio * top

        def error(slew):
            left = self.ramp_left(slew, load)
            return None if left is None else left - target

        low, high = (grids.SHORTEST_RAMP, None), (self.top_transition, top - target)
        if hint is None:
            known = [(abs(t - 0.1), run["delay"]) for (t, c), run in self.clean_runs.items()
                     if c == load and "delay" in run]
            hint = 1.2 * (target + (min(known)[1] if known else 0.05))
        slew, last = min(max(hint, grids.SHORTEST_RAMP), self.top_transition), high
        for _ in range(grids.RAMP_STEPS):
            slew = round(slew, 9)
            found = error(slew)
            if found is None:
                return {"failed": f"clean run at {slew:g} ns failed: {self.clean(slew, load)['failed']}"}
            if abs(found) <= grids.RAMP_TOLERANCE:
                return slew
            if found < 0:
                low = (slew, found)
            else:
                high = (slew, found)
            if slew == grids.SHORTEST_RAMP and found > 0:
                return {"failed": f"even a {grids.SHORTEST_RAMP:g} ns ramp has {found + target:.4g} ns left "
                                  f"at the strike, more than {target:.4g} ns"}
            # secant through the last two, bisection where it leaves the bracket
            step = slew - found * (slew - last[0]) / (found - last[1]) if found != last[1] else None
            last = (slew, found)
            if step is None or not low[0] < step < high[0]:
                step = 0.5 * (low[0] + high[0])
            slew = step
        return {"failed": f"no transition with {ratio:g} of the ramp left at the strike within "
                          f"{grids.RAMP_STEPS} clean runs at {load * 1e3:g} fF"}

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
