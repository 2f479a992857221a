import math

from . import table

EDGES = ("rise", "fall")


class CriticalError(ValueError):
    pass


def arc_charge(model, transition, load, soft_delay):
    """Charge (fC) at which one arc's soft-delay table reaches soft_delay (ns)
    at its input transition (ns) and the net's load (pF): a dict with the
    charge, or with out_of_range naming the axis. Nothing is extrapolated."""
    try:
        curve = model.curve(transition, load)
    except table.OutOfRange as error:
        return {"out_of_range": error.axis, "reason": str(error)}
    top = curve.top()
    if soft_delay > top:
        return {"out_of_range": "soft delay", "above": float(curve.axis[-1]),
                "reason": f"soft delay {soft_delay * 1e3:.4g} ps is above the table's "
                          f"{top * 1e3:.4g} ps at {float(curve.axis[-1]):g} fC"}
    return {"charge": curve.inverse(soft_delay)}


def arc_models(tables, cell, pin, edge, arcs):
    """The soft-delay table of each arc into an edge, as (arc, table) pairs. A
    missing table fails the node, because the least charge over the arcs that
    remain can be higher than the true one."""
    if not arcs:
        raise CriticalError(f"{cell} {pin} {edge}: no timing arc leads into the edge")
    models = []
    for arc in arcs:
        model = tables.get((cell, arc["from"], pin, edge), {}).get("soft_delay")
        if model is None:
            raise CriticalError(f"{cell} {arc['from']} to {pin} has no soft_delay_{edge} table")
        models.append((arc, model))
    return models


def edge_charge(tables, cell, pin, edge, arcs, soft_delay, load):
    """Critical charge of one output edge: each arc into the edge looked up at
    its own input transition, and the least charge kept.

    arcs is a list of {"from": pin, "transition": ns}. A missing table of any
    arc fails the node (arc_models). An arc whose soft delay lies above its
    table needs more charge than the table's top, so it is passed over when
    another arc reaches the soft delay below that; an arc out of range in
    transition or load leaves the edge out of range."""
    models = arc_models(tables, cell, pin, edge, arcs)
    if load is None:
        raise CriticalError(f"{cell} {pin} {edge}: OpenSTA gave no load for the edge")
    if soft_delay is None:
        return {"status": "untimed"}
    if soft_delay <= 0:
        return {"status": "zero", "charge": 0.0, "arc": None}

    found = []
    for arc, model in models:
        found.append({"from": arc["from"], **arc_charge(model, arc["transition"], load, soft_delay)})
    reached = [f for f in found if "charge" in f]
    blocking = [f for f in found if "charge" not in f and
                (f["out_of_range"] != "soft delay" or not reached or
                 f["above"] < min(r["charge"] for r in reached))]
    if blocking:
        # past every table's top the edge needs more than the least of those tops
        worst = next((f for f in blocking if f["out_of_range"] != "soft delay"), blocking[0])
        result = {"status": "out of range", "axis": worst["out_of_range"],
                  "reason": f"{worst['from']} to {pin}: {worst['reason']}", "arcs": found}
        if worst["out_of_range"] == "soft delay":
            result["above"] = min(f["above"] for f in blocking)
        return result
    least = min(reached, key=lambda f: f["charge"])
    return {"status": "charge", "charge": least["charge"], "arc": least["from"], "arcs": found}


def node_charge(edges):
    """The node's critical charge: the smaller of its two edges. An untimed
    edge leaves the other; an edge out of range leaves the node out of range
    unless it lies above its tables and the other edge's charge is no more
    than the least charge it can need."""
    timed = {edge: found for edge, found in edges.items() if found["status"] != "untimed"}
    if not timed:
        return {"status": "untimed"}
    known = {edge: found for edge, found in timed.items() if "charge" in found}
    other = {edge: found for edge, found in timed.items() if "charge" not in found}
    # an edge above its tables needs more charge than its lower bound, so a
    # known edge at or below that bound is the node's
    least = min(known, key=lambda e: known[e]["charge"]) if known else None
    for edge, found in other.items():
        if least is None or "above" not in found or known[least]["charge"] > found["above"]:
            return {"status": "out of range", "edge": edge}
    edge = least
    return {"status": known[edge]["status"], "charge": known[edge]["charge"], "edge": edge}


def table_top(models, load):
    """The largest soft delay (ns) that the tables of the arcs into an edge,
    (arc, table) pairs, hold at their transitions and the load, or None where
    none is in range."""
    tops = []
    for arc, model in models:
        try:
            tops.append(model.curve(arc["transition"], load).top())
        except table.OutOfRange:
            pass
    return max(tops) if tops else None


def node_arcs(node, edge):
    """The arcs into one output edge, each as an SDF IOPATH to stretch."""
    if node["kind"] == "clock":
        return [{"instance": r["instance"], "from": r["from"], "to": r["to"], "edge": out}
                for r in node["registers"].get(edge, []) for out in EDGES]
    return [{"instance": node["instance"], "from": arc["from"], "to": node["pin"], "edge": edge}
            for arc in node["arcs"][edge]]


