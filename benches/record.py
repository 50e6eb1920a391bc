# ----------------------------------------------------------------------
# record.py    dated run record from signoff sim folders
# ----------------------------------------------------------------------
"""python3 benches/record.py OUT NAME [EXTRA.md ...] writes runs/DATE-NAME.md.

OUT is one signoff sim folder, or a folder of them (one case each, as make
crossings leaves), each with the log of its signoff command as CASE.log beside it."""

import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.M)
TROUBLE = re.compile(r"^.*(error|timestep too small|gmin stepping|source stepping|failed).*$", re.M | re.I)
FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error",
                   re.M | re.I)
CORNER_LINE = re.compile(r"^\* run at (.+?)\s*$")
PARAMETER = re.compile(r"^\.param ([A-Za-z_]\w*)=(\S+)\s*$", re.M)


class RecordError(Exception):
    pass


def _logs(run):
    return [(run / name).read_text(errors="replace") for name in ("run.log", "post.log") if (run / name).is_file()]


def figures(run):
    found = []
    for text in _logs(run):
        found += FIGURE.findall(text)
        found += [("note", line.strip()[:120]) for line in TROUBLE.findall(text)]
    return found


def settings(run):
    """Corner, supply, temperature, model sections and the parameters set by
    signoff, from the first lines of a run's deck."""
    path = run / "run.sp"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    text = path.read_text(errors="replace")
    first = CORNER_LINE.match(text.split("\n", 1)[0])
    if not first:
        raise RecordError(f"{path} does not start with signoff's corner line")
    header = text.split(".include cells.spice", 1)[0]
    extra = [f"{name} {value}" for name, value in PARAMETER.findall(header) if name != "vdd"]
    return ", ".join([first[1]] + extra)


def worked(run):
    """True when the run printed a figure and neither ngspice nor its post
    script reported a fatal error; a time-out leaves no figure."""
    return bool([item for item in figures(run) if item[0] != "note"]) and not any(FATAL.search(text) for text in _logs(run))


def _cases(out):
    cases = sorted(path for path in out.iterdir() if (path / "spec" / "table.md").is_file())
    if not cases:
        raise RecordError(f"{out} holds no signoff sim folder")
    return cases


def _runs(folder):
    return sorted(path for path in (folder / "spec").glob("*/*/") if path.is_dir())


def _single(out, lines):
    lines += ["## 1 Rows", "", (out / "spec" / "table.md").read_text().strip(), ""]
    log = out / "signoff.log"
    if log.is_file():
        lines += ["## 2 Verdicts printed by signoff", "", "```", log.read_text(errors="replace").strip(), "```", ""]
    lines += ["## 3 Figures of every run", "", "| Bench | Run | Figure | Value |", "|---|---|---|---|"]
    for run in _runs(out):
        for figure, value in figures(run):
            lines.append(f"| {run.parent.name} | {run.name} | {figure} | {value} |")


def _crossing(out, lines):
    cases = _cases(out)
    lines += ["## 1 Runs", "", "The table lists every run of every case, with the settings of its deck.", "",
              "| Case | Bench | Settings | Worked |", "|---|---|---|---|"]
    for case in cases:
        runs = _runs(case)
        if not runs:
            lines.append(f"| {case.name} | | no run folder | no |")
        for run in runs:
            lines.append(f"| {case.name} | {run.parent.name} | {settings(run)} | {'yes' if worked(run) else 'no'} |")
    lines += ["", "## 2 Rows of each case", ""]
    for case in cases:
        lines += [f"### {case.name}", "", (case / "spec" / "table.md").read_text().strip(), ""]
        log = out / f"{case.name}.log"
        if log.is_file():
            lines += ["```", log.read_text(errors="replace").strip(), "```", ""]
    lines += ["## 3 Figures of every run", "", "| Case | Bench | Figure | Value |", "|---|---|---|---|"]
    for case in cases:
        for run in _runs(case):
            for figure, value in figures(run):
                lines.append(f"| {case.name} | {run.parent.name} | {figure} | {value} |")


def main(argv):
    if len(argv) < 3:
        print("usage: record.py OUT NAME [EXTRA.md ...]", file=sys.stderr)
        return 2
    out, name = Path(argv[1]), argv[2]
    if not out.is_dir():
        print(f"{out} is missing", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    today = datetime.date.today().isoformat()
    lines = [f"# {name} run of {today}", "",
             f"Made by `make {name}` on commit {commit} by benches/record.py. The slice instances are "
             "its extraction (make extract) and every other block is its schematic.", ""]
    try:
        if (out / "spec" / "table.md").is_file():
            _single(out, lines)
        else:
            _crossing(out, lines)
    except RecordError as error:
        print(error, file=sys.stderr)
        return 1
    for extra in argv[3:]:
        lines += ["", Path(extra).read_text().strip()]
    record = ROOT / "runs" / f"{today}-{name}.md"
    record.parent.mkdir(exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print(f"wrote {record.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
