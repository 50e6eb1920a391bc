# ----------------------------------------------------------------------
# datasheet.py    HUBCAT datasheet from sign-off tables and run records
# ----------------------------------------------------------------------
"""python3 benches/datasheet.py TABLE OUT.rst [COMMIT]

TABLE is signoff's spec/table.md (build/signoff/hubcat/spec/table.md after
signoff run), a spec folder holding it, or a record under runs/ whose first
section is such a table. COMMIT is the commit that the sign-off run simulated
(by default the checkout's); a record names its own."""

import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "hubcat.toml"
PENDING = ROOT / "signoff" / "pending"
RUNS = ROOT / "runs"
DOC = ROOT / "doc"
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CORNERS = ["tt", "slow", "fast"]
# The drawn slice: its netlists and its layout script.
SLICE_SOURCES = ["spice/slice.sp", "spice/tree_l2.sp", "spice/preamp.sp", "spice/latch.sp", "layout/slice.py"]
# Rows that have left signoff/pending since an earlier run, with the record that measured them.
LEFT_PENDING = {
    "vce_stress": "all six stress runs are measured on the revised slice, 1.464 V at most at fast and 85 C "
                  "(runs/2026-12-23-latch-attempts.md, section 5)",
    "sink_vce_cold": "0.2751 V on the revised slice at slow, 3.135 V and -40 C with the input common mode at "
                     "its low edge (runs/2026-12-23-latch-attempts.md, section 5)",
    "threshold_lsb": "47.332 to 52.956 mV on the revised slice (runs/2026-12-23-mismatch.md, section 1)",
}


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------- inputs

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text(errors="replace")


