import os
import subprocess
import tempfile
from pathlib import Path

from . import kit, reports, request, spice, tools

CHECK_CELL = "NAND2xp5"
RAIL_SHARE = 0.1            # of VDD; the check cell's outputs must lie this close to their rails


class PreflightError(Exception):
    pass


def writable(folder):
    """Make folder if needed and write and remove a file in it; refuse in one line naming it when that fails."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        handle, name = tempfile.mkstemp(prefix=".afmatch-", dir=folder)
        os.close(handle)
        os.unlink(name)
    except OSError as error:
        raise PreflightError(f"{folder} cannot be written ({error.strerror or error}); afmatch writes its runs, "
                             f"libraries and reports there") from None


def kit_deck(flavour, corner, build):
    """The check cell of the flavour as two instances, inputs high and inputs low, at the corner's own point."""
    name = kit.cell_name(CHECK_CELL, flavour)
    cell = kit.find_cell(CHECK_CELL, flavour, corner)
    netlist = kit.write_simulation_copy(name, flavour, build / "kit")
    setting = kit.CORNERS[corner]

    def ports(level, output):
        nets = {"VDD": "vdd", "VSS": "vss", cell.output: output, **{pin: level for pin in cell.inputs}}
        return " ".join(nets[port] for port in kit.ports(name, flavour))

    text = spice.template("kit_check.sp").format(
        cell=name, corner=corner, vdd=f"{setting.vdd:g}", models=kit.model_path(corner),
        netlist=os.path.relpath(Path(netlist).resolve(), (build / "runs" / "run").resolve()), temp=f"{setting.temp:g}",
        low_ports=ports("high", "out_low"), high_ports=ports("vss", "out_high"))
    return spice.Deck(f"kit_check/{flavour}/{corner}", text, [kit.model_path(corner), netlist], 1), setting.vdd


def check_kit(job, build):
    """Read the kit Liberty of every cell of the request at each of its corners, and load each corner's device
    models with the check cell of each flavour in ngspice, so that a damaged kit file stops the run before it
    moves or runs anything else."""
    flavours = [job.flavour, *(job.vddfit.flavours if job.vddfit else ())]
    corners = [*dict.fromkeys(point.corner for point in job.points), *(["tt"] if job.vddfit else [])]
    for corner in dict.fromkeys(corners):
        for cell in job.cells:
            kit.find_cell(cell, job.flavour, corner)
    for flavour in dict.fromkeys(flavours):
        for corner in dict.fromkeys(corners):
            deck, vdd = kit_deck(flavour, corner, build)
            try:
                ((_, low, high),) = spice.run(deck, build / "runs")
            except spice.SimulationError as error:
                raise PreflightError(f"the kit check of {flavour} at {corner} failed, so {kit.model_path(corner)}, "
                                     f"{kit.osdi_path()} or the {CHECK_CELL} netlist of {flavour} does not load in "
                                     f"ngspice: {error}") from None
            if not (low < RAIL_SHARE * vdd and high > (1 - RAIL_SHARE) * vdd):
                raise PreflightError(f"the kit check of {flavour} at {corner}: {kit.cell_name(CHECK_CELL, flavour)} "
                                     f"gives {low:.3g} V with its inputs high and {high:.3g} V with them low at "
                                     f"{vdd:g} V, so the device models of {kit.model_path(corner)} do not switch it")


def prepare(path, build, kinds=(), timed=False, simulated=True, wanted=None):
    """The checked request, once its build folders and reports can be written, its reports of kinds (a list, or a
    function of the request) are its own, ngspice starts and the kit loads. With timed, sta must start too where the
    request has a macro. wanted, a function of the request, refuses a request that the command cannot serve. A
    machine fault is named here, before anything is moved or run."""
    job = request.load(path)
    if wanted:
        wanted(job)
    kinds = kinds(job) if callable(kinds) else kinds
    for folder in (build / job.name, *([build / "runs", build / "kit"] if simulated else []),
                   *([reports.FOLDER] if kinds else [])):
        writable(folder)
    reports.claim_all(job, kinds)
    if not simulated:
        return job
    spice.simulator_version()
    if timed and job.line:
        done = tools.call("sta", ["-version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            raise PreflightError(f"sta -version exited with code {done.returncode}")
    check_kit(job, build)
    return job
