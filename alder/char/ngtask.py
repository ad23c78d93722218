"""The task that runs one ngspice deck: the same function on the local pool
and on a Dask worker (alder.char.pool).

    run(name, deck, inputs, spiceinit, root=None, slot=None) -> dict

It makes a scratch folder (a fresh one under `root`, else under the
machine's temporary folder), writes into it the input files it is handed
({file name: bytes}: the deck names them by these bare names), the
.spiceinit text and the deck as <name>.sp, runs `ngspice -b <name>.sp`
there (OMP_NUM_THREADS=1; `slot()`, if given, held around the process;
killed after `timeout` seconds, if given, and then TimeoutError naming
ngspice and the deck), and returns

    stdout      the process's stdout and stderr, as text
    returncode  its exit code (negative: killed by that signal)
    cpu_s       its own user + system CPU seconds (os.wait4's rusage)
    wall_s      this task's wall time, from its start to its end
    files       {path relative to the scratch folder: bytes} of every file
                the deck wrote (anything there but the inputs, the deck and
                .spiceinit): a flop's `write prep_<corner>.raw`
    host        the machine it ran on

and removes the scratch folder.  It needs only the standard library and
ngspice on PATH: the Dask client ships this module by value (cloudpickle),
so a worker needs neither alder nor the kit nor the build folder.
"""
import contextlib
import os
import shutil
import socket
import subprocess
import tempfile
import threading
import time


def run(name, deck, inputs, spiceinit, root=None, slot=None, timeout=None):
    t0 = time.time()
    if root:
        os.makedirs(root, exist_ok=True)
    scratch = tempfile.mkdtemp(prefix=f".ngspice-{name}-", dir=root)
    try:
        for fn, data in inputs.items():
            if os.path.basename(fn) != fn or fn in ("", ".", "..", ".spiceinit", name + ".sp"):
                raise ValueError(f"input file name {fn!r}: a bare file name, not the deck's or .spiceinit")
            with open(os.path.join(scratch, fn), "wb") as f:
                f.write(data)
        with open(os.path.join(scratch, ".spiceinit"), "w") as f:
            f.write(spiceinit)
        with open(os.path.join(scratch, name + ".sp"), "w") as f:
            f.write(deck)
        env = dict(os.environ)
        env["OMP_NUM_THREADS"] = "1"
        with (slot or contextlib.nullcontext)():
            p = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=scratch, env=env, text=True, encoding="utf-8",
                                 errors="replace", stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT)
            killed = []
            timer = threading.Timer(timeout or 0, lambda: killed.append(p.kill()))
            timer.daemon = True
            if timeout:
                timer.start()
            stdout = p.stdout.read()
            p.stdout.close()
            _, status, ru = os.wait4(p.pid, 0)
            timer.cancel()
        p.returncode = os.waitstatus_to_exitcode(status)
        if killed:
            raise TimeoutError(f"ngspice stopped at its time-out of {timeout:g} s (far above any normal run): "
                               f"deck {name}.sp")
        keep = set(inputs) | {".spiceinit", name + ".sp"}
        files = {}
        for d, _, names in os.walk(scratch):
            for fn in sorted(names):
                rel = os.path.relpath(os.path.join(d, fn), scratch)
                if rel not in keep:
                    with open(os.path.join(d, fn), "rb") as f:
                        files[rel] = f.read()
        return dict(stdout=stdout, returncode=p.returncode, cpu_s=ru.ru_utime + ru.ru_stime,
                    wall_s=time.time() - t0, files=files, host=socket.gethostname())
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