def parse_table(text):
    """Rows of a spec/table.md as dictionaries keyed by the header."""
    lines = [line.strip() for line in text.strip().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError("the results table has no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != HEADER:
        raise DatasheetError(f"unexpected table header: {lines[0][:80]}")
    if not re.fullmatch(r"\|(---\|)+", lines[1]):
        raise DatasheetError(f"unexpected table rule: {lines[1][:80]}")
    rows = []
    for line in lines[2:]:
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"not a table line: {line[:80]}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != len(HEADER) or not cells[0] or not cells[-1]:
            raise DatasheetError(f"garbled table line: {line[:80]}")
        rows.append(dict(zip(HEADER, cells)))
    return rows


def record_section(text, number):
    """Body of the section '## NUMBER ...' of a run record."""
    found = re.search(rf"^## {number} .*?$(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not found:
        raise DatasheetError(f"the record has no section {number}")
    return found[1].strip()


def record_origin(text):
    """Title and commit of a run record, as 'corners run of 2026-12-22, commit 6912faf'."""
    title = re.match(r"# (.+?)\s*$", text, re.M)
    if not title:
        raise DatasheetError("the record names no title")
    return f"{title[1]}, commit {record_commit(text)}"


def record_commit(text):
    """Commit that a run record was made on, as its header names it."""
    commit = re.search(r"on commit ([\w-]+)", text)
    if not commit:
        raise DatasheetError("the record names no commit")
    return commit[1]


def record_view(text):
    """What the slice instances of a run record simulate, from its header."""
    header = " ".join(text.split("## ")[0].split())
    if "The slice instances are its extraction" in header:
        return "extracted slice"
    if "from the schematic" in header:
        return "schematic"
    raise DatasheetError("the record's header says neither extraction nor schematic")


def git(root, *words):
    """A git command in the project (or another repository), its output captured."""
    return subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)


def slice_revised_since(commit, root=ROOT, sources=SLICE_SOURCES):
    """Whether the slice's netlists or layout script in the checkout differ from those of a commit."""
    found = git(root, "diff", "--quiet", commit.removesuffix("-dirty"), "--", *sources)
    if found.returncode not in (0, 1):
        raise DatasheetError(f"git cannot compare the slice with commit {commit}: {found.stderr.strip()[:120]}")
    return found.returncode == 1


def since(commit, what):
    """Sentence that says a run's figures describe the earlier slice, or nothing."""
    if not slice_revised_since(commit):
        return ""
    return f"The slice has been revised since commit {commit.removesuffix('-dirty')}, so {what} the earlier slice."


def record_figures(text, bench, figure):
    """{run: value} of one figure in section 3 of a run record."""
    pattern = rf"^\| {re.escape(bench)} \| (\S+) \| {re.escape(figure)} \| (-?[0-9.]+(?:e[-+]?[0-9]+)?) \|\s*$"
    found = {run: float(value) for run, value in re.findall(pattern, record_section(text, 3), re.M)}
    if not found:
        raise DatasheetError(f"the record holds no {bench}.{figure}")
    return found


def latest_record(kind):
    records = sorted(RUNS.glob(f"*-{kind}.md"))
    if not records:
        raise DatasheetError(f"no {kind} record under runs/")
    return records[-1]


def git_text(commit, relative, root=ROOT):
    """A file of the project as it stood at a commit."""
    found = git(root, "show", f"{commit.removesuffix('-dirty')}:{relative}")
    if found.returncode != 0:
        raise DatasheetError(f"git has no {relative} at commit {commit}: {found.stderr.strip()[:120]}")
    return found.stdout


def is_checkout(commit, root=ROOT):
    """Whether a commit is the one checked out."""
    def resolve(name):
        found = git(root, "rev-parse", "--verify", "--quiet", f"{name}^{{commit}}")
        if found.returncode != 0:
            raise DatasheetError(f"git knows no commit {name}")
        return found.stdout.strip()
    return resolve(commit.removesuffix("-dirty")) == resolve("HEAD")


def load_config(path=CONFIG, commit=None):
    """Specification rows and benches of a configuration and what it includes, from the
    checkout or, given a commit, as they stood at that commit. Each bench with a deck
    carries the deck's text."""
    read = (lambda relative: git_text(commit, relative)) if commit else \
           (lambda relative: read_text(ROOT / relative))
    specs, benches, pending = [], {}, [Path(path).resolve().relative_to(ROOT).as_posix()]
    while pending:
        config = tomllib.loads(read(pending.pop(0)))
        specs += config.get("spec", [])
        for bench in config.get("bench", []):
            benches[bench["name"]] = dict(bench, deck_text=read(bench["deck"])) if "deck" in bench else bench
        include = config.get("include")
        pending += [include] if isinstance(include, str) else include or []
    return specs, benches


def pending_reasons(text):
    """{key: reason} of signoff/pending."""
    reasons = {}
    for line in text.splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


# ---------------------------------------------------------------- rows

def bench_source(bench):
    """What a bench simulates: the extracted slice in the converter, the schematic, RTL or the model."""
    if bench is None:
        return "bench not built"
    if "deck" in bench:
        deck = bench.get("deck_text") or read_text(ROOT / bench["deck"])
        if re.search(r"^\s*\.include\s+\S*hubcat\.sp", deck, re.M | re.I) or \
           re.search(r"^x\S*\s.*\sslice\s*$", deck, re.M | re.I):
            return "extracted slice"
        return "schematic"
    return {"logic": "RTL", "model": "model"}.get(bench["name"], "script")


def status_of(row):
    status = row["Status"]
    stretch = "(stretch)" in status
    if status.startswith("met"):
        word = "met"
    elif status.startswith("missed"):
        word = "missed"
    elif status.startswith("not measured"):
        word = "not measured"
    else:
        raise DatasheetError(f"unknown status: {status}")
    return word, stretch


def results(table_rows, specs, benches, reasons, later=(), later_benches=()):
    """One entry for every specification row of the run's configuration: figure, limit,
    corner, source and status; then one for each row of `later`, added to the
    configuration since the run."""
    by_text = {}
    for spec in specs:
        by_text[spec.get("about", spec["name"])] = spec
        by_text.setdefault(spec["name"], spec)
    found = {}
    for row in table_rows:
        spec = by_text.get(row["Row"])
        if spec is None:
            raise DatasheetError(f"the table row '{row['Row'][:60]}' is in no configuration")
        found[spec["name"]] = row
    entries = []
    for spec in specs:
        bench = benches.get(spec["figure"].split(".")[0])
        row = found.get(spec["name"])
        entry = {"name": spec["name"], "about": spec.get("about", spec["name"]), "unit": spec.get("unit", ""),
                 "source": bench_source(bench), "stretch": bool(spec.get("stretch"))}
        if row is None:
            entry.update(limit=limit_text(spec), worst="", where="", status="not in this run")
        else:
            word, _ = status_of(row)
            entry.update(limit=row["Limit"], worst=row["Worst"], where=row["Where"], status=word)
        if entry["status"] != "met":
            reason = reasons.get(f"hubcat:spec:{spec['name']}")
            if reason is None and entry["stretch"]:
                reason = "stretch row, which gates nothing"
            elif reason is None and entry["status"] == "not in this run":
                reason = "the run did not include this row"
            elif reason is None:
                reason = "no longer in signoff/pending"
                if spec["name"] in LEFT_PENDING:
                    reason += f"; {LEFT_PENDING[spec['name']]}"
            entry["reason"] = cite_records(reason)
        elif f"hubcat:spec:{spec['name']}" in reasons:
            entry["reason"] = cite_records(reasons[f"hubcat:spec:{spec['name']}"])
        entries.append(entry)
    for spec in later:
        bench = dict(later_benches).get(spec["figure"].split(".")[0])
        reason = reasons.get(f"hubcat:spec:{spec['name']}", "not in signoff/pending now")
        entries.append({"name": spec["name"], "about": spec.get("about", spec["name"]), "unit": spec.get("unit", ""),
                        "source": bench_source(bench), "stretch": bool(spec.get("stretch")),
                        "limit": limit_text(spec), "worst": "", "where": "", "status": "added since",
                        "reason": cite_records(reason)})
    return entries


def cite_records(text):
    """Records under runs/ named by their titles in place of their file names."""
    def title(found):
        path = ROOT / found[0]
        if not path.is_file():
            raise DatasheetError(f"{found[0]} is cited but missing")
        name = re.match(r"# (.+?)\s*$", path.read_text(errors="replace"), re.M)
        if not name:
            raise DatasheetError(f"{found[0]} has no title")
        return name[1] if found[1] in name[1] else f"{name[1]}, {found[1]}"
    return re.sub(r"runs/(\d{4}-\d{2}-\d{2})-[\w.-]+?\.md", title, text)


def paragraph(*sentences):
    """Sentences joined and wrapped at 80 columns, then a blank line."""
    return textwrap.wrap(" ".join(sentence for sentence in sentences if sentence), 80) + [""]


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


# ---------------------------------------------------------------- writing

def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def heading(text, rule="="):
    return [text, rule * len(text), ""]


def commit():
    return git(ROOT, "describe", "--always", "--dirty").stdout.strip() or "unknown"


def table_origin(path, run_commit=None):
    """Rows, the name of the run that made them and the commit it simulated."""
    path = Path(path)
    if path.is_dir():
        path = path / "table.md"
    text = read_text(path)
    if text.startswith("# "):
        return parse_table(record_section(text, 1)), f"the {record_origin(text)}", record_commit(text)
    run_commit = run_commit or commit()
    return parse_table(text), f"the sign-off run of commit {run_commit}", run_commit


def write(table_path, target, run_commit=None):
    table_rows, run, run_commit = table_origin(table_path, run_commit)
    specs, benches = load_config(commit=None if is_checkout(run_commit) else run_commit)
    now_specs, now_benches = load_config()
    names = {spec["name"] for spec in specs}
    entries = results(table_rows, specs, benches, pending_reasons(read_text(PENDING)),
                      [spec for spec in now_specs if spec["name"] not in names], now_benches)
    corners_text = read_text(latest_record("corners"))
    corners_run = record_origin(corners_text)
    records = {kind: read_text(latest_record(kind)) for kind in ("plots", "mismatch", "model")}
    power = {name: record_figures(corners_text, "power", name)
             for name in ("analog_mw", "logic_mw", "total_mw", "vcc_ma", "vdd_ma")}
    for corner in CORNERS:
        if any(corner not in values for values in power.values()):
            raise DatasheetError(f"the {corners_run} lacks the power figures at {corner}")
    for image in ("slice_layout.png", "tree_ac.png", "threshold_errors.png", "convert_codes.png"):
        if not (DOC / image).is_file():
            raise DatasheetError(f"doc/{image} is missing (make layout, make plots)")

    lines = [".. ----------------------------------------------------------------------",
             ".. datasheet.rst    generated by benches/datasheet.py (make datasheet)",
             ".. ----------------------------------------------------------------------",
             "",
             ".. This file is generated. Edit benches/datasheet.py and run make datasheet.",
             ""]
    lines += ["================", "HUBCAT datasheet", "================", ""]
    lines += design_section() + ports_section() + conditions_section()
    lines += results_section(entries, (run, run_commit), records)
    lines += timing_section()
    lines += power_section(power, corners_run, record_commit(corners_text), record_view(corners_text))
    lines += limits_section()
    Path(target).write_text("\n".join(lines).rstrip() + "\n")


def design_section():
    return heading("1 Design") + paragraph(
        "HUBCAT is a 3-bit, 2 GS/s flash ADC IP on IHP SG13G2 for the I/Q baseband of a 60 GHz receiver.",
        "The input is terminated by 50 ohm from each pin to VCC and buffered by a two-level npn13G2",
        "emitter-follower tree. The level-1 pair drives seven level-2 pairs, one for each comparator slice,",
        "so that every preamp input hangs on its own follower and the input node sees only seven small,",
        "bootstrapped bases. Each slice holds its level-2 pair, a Cherry Hooper preamp and an ECL",
        "master-slave latch, and is the one drawn cell of the IP.",
    ) + paragraph(
        "The preamp sums the collector currents of a signal pair and a reference pair, so slice k switches",
        "where the input difference equals its reference difference of (k - 3) LSB. The references come",
        "from an rsil ladder across VCC, so the LSB is a fixed ratio of VCC (50 mV at 3.3 V) and no ladder",
        "resistance lies in the signal path. The master latch tracks while CLKP is above CLKN and samples",
        "on the falling edge. ECL-to-CMOS converters fold the latch outputs into the 1.2 V domain, where",
        "the encoder registers the thermometer bits in an even and an odd 1 GHz lane, removes bubbles by a",
        "3-input majority vote and codes to Gray. Every current sink mirrors IREF through npn sink units.",
    ) + paragraph("The block diagram is shown below.") + [
        "::",
        "",
        "   INP/INN -> TERM -> L1 pair -+-> L2 pair k -> PREAMP k -> LATCH k -> ECL2CMOS k --+",
        "                               |                  ^ REFP, REFN          ^ CKP/CKN    |",
        "                               +-> 7 slices       LADDER (rsil)         |            v",
        "   CLKP/CLKN -> TERM -> CLKBUF (spine, ECL /2) ---------------------------+   ENCODER (lanes,",
        "                                 +-> LCKP/LCKN -> ECL2CMOS x2 -> CLK_EVEN/ODD  bubbles, Gray)",
        "   IREF -> BIAS (reference, beta helpers) -> VBQ, VBS            D_EVEN, D_ODD, LANE_CLK <-+",
        "",
    ] + paragraph(
        "The drawn slice is shown below, as make layout draws it. Its floorplan and figures are given in",
        "the slice layout page.",
    ) + [".. image:: slice_layout.png", "   :width: 30%", ""]


def ports_section():
    rows = [
        ["INP, INN", "in", "Analog input, 400 mV p-p differential full scale at VCC = 3.3 V, "
                           "terminated by 50 ohm to VCC on each pin"],
        ["CLKP, CLKN", "in", "2 GHz sample clock, terminated like the input. The master latches sample "
                             "on the falling edge of CLKP against CLKN."],
        ["IREF", "in", "100 uA bias reference current, sunk by the IP"],
        ["RST_N", "in", "Logic reset, 1.2 V CMOS, active low"],
        ["D_EVEN[2:0], D_ODD[2:0]", "out", "Gray-coded samples, two lanes at 1 GS/s each"],
        ["LANE_CLK", "out", "1 GHz lane clock, rising when D_EVEN is new. It is the even lane registers' "
                            "own clock behind a 5 ohm wire, characterized unloaded, and must be buffered at "
                            "the pin."],
        ["VCC", "supply", "Analog supply"],
        ["VDD", "supply", "Logic supply"],
        ["VSS", "ground", "Common ground and substrate"],
    ]
    return heading("2 Ports") + paragraph("The IP has the ports listed below.") + \
        list_table([22, 10, 68], ["Port", "Direction", "Function"], rows)


def conditions_section():
    rows = [
        ["VCC", "3.135", "3.3", "3.465", "V"],
        ["VDD", "1.08", "1.2", "1.32", "V"],
        ["Temperature", "-40", "27", "85", "C"],
        ["Input common mode at the pins", "VCC - 0.125", "VCC - 0.1", "VCC - 0.075", "V"],
        ["Input full scale, differential", "", "400 x VCC / 3.3", "", "mV p-p"],
        ["Clock swing, differential", "0.3", "0.4", "0.6", "V p-p"],
        ["Clock common mode", "", "VCC - swing / 4", "", "V"],
        ["IREF", "", "100", "", "uA"],
    ]
    return heading("3 Operating conditions") + paragraph(
        "The IP is specified over the conditions below. IREF must be applied together with VCC, because",
        "every sink, those of the level-1 and level-2 followers included, takes its current from IREF. A",
        "driver that sinks 4 mA a side at mid-scale into the 25 ohm that each pin sees sets the input",
        "common mode, and full scale is plus or minus 4 mA about it. The testbenches drive input and clock",
        "from 50 ohm differential sources with 20 ps edges.",
    ) + list_table([40, 15, 15, 15, 15], ["Condition", "Min", "Typ", "Max", "Unit"], rows)


def results_section(entries, run, records):
    """Section 4: the run's table, the rows it did not meet and the plots, each with the run that made it."""
    run_name, run_commit = run
    rows, unmet = [], []
    for entry in entries:
        worst = f"{entry['worst']} {entry['unit']}".strip() if entry["worst"] else ""
        word = {"met": "met", "not in this run": "not in this run",
                "added since": "added since that run"}.get(entry["status"], "unmet")
        rows.append([entry["name"], entry["about"], f"{entry['limit']} {entry['unit']}".strip(), worst,
                     entry["where"], entry["source"], ("stretch, " if entry["stretch"] else "") + word])
        if "reason" in entry:
            unmet.append([entry["name"], entry["status"], entry["reason"]])
    lines = heading("4 Results") + paragraph(
        f"Every figure below comes from {run_name}, at its worst corner over tt, slow and fast (the Where",
        "column).", since(run_commit, "the table describes"),
        "The source column says what the bench simulates. In the benches marked extracted slice,",
        "every slice instance is the C-only extraction of the drawn slice and every other block its",
        "schematic. Those marked schematic simulate the schematic of every block, the preamp and latch",
        "included, and RTL marks the encoder's own simulation.",
    ) + list_table([14, 34, 12, 10, 8, 12, 10], ["Row", "Figure", "Limit", "Worst", "Where", "Source", "Status"],
                   rows)
    if unmet:
        lines += paragraph("The rows that were not met or not measured in that run, those met there that",
                           "signoff/pending lists now, and those added to the configuration since, are listed",
                           "below with the reason that signoff/pending gives for each now. Each reason names",
                           "its own run.")
        lines += list_table([16, 14, 70], ["Row", "Status in that run", "Reason"], unmet)
    plots_run, plots_commit = record_origin(records["plots"]), record_commit(records["plots"])
    plots_view = record_view(records["plots"])
    lines += heading("4.1 Tree response", "-") + paragraph(
        "The tree's AC response from the terminated input to the preamp input of the drawn slice is shown",
        f"below at the three corners ({plots_run}, {plots_view}). The other six slices load the spine,",
        "and the dashed line marks the 8 GHz row.", since(plots_commit, "the plot shows"),
    ) + [".. image:: tree_ac.png", "   :width: 80%", ""]
    mismatch = records["mismatch"]
    lines += heading("4.2 Threshold errors", "-") + paragraph(
        "The histogram below gives the error of every threshold over the mismatch samples of the",
        f"{record_origin(mismatch)} ({record_view(mismatch)}). Each threshold's error is its residual from a",
        "least-squares straight line through the seven thresholds, in units of that line's step, so the",
        "line removes the common gain and offset. The dashed lines mark the 0.25 LSB row.",
        since(record_commit(mismatch), "the histogram shows"),
    ) + [".. image:: threshold_errors.png", "   :width: 80%", ""]
    lines += heading("4.3 Codes", "-") + paragraph(
        "The 64 codes of the converter record at tt are shown below against their falling clock edges,",
        "with the input in LSB at the sampling instant that best fitted that run's codes, as section 5",
        f"defines it ({plots_run}, {plots_view}).", since(plots_commit, "the plot shows"),
    ) + [".. image:: convert_codes.png", "   :width: 80%", ""]
    lines += heading("4.4 ENOB against frequency", "-")
    if (DOC / "model_enob.png").is_file():
        model = records["model"]
        lines += paragraph(f"The model's ENOB against input frequency is shown below ({record_origin(model)},",
                           f"model with its parameters from block runs on the {record_view(model)}).",
                           since(record_commit(model), "the parameters describe"))
        lines += [".. image:: model_enob.png", "   :width: 80%", ""]
    else:
        lines += paragraph("The model's ENOB-against-frequency plot is not yet made, because the model (make",
                           "model) is not built yet.")
    return lines


def timing_section():
    return heading("5 Timing") + paragraph(
        "The clock runs at 2 GHz, and the divider of the clock buffer makes the two 1 GHz lane clocks.",
        "Which falling clock edge lands in the even lane is set by the divider at power-up and marked by",
        "LANE_CLK. From the clock falling edge that takes a sample to the LANE_CLK rising edge that",
        "presents it, the latency is four sample periods for D_EVEN and three for D_ODD, plus a fixed",
        "offset of half a sample period and the ECL-to-CMOS delay, so D_ODD holds the sample after the one",
        "on D_EVEN.",
    ) + paragraph(
        "The aperture delay is the shift of the sampling instant against the falling clock edge at the",
        "pins that best fits the 64 codes to an ideal quantizer of the input at the pins, within plus or",
        "minus 50 ps. No figure is given for the present slice until a run of it finds that best fit",
        "inside the window.",
    )


def power_section(power, corners_run, corners_commit, corners_view):
    rows = [[corner, f"{power['vcc_ma'][corner]:.2f}", f"{power['analog_mw'][corner]:.1f}",
             f"{power['vdd_ma'][corner]:.2f}", f"{power['logic_mw'][corner]:.2f}", f"{power['total_mw'][corner]:.1f}"]
            for corner in CORNERS]
    return heading("6 Power") + paragraph(
        f"The supply currents and power over a converter transient are listed below ({corners_run},",
        f"{corners_view}).", since(corners_commit, "the table describes"),
        "The analog power is that of VCC and of the ECL-to-CMOS output stages on VDD,",
        "and the logic power is the encoder's, from OpenSTA on its synthesized netlist with every input",
        "toggling at half the lane clock. Only the typical corner is bound, at 350 mW.",
    ) + list_table([12, 16, 18, 16, 18, 20],
                   ["Corner", "VCC current (mA)", "Analog power (mW)", "VDD current (mA)", "Logic power (mW)",
                    "Total power (mW)"], rows)


def limits_section():
    return heading("7 Limits of use") + paragraph(
        "The IP holds its rows only within the operating conditions of section 3. Note the following",
        "limits.",
    ) + [
        "- IREF must be present whenever VCC is. Without it the sinks are off, the VB lines are held at",
        "  VSS by their pull-downs, and a device that carries no current can see up to 3.17 V (crossings",
        "  run of 2026-12-22, schematic).",
        "- Inputs beyond full scale are outside the shown range. At +3 dBFS, ff, 3.465 V and -40 C the",
        "  transimpedance pair of the top slice reaches 0.414 V of forward Vbc, above the 0.4 V that every",
        "  switching npn13G2 is held to (crossings-plus3 run of 2026-12-22, schematic).",
        "- The thresholds have no trim. Their step follows VCC, so the full scale moves by plus or minus",
        "  5% with the supply.",
        "- LANE_CLK is the clock of the even lane registers themselves, not a copy of it, and it is",
        "  characterized with the pin unloaded. Any load on the pin slows the even lane registers' own",
        "  clock against the raw bits that they take, so the pin must be buffered before it drives a",
        "  wire or other logic.",
        "- Bubble correction is a 3-input majority vote, so it removes a lone wrong bit between two",
        "  agreeing neighbours and no wider bubble.",
        "- The rows that signoff/pending lists, given with their reasons in section 4, are not",
        "  guaranteed, and their reasons say where the converter has not been shown to hold them.",
        "",
    ]


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        write(argv[1], argv[2], argv[3] if len(argv) == 4 else None)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
