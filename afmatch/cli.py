import argparse
import sys
from pathlib import Path

from . import characterise, kit, liberty, request, spice, tools

BUILD = Path("build")


def characterise_request(path):
    """Characterise every kit cell of a request at each corner and voltage, and write one library per point."""
    job = request.load(path)
    written = []
    for point in job.points:
        cells = [kit.find_cell(base, job.flavour, point.corner) for base in job.cells]
        header = cells[0].header
        for cell in cells:
            for arc in cell.arcs:
                if arc.template not in header.templates:
                    raise kit.KitError(f"{cell.name} names template {arc.template}, which {header.path.name} lacks")
        models = characterise.characterise(cells, point, BUILD / "kit", BUILD / "runs")
        target = BUILD / job.name / "lib" / liberty.file_name("kitcells", job.flavour, point)
        liberty.write_library(target, liberty.library_name("kitcells", job.flavour, point), header, point, models)
        print(f"wrote {target}")
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="afmatch")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("run", "the whole flow of a request"), ("characterise", "kit cells of a request")):
        command = commands.add_parser(name, help=text)
        command.add_argument("request", type=Path)
    arguments = parser.parse_args(argv)
    try:
        characterise_request(arguments.request)
    except (request.RequestError, kit.KitError, spice.SimulationError, characterise.CharacterisationError,
            tools.ToolError) as error:
        print(f"afmatch: {error}", file=sys.stderr)
        return 1
    return 0
