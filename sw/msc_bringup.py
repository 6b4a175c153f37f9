"""ctypes shim over libmsc_bringup.so, with the register access supplied from Python."""

import ctypes
import enum
import os
from pathlib import Path

LIBRARY = Path(__file__).resolve().parent.parent / "build" / "sw" / "libmsc_bringup.so"


class Error(enum.IntEnum):
    OK = 0
    ARGUMENT = 1
    BUS = 2
    DIVIDE_RANGE = 3
    CODE_RANGE = 4
    READBACK = 5
    STATE = 6
    TIMEOUT = 7
    LOSS_ACTIVE = 8
    FAIL = 16
    FAIL_BAND_RAIL = 17
    FAIL_DAC_RAIL = 18
    FAIL_SKEW_RAIL = 19


class BusError(Exception):
    """Raised by a bus callback to report a failed access, which the C code sees as a bus error."""


class Status(ctypes.Structure):
    _fields_ = [("word", ctypes.c_uint16), ("state", ctypes.c_uint), ("locked", ctypes.c_bool),
                ("fail", ctypes.c_bool), ("cause", ctypes.c_uint), ("loss", ctypes.c_bool),
                ("loss_causes", ctypes.c_uint)]


class Codes(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint) for name in ("band", "dac", "fraction", "skew", "count", "lock_time")]


class Manual(ctypes.Structure):
    _fields_ = [("band", ctypes.c_uint), ("dac", ctypes.c_uint), ("skew", ctypes.c_uint),
                ("inject", ctypes.c_bool), ("pump", ctypes.c_bool)]


READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint, ctypes.POINTER(ctypes.c_uint16))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint, ctypes.c_uint16)
WAIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint)


class Bus(ctypes.Structure):
    _fields_ = [("context", ctypes.c_void_p), ("read", READ), ("write", WRITE), ("wait", WAIT)]


BUS = ctypes.POINTER(Bus)
SIGNATURES = {
    "msc_reset": [BUS],
    "msc_set_divide": [BUS, ctypes.c_uint],
    "msc_set_offset_trim": [BUS, ctypes.c_uint],
    "msc_start": [BUS, ctypes.c_bool, ctypes.c_bool],
    "msc_wait_locked": [BUS, ctypes.c_uint, ctypes.c_uint],
    "msc_read_status": [BUS, ctypes.POINTER(Status)],
    "msc_read_codes": [BUS, ctypes.POINTER(Codes)],
    "msc_take_loss": [BUS, ctypes.POINTER(ctypes.c_uint)],
    "msc_set_background": [BUS, ctypes.c_bool],
    "msc_set_manual": [BUS, ctypes.POINTER(Manual)],
}


def load(path=None):
    """The library at path, at $MSC_BRINGUP_LIBRARY, or in build/sw; a missing one raises OSError."""
    library = ctypes.CDLL(str(path or os.environ.get("MSC_BRINGUP_LIBRARY") or LIBRARY))
    for name, arguments in SIGNATURES.items():
        function = getattr(library, name)
        function.argtypes = arguments
        function.restype = ctypes.c_int
    library.msc_error_name.argtypes = [ctypes.c_int]
    library.msc_error_name.restype = ctypes.c_char_p
    library.msc_fail_cause.argtypes = [ctypes.c_int]
    library.msc_fail_cause.restype = ctypes.c_uint
    return library


class Bringup:
    """The C API over a Python bus with read(address) -> int, write(address, value) and wait(cycles).

    A bus callback that raises BusError ends the C call with Error.BUS. Any other exception is held
    until the C call returns and is raised again then, so a simulator error never passes as a result.
    """

    def __init__(self, bus, library=None):
        self.library = library or load()
        self.bus = bus
        self.failure = None
        self.callbacks = Bus(None, READ(self._read), WRITE(self._write), WAIT(self._wait))

    def _guard(self, action):
        if self.failure is not None:
            return 1
        try:
            action()
        except BusError:
            return 1
        except BaseException as error:
            self.failure = error
            return 1
        return 0

    def _read(self, context, address, value):
        def action():
            value[0] = self.bus.read(address)
        return self._guard(action)

    def _write(self, context, address, value):
        return self._guard(lambda: self.bus.write(address, value))

    def _wait(self, context, cycles):
        return self._guard(lambda: self.bus.wait(cycles))

    def _call(self, name, *arguments):
        self.failure = None
        code = getattr(self.library, name)(ctypes.byref(self.callbacks), *arguments)
        if self.failure is not None:
            failure, self.failure = self.failure, None
            raise failure
        return Error(code)

    # API

    def reset(self):
        return self._call("msc_reset")

    def set_divide(self, n):
        return self._call("msc_set_divide", n)

    def set_offset_trim(self, trim):
        return self._call("msc_set_offset_trim", trim)

    def start(self, background=True, restart_on_loss=True):
        return self._call("msc_start", background, restart_on_loss)

    def wait_locked(self, max_polls, interval):
        return self._call("msc_wait_locked", max_polls, interval)

    def read_status(self):
        status = Status()
        return self._call("msc_read_status", ctypes.byref(status)), status

    def read_codes(self):
        codes = Codes()
        return self._call("msc_read_codes", ctypes.byref(codes)), codes

    def take_loss(self):
        causes = ctypes.c_uint(0)
        return self._call("msc_take_loss", ctypes.byref(causes)), causes.value

    def set_background(self, on):
        return self._call("msc_set_background", on)

    def set_manual(self, band, dac, skew, inject=False, pump=False):
        manual = Manual(band, dac, skew, inject, pump)
        return self._call("msc_set_manual", ctypes.byref(manual))

    def error_name(self, code):
        return self.library.msc_error_name(int(code)).decode()

    def fail_cause(self, code):
        return self.library.msc_fail_cause(int(code))
