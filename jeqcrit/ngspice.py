import ctypes
import ctypes.util
import os
import threading

import numpy as np


class NgspiceError(RuntimeError):
    pass


class RunFailed(RuntimeError):
    def __init__(self, reason):
        super().__init__(reason)
        self.reason = reason


class _VecValues(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double),
                ("cimag", ctypes.c_double), ("is_scale", ctypes.c_bool),
                ("is_complex", ctypes.c_bool)]


class _VecValuesAll(ctypes.Structure):
    _fields_ = [("veccount", ctypes.c_int), ("vecindex", ctypes.c_int),
                ("vecsa", ctypes.POINTER(ctypes.POINTER(_VecValues)))]


class _VecInfo(ctypes.Structure):
    _fields_ = [("number", ctypes.c_int), ("vecname", ctypes.c_char_p),
                ("is_real", ctypes.c_bool), ("pdvec", ctypes.c_void_p),
                ("pdvecscale", ctypes.c_void_p)]


class _VecInfoAll(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("title", ctypes.c_char_p),
                ("date", ctypes.c_char_p), ("type", ctypes.c_char_p),
                ("veccount", ctypes.c_int),
                ("vecs", ctypes.POINTER(ctypes.POINTER(_VecInfo)))]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p), ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool,
                                   ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_VecValuesAll),
                             ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_VecInfoAll),
                                 ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_ERROR_MARKS = ("error", "singular matrix", "timestep too small", "no convergence",
                "gmin stepping failed", "source stepping failed", "iteration limit reached")


def library_path():
    path = os.environ.get("JEQCRIT_LIBNGSPICE")
    if path:
        return path
    for candidate in ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"):
        if os.path.exists(candidate):
            return candidate
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise NgspiceError("libngspice not found; set JEQCRIT_LIBNGSPICE")
    return found


class Watch:
    """Stops a transient early once the named vectors have settled.

    settle(time, values) is called for every accepted point with the values
    of the watched vectors and returns True when the run may end.
    """

    def __init__(self, names, settle):
        self.names = [name.lower() for name in names]
        self.settle = settle


