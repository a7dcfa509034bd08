import os
import shutil
import subprocess
import threading
from pathlib import Path


class ToolError(Exception):
    pass


def call(tool, arguments, **options):
    """Run an outside program (ngspice, sta, yosys) and stop with one line naming it when it cannot be started."""
    path = shutil.which(tool, path=options.get("env", os.environ).get("PATH"))
    if path is None:
        raise ToolError(f"{tool} is not on the PATH")
    try:
        return subprocess.run([path, *arguments], **options)
    except OSError as error:
        raise ToolError(f"{tool} could not be started: {error.strerror}") from None


def write_atomic(path, text):
    """Write a file under a name of this process's own, then rename it into place, so a reader sees all or none."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.part")
    partial.write_text(text)
    os.replace(partial, path)
