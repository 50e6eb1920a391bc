# ----------------------------------------------------------------------
# record.py    dated run record from a signoff sim folder
# ----------------------------------------------------------------------
"""python3 benches/record.py OUT NAME [EXTRA.md ...] writes runs/DATE-NAME.md."""

import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.M)
TROUBLE = re.compile(r"^.*(error|timestep too small|gmin stepping|source stepping|failed).*$", re.M | re.I)


def figures(run):
    found = []
    for name in ("run.log", "post.log"):
        path = run / name
        if path.is_file():
            text = path.read_text(errors="replace")
            found += FIGURE.findall(text)
            found += [("note", line.strip()[:120]) for line in TROUBLE.findall(text)]
    return found


def main(argv):
    if len(argv) < 3:
        print("usage: record.py OUT NAME [EXTRA.md ...]", file=sys.stderr)
        return 2
    out, name = Path(argv[1]), argv[2]
    table = out / "spec" / "table.md"
    if not table.is_file():
        print(f"{table} is missing", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    today = datetime.date.today().isoformat()
    lines = [f"# {name} run of {today}", "",
             f"Made by `make {name}` on commit {commit}, from the schematic, by benches/record.py.", "",
             "## 1 Rows", "", table.read_text().strip(), ""]
    log = out / "signoff.log"
    if log.is_file():
        lines += ["## 2 Verdicts printed by signoff", "", "```", log.read_text(errors="replace").strip(), "```", ""]
    lines += ["## 3 Figures of every run", "", "| Bench | Run | Figure | Value |", "|---|---|---|---|"]
    for run in sorted((out / "spec").glob("*/*/")):
        for figure, value in figures(run):
            lines.append(f"| {run.parent.name} | {run.name} | {figure} | {value} |")
    for extra in argv[3:]:
        lines += ["", Path(extra).read_text().strip()]
    record = ROOT / "runs" / f"{today}-{name}.md"
    record.parent.mkdir(exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print(f"wrote {record.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
