from jeqcrit.grids import FC, NS, PF
from jeqcrit.ngspice import RunFailed

START = 0.02


class Synthetic:
    """Stands in for a bench with closed-form delay and soft delay (ns, fC, pF).

    The ramp is timed as the bench times it: it starts at 20 ps, its 20 to 80 %
    time is the transition, and the output crosses Vdd/2 one delay after the
    input's midpoint."""

    def __init__(self, soft, delay=None, fail_at=None, real_filter=False):
        self.soft = soft
        self.real_filter = real_filter
        self.delay = delay or (lambda t, c: 0.02 + 0.5 * t + 4.0 * c)
        self.fail_at = fail_at
        self.runs = 0

    def ramp_end(self, slew):
        return (START + slew / NS / 0.6) * NS

    def clean(self, slew, load):
        self.runs += 1
        t, c = slew / NS, load / PF
        delay = self.delay(t, c)
        return {"delay": delay * NS, "transition": (0.01 + 0.3 * t + 6 * c) * NS,
                "td": (START + t / 1.2 + delay) * NS, "window": (0.02 + 0.4 * t + 7 * c) * NS}

    def arrival(self, slew, load, charge, td, with_charge=False):
        self.runs += 1
        t, c, q = slew / NS, load / PF, charge / FC
        if self.fail_at is not None and abs(q - self.fail_at) < 1e-9:
            raise RunFailed("no convergence")
        return {"arrival": td + 0.05 * NS + self.soft(t, q, c) * NS}


def ramp_left(t, c, delay=lambda t, c: 0.02 + 0.5 * t + 4.0 * c):
    """Ramp left at the strike on the synthetic bench (ns), never below 0."""
    return max(0.0, t / 1.2 - delay(t, c))
