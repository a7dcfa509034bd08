import re
from pathlib import Path

FOLDER = Path("reports")
WRITER = re.compile(r"^Written by `(?:afmatch \w+|python3 -m afmatch\.\w+) ([^`]+)`", re.M)


class ReportError(Exception):
    pass


def writer(report):
    """The request file that the report's first 'Written by' line names, as written there, or None."""
    found = WRITER.search(Path(report).read_text(errors="replace"))
    return found.group(1) if found else None


def claim(report, job):
    """Refuse to write a report that a run of another request file wrote. Requests of one name share their report
    files, so a request named like a committed report would otherwise overwrite it."""
    report = Path(report)
    if not report.exists():
        return
    if not report.is_file():
        raise ReportError(f"{report} is not a file, so {job.path} cannot write its report there")
    owner = writer(report)
    if owner is None:
        raise ReportError(f"{report} names no request file that wrote it, so {job.path} does not overwrite it; "
                          f"give the request another name or move the report")
    if Path(owner).resolve() != Path(job.path).resolve():
        raise ReportError(f"{report} was written by {owner}, so {job.path}, which has the same name "
                          f"{job.name!r}, does not overwrite it; give the request another name")


def claim_all(job, kinds, folder=None):
    """Claim reports/NAME_KIND.md for every kind before any work starts, so a refusal writes nothing."""
    for kind in kinds:
        claim(Path(folder or FOLDER) / f"{job.name}_{kind}.md", job)
