"""One ngspice session in this process, through the shared library."""

import ctypes
import ctypes.util
import os
import re

import numpy as np

ERROR = re.compile(r"\b(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"could not find a valid modelname|unable to open|no such vector", re.I)


class SpiceError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library():
    for name in (os.environ.get("NGSPICE_LIBRARY"), ctypes.util.find_library("ngspice"),
                 "/usr/local/lib/libngspice.so", "libngspice.so.0"):
        if name:
            try:
                return ctypes.CDLL(name)
            except OSError:
                continue
    raise SpiceError("libngspice was not found (set NGSPICE_LIBRARY)")


class Session:
    """Loads one deck and keeps it, so that a mismatch draw survives alterparam and reset."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = False
        self._spice = _library()
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda *_: 0), _EXIT(self._exit))
        self._spice.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self._spice.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")
        folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
        for name in sorted(os.listdir(folder)):
            if name.endswith(".osdi"):
                self.command(f"osdi {os.path.join(folder, name)}")

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit_, _id, _user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one control command and return its output; any error raises."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        self._spice.ngSpice_Command(text.encode())
        said = self.lines[start:]
        self.log.flush()
        bad = [line for line in said if ERROR.search(line) and "warning" not in line.lower()]
        if bad or self.exited:
            raise SpiceError(f"'{text}' failed: {bad[0] if bad else 'ngspice exited'}")
        return said

    def load(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        info = self._spice.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            raise SpiceError(f"no vector {name}")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def close(self):
        self.log.close()
