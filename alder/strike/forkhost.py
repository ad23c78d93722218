"""Runs one strike deck in ngspice's shared library (the same ngspice as the
`ngspice` program) and forks it where the deck echoes the fork word:

    python3 forkhost.py DECK WORD VAR

The deck's output goes to stdout as `ngspice -b DECK` writes it.  At each
line WORD the process forks: the copy sets the environment variable VAR to 1
(the deck reads it as $VAR), runs the probe that follows and quits; the
original waits for it and goes on with VAR at 0.  A scan deck pauses its run
before the strike and forks once per probe, so no probe simulates the time
before the strike again (alder.strike.deck).  Exit status: 1 if the library
cannot be loaded or a copy did not end with status 0, else ngspice's."""
import ctypes
import ctypes.util
import os
import sys

deck, word, var = sys.argv[1:4]
failed = []


def _write(text):
    os.write(1, (text + "\n").encode())


def _char(s, ident, user):
    text = s.decode(errors="replace")
    for pre in ("stdout ", "stderr "):
        if text.startswith(pre):
            text = text[len(pre):]
    if text.strip() != word:
        _write(text)
        return 0
    pid = os.fork()
    if pid == 0:
        os.environ[var] = "1"
        return 0
    _, status = os.waitpid(pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        failed.append(os.waitstatus_to_exitcode(status))
        _write(f"forkhost: a forked probe ended with status {os.waitstatus_to_exitcode(status)}")
    return 0


def _stat(s, ident, user):
    return 0


def _exit(status, unload, quit_, ident, user):
    os._exit(1 if failed else status)


def _bg(running, ident, user):
    return 0


os.environ[var] = "0"
path = ctypes.util.find_library("ngspice")
try:
    ng = ctypes.CDLL(path or "libngspice.so")
except OSError as e:
    _write(f"forkhost: ngspice's shared library cannot be loaded: {e}")
    os._exit(1)
CB = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EX = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
BG = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
keep = (CB(_char), CB(_stat), EX(_exit), BG(_bg))
ng.ngSpice_Init(keep[0], keep[1], keep[2], None, None, keep[3], None)
ng.ngSpice_Command(("source " + deck).encode())
_write("forkhost: the deck ended without quit")
os._exit(1)
