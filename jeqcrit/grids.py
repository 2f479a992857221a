TRANSITIONS = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)
LOADS = (0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.1812843)
SOFT_TRANSITIONS = (0.0230506, 0.1224745, 0.6507428)
CHARGES = (0.0, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0)
SOFT_LOADS = LOADS

NS = 1e-9
PF = 1e-12
FC = 1e-15

MIDPOINT_PCT = 2.0
MIDPOINT_PS = 1.0
CHARGE_PCT = 2.0
TIMING_ROUNDS = 3
SOFT_ROUNDS = 4
RUN_LIMIT = 7000
JUMP_PS = 20.0
THRESHOLD_SHARE = 1e-3
THRESHOLD_STEPS = 20


def within(interpolated, run, pct=MIDPOINT_PCT, ps=MIDPOINT_PS):
    """Midpoint rule: within pct of the run or ps, whichever is larger (values in ns)."""
    return abs(interpolated - run) <= max(pct / 100 * abs(run), ps * 1e-3)


def midpoint(a, b):
    return round(0.5 * (a + b), 9)
