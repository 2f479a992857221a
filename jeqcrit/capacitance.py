import os
import time
from pathlib import Path

from . import cells, corners, measure
from .bench import OPTIONS, START, includes, node, port_list, ramp, write_deck
from .ngspice import Session

SLEW = 0.1224745e-9


def capacitance_job(job):
    """Charge over swing of every input pin, rising and falling, in one session."""
    corner = corners.get(job["corner"])
    cell = cells.cell(job["cell"])
    run_dir = Path(job["run_dir"])
    run_dir.mkdir(parents=True, exist_ok=True)
    os.chdir(run_dir)
    began = time.perf_counter()
    ports, _ = port_list(cell, job["netlists"])
    levels = {pin: cell.capacitance_levels.get(pin, 0) * corner.vdd for pin in cell.inputs}
    drivers = [f"vin_{node(pin)} {node(pin)} vgnd pulse({levels[pin]:.6g} {levels[pin]:.6g} 0 1p 1p 1u 2u)"
               for pin in cell.inputs]
    deck = write_deck("capacitance.sp", run_dir / "capacitance.sp", cell=cell.name, corner=corner.name,
                      models=corner.models, process=corner.process,
                      includes=includes(job["netlists"], [cell.name]), temp=f"{corner.temp:g}",
                      options=OPTIONS, vdd=f"{corner.vdd:g}", drivers="\n".join(drivers), ports=ports,
                      loads="", saves=" ".join(f"i(vin_{node(pin)})" for pin in cell.inputs))
    log = open(run_dir / "ngspice.out", "a")
    session = Session(log=log)
    session.source(deck)
    loaded = time.perf_counter() - began
    width = ramp(SLEW)
    stop = START + width + 1e-9
    result, runs = {}, 0
    for pin in cell.inputs:
        result[pin] = {}
        for edge, (v0, v1) in (("rise", (0.0, corner.vdd)), ("fall", (corner.vdd, 0.0))):
            session.command(f"alter @vin_{node(pin)}[pulse] = [ {v0:.6g} {v1:.6g} {START:.6g} "
                            f"{width:.6g} {width:.6g} 1e-6 2e-6 ]")
            session.tran(1e-12, stop, max_step=5e-12)
            runs += 1
            t = session.vector("time")
            # the source current flows into its positive node, so the pin draws -i
            delivered = -measure.integral(t, session.vector(f"i(vin_{node(pin)})"), START, stop)
            result[pin][edge] = abs(delivered) / corner.vdd / 1e-12
        level = levels[pin]
        session.command(f"alter @vin_{node(pin)}[pulse] = [ {level:.6g} {level:.6g} 0 1e-12 1e-12 1e-6 2e-6 ]")
    log.close()
    return {"cell": cell.name, "corner": corner.name, "capacitance": result,
            "runs": {"count": runs, "load_seconds": loaded, "wall_seconds": time.perf_counter() - began,
                     "worker": str(run_dir)}}