def analyse(nodes, tables, bisect):
    """Critical soft delay and charge of both edges of every node.

    A data node takes its critical soft delay from its pin's setup slack for
    the edge; a node that reaches a transparent latch, and a clock-network
    node, from bisect(node, edge, upper), which returns the bisection's
    result with the upper end given. Raises CriticalError for a node whose
    cell lacks a table."""
    rows = []
    for node in nodes:
        edges = {}
        for edge in EDGES:
            arcs = node["arcs"].get(edge, [])
            load = node["capacitance"][edge]
            if node["kind"] == "data":
                soft_delay, how = node["slack"][edge], "slack"
                found = edge_charge(tables, node["cell"], node["pin"], edge, arcs, soft_delay, load)
            else:
                # tables first, so that a node without them fails before any bisection
                edge_charge(tables, node["cell"], node["pin"], edge, arcs, None, load)
                upper = table_top(arc_models(tables, node["cell"], node["pin"], edge, arcs), load)
                if not node_arcs(node, edge):
                    soft_delay, how, found = None, "no register", {"status": "untimed"}
                elif upper is None:
                    # every arc is out of range in transition or load
                    soft_delay, how = None, "not bisected"
                    found = edge_charge(tables, node["cell"], node["pin"], edge, arcs, math.inf, load)
                else:
                    result = bisect(node, edge, upper)
                    how = f"bisection, {result['steps']} steps"
                    soft_delay = None if result["status"] == "beyond" else result["delay"]
                    # beyond: the checks hold with the tables' largest soft delay added, so every arc is past its top
                    found = edge_charge(tables, node["cell"], node["pin"], edge, arcs,
                                        math.inf if soft_delay is None else soft_delay, load)
                    if soft_delay is None:
                        found["reason"] = f"setup met with {upper * 1e3:.4g} ps added, the tables' largest soft delay"
            edges[edge] = {**found, "soft_delay": soft_delay, "how": how, "load": load, "transitions": arcs}
        rows.append({**{k: node[k] for k in ("instance", "cell", "pin", "net", "kind")}, "edges": edges,
                     "node": node_charge(edges)})
    return rows


COLUMNS = ("run", "design", "instance", "cell", "pin", "net", "kind", "edge", "arcs", "transitions_ns", "load_pf",
           "soft_delay_ns", "how", "status", "charge_fc", "least_arc", "node_charge_fc", "node_edge",
           "stretched_sdf", "stretched_worst_slack_ns")


def _number(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


def csv_rows(run, design, rows):
    for row in rows:
        for edge in EDGES:
            found = row["edges"][edge]
            yield {"run": run, "design": design, "instance": row["instance"], "cell": row["cell"],
                   "pin": row["pin"], "net": row["net"], "kind": row["kind"], "edge": edge,
                   "arcs": " ".join(a["from"] for a in found["transitions"]),
                   "transitions_ns": " ".join(_number(a["transition"]) for a in found["transitions"]),
                   "load_pf": _number(found["load"]), "soft_delay_ns": _number(found["soft_delay"]),
                   "how": found["how"], "status": found["status"] + (f" ({found['axis']})" if "axis" in found else ""),
                   "charge_fc": _number(found.get("charge")), "least_arc": found.get("arc") or "",
                   "node_charge_fc": _number(row["node"].get("charge")), "node_edge": row["node"].get("edge", ""),
                   "stretched_sdf": found.get("sdf", ""),
                   "stretched_worst_slack_ns": _number(found.get("stretched_slack"))}


def text_table(rows):
    """The report as a short text table, in ps, fF and fC."""
    head = ("node", "cell", "kind", "edge", "arc transition (ns)", "load (fF)", "soft delay (ps)",
            "from", "charge (fC)", "node (fC)")
    lines = [head]
    for row in rows:
        for edge in EDGES:
            found = row["edges"][edge]
            ps = "" if found["soft_delay"] is None else f"{found['soft_delay'] * 1e3:.1f}"
            if "charge" in found:
                charge = f"{found['charge']:.3g}"
            else:
                charge = found["status"] + (f" ({found['axis']})" if "axis" in found else "")
            node = ""
            if edge == EDGES[0]:
                node = f"{row['node']['charge']:.3g} {row['node']['edge']}" if "charge" in row["node"] \
                    else row["node"]["status"]
            lines.append((f"{row['instance']}/{row['pin']}", row["cell"].replace("sky130_fd_sc_hd__", ""),
                          row["kind"], edge, " ".join(f"{a['from']} {a['transition']:.4g}"
                                                       for a in found["transitions"]),
                          f"{found['load'] * 1e3:.3f}", ps, found["how"].split(",")[0], charge, node))
    widths = [max(len(line[k]) for line in lines) for k in range(len(head))]
    return "\n".join("  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip()
                     for line in lines)
