import math
import os
import time as clock
from pathlib import Path
from string import Template

from . import cells, measure
from .ngspice import RunFailed, Session, Watch

DECKS = Path(__file__).resolve().parent / "decks"
TAU_RISE = 5e-12
TAU_FALL = 50e-12
START = 20e-12
SLEW_SHARE = 0.6
OPTIONS = "reltol=1e-4"
MAX_STEP = 2e-12
SOFT_MAX_STEP = 5e-12
SETTLE_SHARE = 0.02
CHARGE_TAILS = 14
FILTER_DRIVES = {
    False: "* filter, driven by a copy of the struck node so that cload is the whole load\n"
           "ecopy fin vgnd {pin} vgnd 1",
    True: "* filter, driven by the struck node itself, so its first inverter adds its own load\n"
          "vfilter fin {pin} 0"}


def ramp(slew):
    """Full 0 to 100% time of a straight ramp whose 20 to 80% time is slew."""
    return slew / SLEW_SHARE


def pulse_peak():
    """Time from the pulse's start to its peak current."""
    return TAU_RISE * TAU_FALL / (TAU_FALL - TAU_RISE) * math.log(TAU_FALL / TAU_RISE)


def pulse_amplitude(charge):
    return charge / (TAU_FALL - TAU_RISE)


def _offsets():
    spans = ((0.0, 10.0, 0.5), (10.0, 30.0, 1.0), (30.0, 60.0, 2.5), (60.0, 120.0, 5.0),
             (120.0, 250.0, 10.0), (250.0, 500.0, 25.0), (500.0, 800.0, 50.0))
    offsets = []
    for start, stop, step in spans:
        offsets += [start + k * step for k in range(round((stop - start) / step))]
    return tuple(o * 1e-12 for o in offsets + [800.0])


PULSE_OFFSETS = _offsets()


def exp_parameters(charge, at):
    """EXP source values for I0 (exp(-(t - at)/tf) - exp(-(t - at)/tr)) from t = at.

    With both delays at td, the source's rise and fall terms start together,
    which is the double exponential."""
    return f"0 {pulse_amplitude(charge):.9g} {at:.9g} {TAU_RISE:g} {at:.9g} {TAU_FALL:g}"


def pulse_breakpoints(at):
    return [at + offset for offset in PULSE_OFFSETS]


def node(pin):
    return pin.lower()


def includes(netlists, names):
    seen = []
    for name in names:
        path = Path(netlists) / f"{name}.spice"
        if not path.exists():
            raise FileNotFoundError(f"netlist {path} is missing; run make netlists")
        if path not in seen:
            seen.append(path)
    return "\n".join(f'.include "{path.resolve()}"' for path in seen)


def port_list(cell, netlists):
    text = (Path(netlists) / f"{cell.name}.spice").read_text()
    ports = cells.subckt_ports(text, cell.name)
    return " ".join(cells.SUPPLIES.get(port, node(port)) for port in ports), text


def write_deck(template, path, **fields):
    text = Template((DECKS / template).read_text()).substitute(**fields)
    Path(path).write_text(text)
    return path


def deck(cell, arc, edge, corner, netlists, path, real_filter=False, inputs=1):
    """Writes the bench deck of one output edge of one arc. The soft-delay bench
    puts the filter's first inverter on the struck node, with inputs - 1
    further inv_1 inputs beside it; the timing bench drives the filter from a
    copy of the node, so that the load capacitor is the whole load."""
    stimulus = arc.stimulus(edge)
    pin = node(arc.pin)
    described = cells.check_stimulus(cell, arc, edge)
    ports, text = port_list(cell, netlists)
    drivers = []
    for name in cell.inputs:
        if name == stimulus.switch:
            drivers.append(f"vin_{node(name)} {node(name)} vgnd pulse(0 0 0 1p 1p 1u 2u)")
        else:
            level = stimulus.levels[name] * corner.vdd
            drivers.append(f"vin_{node(name)} {node(name)} vgnd dc {level:.6g}")
    nodesets = ""
    if cell.stored:
        gate = cells.output_stage_gate(text, cell.name, arc.pin)
        level = 0.0 if stimulus.output_before else corner.vdd
        nodesets = f".nodeset v(xdut.{gate})={level:.6g}"
    filter_drive = FILTER_DRIVES[real_filter].format(pin=pin)
    if inputs > 1:
        if not real_filter:
            raise ValueError("more than one real input needs the filter on the node")
        # each further input drives an inv_1 of its own, as the filter's first inverter does
        filter_drive += "\n* further inv_1 inputs on the struck node, each loaded like the filter's first\n" + \
            "\n".join(f"xinput{k} {pin} vgnd vgnd vpwr vpwr input{k} {cells.FILTER}\n"
                      f"xinputload{k} input{k} vgnd vgnd vpwr vpwr inputload{k} {cells.FILTER}"
                      for k in range(2, inputs + 1))
    return write_deck(
        "bench.sp", path,
        cell=cell.name, related=arc.related, pin=pin, edge=edge, corner=corner.name,
        stimulus=described, models=corner.models, process=corner.process,
        includes=includes(netlists, [cell.name, cells.FILTER]),
        temp=f"{corner.temp:g}", options=OPTIONS, vdd=f"{corner.vdd:g}",
        drivers="\n".join(drivers), ports=ports, nodesets=nodesets, filter_drive=filter_drive,
        saves=f"v({pin}) v(filter2) @istrike_gnd[current] @istrike_vdd[current]")


