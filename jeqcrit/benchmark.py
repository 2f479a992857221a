import time

import numpy as np

from . import critical, lookup, table


def lookup_nodes(lib, count, seed):
    """Times the analysis from slack to charge on count nodes of each
    soft-delay arc edge of a Liberty, each node with its own transition, load
    and critical soft delay drawn inside the table, so that no lookup reuses
    another's interpolated curve. Returns seconds per node (two edges)."""
    rng = np.random.default_rng(seed)
    began = time.perf_counter()
    tables = lookup.soft_delay_tables(lib)
    load_seconds = time.perf_counter() - began
    queries = []
    for (cell, related, pin, edge), found in sorted(tables.items()):
        model = found.get("soft_delay")
        if model is None:
            continue
        low, high = np.log(model.span)
        for _ in range(count):
            transition = float(np.exp(rng.uniform(low, high)))
            load = float(rng.uniform(model.loads[0], model.loads[-1]))
            top = model.curve(transition, load).top()
            queries.append((cell, related, pin, edge, transition, load, float(rng.uniform(0.05, 0.95)) * top))

    # fresh tables, so that the drawing above cached no curve
    tables = lookup.soft_delay_tables(lib)
    began = time.perf_counter()
    for cell, related, pin, edge, transition, load, soft_delay in queries:
        found = critical.edge_charge(tables, cell, pin, edge, [{"from": related, "transition": transition}],
                                     soft_delay, load)
        if "charge" not in found:
            raise table.OutOfRange(f"{cell} {related} to {pin} {edge}: {found}", found.get("axis"))
    seconds = time.perf_counter() - began
    return {"edges": len(queries), "seconds_per_edge": seconds / len(queries),
            "seconds_per_node": 2 * seconds / len(queries), "table_load_seconds": load_seconds}
