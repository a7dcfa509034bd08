import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAX_LINES = 150
MAX_CHARS = 600
TOP_FOLDERS = ("afmatch/", "decks/", "doc/", "lib/", "reports/", "requests/", "signoff/", "sta/", "tests/")


def problems(text, root=ROOT):
    found = []
    lines = text.splitlines()
    if len(lines) > MAX_LINES:
        found.append(f"{len(lines)} lines, more than {MAX_LINES}")

    # paragraphs and table rows
    paragraphs, current, prose, fence = [], [], [], None
    for number, line in enumerate(lines, 1):
        if line.lstrip().startswith("```"):
            fence = None if fence else number
        elif fence is None:
            prose.append(line)
            row = line.lstrip().startswith("|")
            if row and len(line) > MAX_CHARS:
                found.append(f"line {number}: table row of {len(line)} characters")
            if line.strip() and not row:
                current.append((number, line))
                continue
        paragraphs.append(current)
        current = []
    paragraphs.append(current)
    for paragraph in paragraphs:
        length = len(" ".join(line for _, line in paragraph))
        if length > MAX_CHARS:
            found.append(f"line {paragraph[0][0]}: paragraph of {length} characters")
    if fence:
        found.append(f"line {fence}: code fence is never closed")

    # links and paths
    body = "\n".join(prose)
    for target in re.findall(r"\]\(([^)\s]+)\)", body):
        target = target.split("#")[0]
        if not re.match(r"https?://", target) and target and not (root / target).exists():
            found.append(f"link to {target}, which does not exist")
    for span in re.findall(r"`([^`\n]+)`", body):
        for token in span.split():
            token = token.rstrip(",.;:)")
            if token.startswith(TOP_FOLDERS) and not any(mark in token for mark in ("{", "*", "NAME")):
                if not (root / token).exists():
                    found.append(f"path {token}, which does not exist")
    return found


def readme_problems(path):
    if not path.is_file():
        return [f"{path}: no such file"]
    return problems(path.read_text(encoding="utf-8"))


def test_readme_passes():
    assert readme_problems(ROOT / "README.md") == []


def test_missing_readme_fails(tmp_path):
    assert readme_problems(tmp_path / "README.md") == [f"{tmp_path / 'README.md'}: no such file"]


def test_line_limit():
    assert problems("a\n\n" * 75) == []
    assert problems("a\n\n" * 75 + "a\n")


def test_paragraph_limit():
    assert problems("x" * 600 + "\n") == []
    assert problems("x" * 601 + "\n")
    assert problems("x" * 300 + "\n" + "x" * 300 + "\n")
    assert problems("x" * 300 + "\n\n" + "x" * 300 + "\n") == []


def test_table_row_limit():
    header = "| a | b |\n|---|---|\n"
    assert problems(header + "| " + "x" * 596 + " |\n") == []
    assert problems(header + "| " + "x" * 597 + " |\n")


def test_code_is_not_prose():
    assert problems("```sh\n" + "x" * 700 + "\n```\n") == []


def test_unclosed_fence_fails():
    assert problems("```sh\nsh tests/run\n")


def test_links_must_exist():
    assert problems("[readme](README.md) and [site](https://example.org/none)\n") == []
    assert problems("[gone](reports/no_such_report.md)\n")


def test_paths_must_exist():
    assert problems("`tests/run` writes `build/ci/lib/` from `requests/{name}.toml` and `reports/NAME_mis.md`\n") == []
    assert problems("`python3 tests/cases/review/no_such_probe.py`\n")