class Bench:
    """One output edge of one arc, in its own session."""

    def __init__(self, cell, arc, edge, corner, netlists, run_dir, step_limit=40000, log=None,
                 real_filter=False, inputs=1):
        self.cell, self.arc, self.edge, self.corner = cell, arc, edge, corner
        self.stimulus = arc.stimulus(edge)
        self.vdd = corner.vdd
        self.rising = edge == "rise"
        self.pin = node(arc.pin)
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        os.chdir(self.run_dir)
        self.runs = 0
        self.seconds = 0.0

        self.real_filter = real_filter
        self.deck = deck(cell, arc, edge, corner, netlists, self.run_dir / "bench.sp", real_filter, inputs)
        self.log = open(self.run_dir / "ngspice.out", "a")
        self.session = Session(step_limit=step_limit, log=self.log)
        self.session.source(self.deck)
        self._load = None
        self._slew = None
        self._strike = None

    def _set(self, slew, load, charge=0.0, at=0.0):
        if slew != self._slew:
            v0, v1 = (0.0, self.vdd) if self.stimulus.switch_rises else (self.vdd, 0.0)
            width = ramp(slew)
            self.session.command(
                f"alter @vin_{node(self.stimulus.switch)}[pulse] = "
                f"[ {v0:.6g} {v1:.6g} {START:.6g} {width:.6g} {width:.6g} 1e-6 2e-6 ]")
            self._slew = slew
        if load != self._load:
            self.session.command(f"alter @cload[capacitance] = {load:.6g}")
            self._load = load
        strike = (charge, at)
        if strike != self._strike:
            on, off = ("gnd", "vdd") if self.rising else ("vdd", "gnd")
            self.session.command(f"alter @istrike_{on}[exp] = [ {exp_parameters(charge, at)} ]")
            self.session.command(f"alter @istrike_{off}[exp] = [ {exp_parameters(0.0, at)} ]")
            self._strike = strike

    def _run(self, after, max_step, breakpoints=()):
        final = self.vdd if self.rising else 0.0
        limit = SETTLE_SHARE * self.vdd

        def settled(time, values):
            return time > after and abs(values[0] - final) < limit and abs(values[1] - final) < limit

        watch = Watch([self.pin, "filter2"], settled)
        stop = after + 40e-9
        began = clock.perf_counter()
        reason = self.session.tran(1e-12, stop, max_step=max_step, watch=watch, breakpoints=breakpoints)
        self.seconds += clock.perf_counter() - began
        self.runs += 1
        if reason != "settled":
            raise RunFailed(f"output or filter not settled within {stop * 1e9:.3g} ns")
        time = self.session.vector("time")
        out = self.session.vector(self.pin)
        start = self.vdd * self.stimulus.output_before
        if abs(out[0] - start) > 0.1 * self.vdd:
            raise RunFailed(f"output starts at {out[0]:.3g} V, not at {start:.3g} V")
        return time, out, self.session.vector("filter2")

    def ramp_end(self, slew):
        """Time at which the switching input's ramp ends (s)."""
        return START + ramp(slew)

    def clean(self, slew, load):
        """Delay, transition and window of the output edge, and the time of its Vdd/2 crossing."""
        self._set(slew, load)
        time, out, _ = self._run(START + ramp(slew), MAX_STEP)
        edge = measure.edge(time, out, self.vdd, self.rising)
        t_in = START + 0.5 * ramp(slew)
        return {"delay": edge["mid"] - t_in, "transition": edge["slew"], "td": edge["mid"],
                "window": edge["window"]}

    def arrival(self, slew, load, charge, td, with_charge=False):
        """Last Vdd/2 crossing of the filter output with a pulse of charge at td.

        The clean arrival is the same run with no charge, so both land on the
        same breakpoints and their difference carries little numerical noise."""
        self._set(slew, load, charge, td)
        # past the peak the pulse only weakens, so a node and filter back at
        # their rail stay there; the charge integral needs the whole tail
        tail = CHARGE_TAILS * TAU_FALL if with_charge else 2 * pulse_peak()
        time, out, filtered = self._run(max(START + ramp(slew), td + tail), SOFT_MAX_STEP,
                                        pulse_breakpoints(td))
        result = {"arrival": measure.cross_cubic(time, filtered, 0.5 * self.vdd, self.rising, "last")}
        if with_charge:
            on = "gnd" if self.rising else "vdd"
            current = self.session.vector(f"@istrike_{on}[current]")
            result["charge"] = measure.integral(time, current)
        return result

    def close(self):
        self.log.close()