class Session:
    """One libngspice instance that sources exactly one deck."""

    _loaded = False

    def __init__(self, step_limit=20000, log=None):
        if Session._loaded:
            raise NgspiceError("one libngspice session per process")
        Session._loaded = True
        os.environ["OMP_NUM_THREADS"] = "1"
        self.step_limit = step_limit
        self.log = log
        self.output = []
        self.sourced = None
        self._lock = threading.Lock()
        self._done = threading.Event()
        self._running = False
        self._points = 0
        self._halt_reason = None
        self._watch = None
        self._watch_index = None
        self._time_index = None
        self._breakpoints = []
        self._refused = []
        self._lib = ctypes.CDLL(library_path(), mode=ctypes.RTLD_GLOBAL)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_running.restype = ctypes.c_bool
        self._lib.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self._lib.ngSpice_SetBkpt.restype = ctypes.c_bool
        self._callbacks = (_SendChar(self._on_char), _SendStat(self._on_stat),
                           _ControlledExit(self._on_exit), _SendData(self._on_data),
                           _SendInitData(self._on_init), _BGThreadRunning(self._on_bg))

        # ngSpice_nospiceinit crashes in this libngspice when called before
        # ngSpice_Init, so HOME is pointed at the run folder, which holds no
        # .spiceinit, and the working folder is that folder too
        os.environ["HOME"] = os.getcwd()
        if os.path.exists(".spiceinit"):
            raise NgspiceError(f"{os.getcwd()}/.spiceinit would be read")
        if self._lib.ngSpice_Init(*self._callbacks, None) != 0:
            raise NgspiceError("ngSpice_Init failed")
        for line in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1",
                     "set noaskquit", "set nomoremode"):
            self.command(line)

    # callbacks run on ngspice's threads
    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        if line.startswith("stdout "):
            line = line[7:]
        elif line.startswith("stderr "):
            line = line[7:]
        with self._lock:
            self.output.append(line)
        if self.log is not None:
            self.log.write(line + "\n")
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        with self._lock:
            self.output.append(f"ngspice exit {status}")
            self._halt_reason = self._halt_reason or f"ngspice exited with status {status}"
        self._done.set()
        return 0

    def _on_init(self, info, ident, user):
        # breakpoints are taken only while the analysis runs, so they are set here
        for time in self._breakpoints:
            if not self._lib.ngSpice_SetBkpt(time):
                self._refused.append(time)
        names = [info.contents.vecs[i].contents.vecname.decode().lower()
                 for i in range(info.contents.veccount)]
        self._time_index = names.index("time") if "time" in names else None
        if self._watch is not None:
            self._watch_index = [names.index(name) for name in self._watch.names]
        return 0

    def _on_data(self, data, count, ident, user):
        if self._halt_reason is not None:
            return 0
        self._points += 1
        if self._points > self.step_limit:
            self._halt_reason = f"step limit: more than {self.step_limit} accepted points"
            self._done.set()
            return 0
        if self._watch is not None and self._watch_index is not None:
            vecs = data.contents.vecsa
            time = vecs[self._time_index].contents.creal
            values = [vecs[i].contents.creal for i in self._watch_index]
            if self._watch.settle(time, values):
                self._halt_reason = "settled"
                self._done.set()
        return 0

    def _on_bg(self, not_running, ident, user):
        if not_running:
            self._done.set()
        return 0

    def command(self, line):
        if line.split()[0].lower() in ("source", "circbyline"):
            raise NgspiceError("use Session.source for decks")
        if self._lib.ngSpice_Command(line.encode()) != 0:
            raise NgspiceError(f"ngspice refused: {line}")

    def source(self, deck_path):
        if self.sourced is not None:
            raise NgspiceError(
                f"this session already sourced {self.sourced}; a new circuit needs a new session")
        self.sourced = str(deck_path)
        start = len(self.output)
        self._lib.ngSpice_Command(f"source {deck_path}".encode())
        text = "\n".join(self.output[start:]).lower()
        for mark in ("error", "could not find", "unknown", "not found"):
            if mark in text:
                raise NgspiceError(f"deck {deck_path} did not load:\n" + "\n".join(self.output[start:][-20:]))

    def tran(self, step, stop, start=0.0, max_step=None, watch=None, breakpoints=()):
        """Runs a transient and returns how it ended; raises RunFailed."""
        if self.sourced is None:
            raise NgspiceError("no deck sourced")
        # every transient adds a plot, and a session that keeps thousands of
        # them slows each run by about 30 us for every plot it holds, so the
        # vectors of the run before, read by now, are dropped first
        self._lib.ngSpice_Command(b"destroy all")
        with self._lock:
            self.output.clear()
        self._points = 0
        self._halt_reason = None
        self._watch = watch
        self._watch_index = None
        self._done.clear()
        out_start = len(self.output)
        self._breakpoints = list(breakpoints)
        self._refused = []
        line = f"bg_tran {step:.6g} {stop:.6g} {start:.6g}"
        if max_step:
            line += f" {max_step:.6g}"
        self._lib.ngSpice_Command(line.encode())
        self._done.wait()
        reason = self._halt_reason
        if reason is not None:
            self._lib.ngSpice_Command(b"bg_halt")
            while self._lib.ngSpice_running():
                threading.Event().wait(0.001)
        # the background thread may still be winding down after its last point
        while self._lib.ngSpice_running():
            threading.Event().wait(0.001)
        text = "\n".join(self.output[out_start:])
        lower = text.lower()
        if reason is not None and reason != "settled":
            raise RunFailed(reason)
        if self._refused:
            raise RunFailed(f"ngspice refused {len(self._refused)} breakpoints, the first at {self._refused[0]:.6g} s")
        for mark in _ERROR_MARKS:
            if mark in lower:
                raise RunFailed("ngspice: " + " | ".join(
                    l.strip() for l in self.output[out_start:] if l.strip())[-400:])
        if self._points == 0:
            raise RunFailed("no accepted time point")
        return reason or "complete"

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise RunFailed(f"no vector {name}")
        length = info.contents.v_length
        if length == 0 or not info.contents.v_realdata:
            raise RunFailed(f"vector {name} is empty")
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()

