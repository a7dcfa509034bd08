import ctypes
import os
import shutil
import signal
import subprocess
import threading
from pathlib import Path

PR_SET_PDEATHSIG = 1
_LIBC = ctypes.CDLL(None, use_errno=True)


class ToolError(Exception):
    pass


def _dies_with(parent):
    """The child's step before exec: the kernel sends it SIGKILL once the thread that started it ends, so no
    ngspice or sta outlives an afmatch that was killed. A parent that died before the call leaves the child
    adopted, which getppid shows, and then the child ends at once."""
    kill = int(signal.SIGKILL)

    def step():
        _LIBC.prctl(PR_SET_PDEATHSIG, kill)
        if os.getppid() != parent:
            os.kill(os.getpid(), kill)
    return step


def _launch(launcher, tool, arguments, options):
    path = shutil.which(tool, path=options.get("env", os.environ).get("PATH"))
    if path is None:
        raise ToolError(f"{tool} is not on the PATH")
    try:
        return launcher([path, *arguments], preexec_fn=_dies_with(os.getpid()), **options)
    except OSError as error:
        raise ToolError(f"{tool} could not be started: {error.strerror}") from None


def call(tool, arguments, **options):
    """Run an outside program (ngspice, sta, yosys) and stop with one line naming it when it cannot be started."""
    return _launch(subprocess.run, tool, arguments, options)


def start(tool, arguments, **options):
    """Start an outside program and return its process, with the errors of call. It is started from the thread
    that waits for it, because the kernel kills it when that thread ends."""
    return _launch(subprocess.Popen, tool, arguments, options)


def write_atomic(path, text):
    """Write a file under a name of this process's own, then rename it into place, so a reader sees all or none."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.part")
    partial.write_text(text)
    os.replace(partial, path)
