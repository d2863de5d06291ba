#!/usr/bin/env python3
"""The shortest benches at the crossings of the specification's ranges, run once outside CI: docs/crossings.md.

For each corner of crossings/driver.toml (the crossings; the locked corners come with its include) and for the
typical corner as a reference, it runs

    signoff sim crossings/driver.toml BENCH --corner CORNER -j 1 --out build/signoff/crossings/BENCH/CORNER

for every block bench and the row benches step, loop and boost, at most three at a time. signoff sim locks and
empties its output folder, which is build/signoff/NAME.sim.BENCH by default whatever the corner: two corners of one
bench would share it, so each run gets a folder of its own. It reads each run's printed figures ("BENCH CORNER:
name=value, ..."; those cut off after 30 are read from the run's logs), the rows judged ("row NAME, met ..."),
the lines in which a deck or a measurement says it found its bias off its window or gave no figure, and writes
docs/crossings.md: a table per bench with a column per corner, the rows judged, and every failure. A run that
fails or prints no figure is written down as such, never as a pass or a zero.

    python3 crossings/run.py [--jobs 3] [--only BENCH,...] [--output docs/crossings.md] [--report]

--report runs nothing and writes the report again from the run folders (each keeps console.txt, the files it started
on in files.json; build/signoff/crossings/run.json holds the commit).
"""
import argparse
import concurrent.futures
import datetime
import hashlib
import json
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/driver.toml"
REFERENCE = "tt_27C_1v80"
BLOCK_BENCHES = ["blk_ref_startup", "blk_ref_zero", "blk_switch_ron", "blk_vsg", "blk_abbias", "blk_outstage_ac",
                 "blk_outstage_step", "blk_core_law", "blk_core_step", "blk_core_ac"]
ROW_BENCHES = ["step", "loop", "boost"]
OUT = "build/signoff/crossings"
MINUTES = 40  # a bench may take 30 minutes by signoff's own default; past this the run is written down as hung

# Bars that the block decks state for their own figures (no row judges a block bench).
BARS = {
    ("blk_switch_ron", "ron_max_ohm"): ("max", 1000, "DR-11: the switch's Ron at most 1000 ohm at every corner"),
    ("blk_ref_zero", "zero_left"): ("equal", 1, "the start-up pulls the reference out of its zero state"),
    ("blk_ref_zero", "zero_held_cut"): ("equal", 1, "without its start-up the reference stays at zero"),
    ("blk_abbias", "headroom_stack_mv"): ("min", 0, "the class-AB stacks fit under the supply, 4 Ut of Vdsat left"),
}

# Intermediate measures that a deck takes only when they are needed, with what it does otherwise.
OPTIONAL = {
    ("blk_outstage_step", r"t[sn][rf][12]"): "measured only when the capacitor or ng leaves its band after the edge; "
                                             "else the deck takes the edge's own time, and the settling or recovery "
                                             "figure built on it is 0",
}

# Lines in which a deck (echo) or a measurement (measure/waves.py) says that it withheld a figure.
WITHHELD = re.compile(r"off its window|no figure|^no \w+:|can't measure", re.I)
# A figure as signoff sim prints it: name=value, name=a..b, or over mismatch samples name=a..b(sigma s).
WORD = r"\w+=[^\s,]+(?:\(sigma [^)]*\))?"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def circuit_files():
    """The files whose content decides the figures: cells, benches, measurements, configurations."""
    patterns = ["cells/*.spice", "benches/*.spice", "benches/blocks/*.spice", "measure/*.py", "signoff/*.toml",
                CONFIG, "layout/*", "build/gds/*.gds"]
    return sorted({path for pattern in patterns for path in ROOT.glob(pattern) if path.is_file()})


def fingerprint():
    digest = {}
    for path in circuit_files():
        digest[str(path.relative_to(ROOT))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return digest


def committed(commit, name):
    """The sha256 of a file as the commit holds it, or "" where it holds none."""
    done = subprocess.run(["git", "show", f"{commit}:{name}"], cwd=ROOT, capture_output=True)
    return hashlib.sha256(done.stdout).hexdigest() if done.returncode == 0 else ""


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.rstrip("\n") if done.returncode == 0 else ""


def read_config(path, seen=()):
    """The configuration with its includes, as a list of (file, table), the file's own first."""
    path = ROOT / path
    if path in seen:
        return []
    table = tomllib.loads(path.read_text())
    found = [(path, table)]
    included = table.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        found += read_config(other, (*seen, path))
    return found


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f">= {row['min']:g}{unit}" if "min" in row else "", f"<= {row['max']:g}{unit}" if "max" in row else ""]
    return ", ".join(part for part in parts if part)


class Run:
    """One signoff sim: a bench at a corner."""

    def __init__(self, bench, corner):
        self.bench, self.corner = bench, corner
        self.folder = ROOT / OUT / bench / corner
        self.command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, bench, "--corner", corner, "-j", "1",
                        "--out", f"{OUT}/{bench}/{corner}"]
        self.returncode, self.console, self.seconds, self.seen = None, "", 0.0, {}
        self.points = {}      # condition ("" or "vcm=0.5") -> {figure: printed value}
        self.faults = []      # (condition, why): the run, or one of its conditions, gave no figures
        self.rows = []        # (row, status, text)
        self.withheld = []    # (condition, line) from the run's logs
        self.notes = []
        self.schematic = ""   # the cells that ran on their schematic, as signoff names them

    def go(self):
        began, self.seen = time.monotonic(), fingerprint()  # signoff reads the deck and cells as it starts
        # A session of its own, so that a hung run is ended with its simulator and nothing else.
        child = subprocess.Popen(self.command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                 start_new_session=True)
        try:
            self.console, _ = child.communicate(timeout=MINUTES * 60)
            self.returncode = child.returncode
        except subprocess.TimeoutExpired:
            os.killpg(child.pid, signal.SIGKILL)
            self.console, _ = child.communicate()
            self.returncode = "timeout"
            self.console += f"\nno answer after {MINUTES} minutes: ended\n"
        self.seconds = time.monotonic() - began
        if self.folder.is_dir():
            (self.folder / "console.txt").write_text(self.console)
            (self.folder / "files.json").write_text(json.dumps(self.seen, indent=0))
        self.read()
        return self

    def reread(self):
        """Read a run that an earlier `crossings/run.py` left in its folder."""
        console, files = self.folder / "console.txt", self.folder / "files.json"
        self.console = console.read_text() if console.is_file() else ""
        self.returncode = "not run" if not self.console else "as left"
        self.seen = json.loads(files.read_text()) if files.is_file() else {}
        self.read()
        return self

    def log(self, condition):
        point = re.sub(r"[^\w.+-]", "_", f"{self.corner} {condition}".strip())
        return self.folder / "spec" / self.bench / point

    def logs(self, condition):
        """The folders of a condition's runs: one, or one for each mismatch sample."""
        if not condition.endswith("mismatch"):
            return [self.log(condition)]
        stem = self.log(condition[:-len("mismatch")]).name
        return sorted((self.folder / "spec" / self.bench).glob(f"{stem}_sample_*"))

    def read(self):
        head = f"{self.bench} {self.corner}"
        for line in self.console.splitlines():
            if line.startswith("row "):
                found = re.match(r"row (\S+), ([^:]+): ?(.*)$", line)
                if found:
                    self.rows.append(found.groups())
            elif line.startswith("Not a sign-off."):
                found = re.search(r"Schematic of (.*?); runs in", line)
                self.schematic = found[1] if found else ""
            elif line.startswith(head + " ") or line.startswith(head + ":"):
                condition, _, rest = line[len(head):].partition(": ")
                self.summary(condition.strip(), rest)
        if not self.points and not self.faults:
            why = self.console.strip().splitlines()[-1:] or ["no output"]
            self.faults.append(("", f"signoff sim gave no figures (exit {self.returncode}): {why[0]}"))
        for condition in [*self.points, *(condition for condition, _ in self.faults)]:
            paths = [folder / name for folder in self.logs(condition)
                     for name in ("run.log", "post.log", "command.log")]
            for path in paths:
                name = path.name if len(paths) <= 3 else f"{path.parent.name}/{path.name}"
                if not path.is_file():
                    continue
                text = path.read_text(errors="replace")
                for line in text.splitlines():
                    line = line.strip()
                    # A marker of two lines comes back once whole and once as its second line: keep the first.
                    kept = [text for where, text in self.withheld if where == condition]
                    if WITHHELD.search(line) and not any(text.endswith(line) for text in kept):
                        self.withheld.append((condition, f"{name}: {line}"))
                if "Transient op finished" in text:
                    self.notes.append((condition, f"{name}: an operating point converged only by ngspice's "
                                                  "transient fallback"))

    def summary(self, condition, rest):
        words = rest.split(", ")
        more = re.fullmatch(rf"({WORD}) and (\d+) more", words[-1])
        if more:
            words[-1] = more[1]
        if not rest or not all(re.fullmatch(WORD, word) for word in words):
            self.faults.append((condition, rest or "an empty summary"))
            return
        values = dict(word.split("=", 1) for word in words)
        if more:  # signoff prints the first 30 figures: the rest are read from the logs, as the decks printed them
            for name, value in self.logged(condition).items():
                values.setdefault(name, value)
        self.points[condition] = values

    def logged(self, condition):
        found = {}
        for name in ("run.log", "post.log"):
            path = self.log(condition) / name
            if path.is_file():
                for key, value in re.findall(rf"(?m)^(\w+) = ({NUMBER.pattern})\s*$", path.read_text(errors="replace")):
                    found.setdefault(key, []).append(float(value))
        return {key: f"{min(v):.5g}" if min(v) == max(v) else f"{min(v):.5g}..{max(v):.5g}" for key, v in found.items()}


def numbers(value):
    """The numbers of a printed value: one, or the ends of a spread a..b."""
    words = value.split("(")[0].split("..") if value and value != "none" else []
    return [float(word) for word in words if NUMBER.fullmatch(word)]


def crossed(bench, name, value):
    bar = BARS.get((bench, name))
    got = numbers(value)
    if not bar or not got:
        return ""
    kind, limit, why = bar
    bad = {"max": max(got) > limit, "min": min(got) < limit, "equal": any(number != limit for number in got)}[kind]
    word = {"max": "at most", "min": "at least", "equal": "equal to"}[kind]
    return f"{name} = {value}, not {word} {limit:g} ({why})" if bad else ""


def printed(entry, runs, corner):
    """A row that signoff calls not measured (some condition gave no figure): the figure as the bench printed it at
    the conditions that did give one, as (condition, value). Reported beside signoff's word, not judged here."""
    bench, _, name = entry.get("figure", "").partition(".")
    run = runs.get((bench, corner))
    if run is None:
        return []
    return [(condition or corner, values[name]) for condition, values in run.points.items() if values.get(name)]


def optional(bench, name):
    return next((why for (where, pattern), why in OPTIONAL.items() if where == bench and re.fullmatch(pattern, name)),
                "")


def cell(text):
    return str(text).replace("|", r"\|")


def write(path, runs, corners, benches, started, ended, rows_of, commit):
    subject = git("log", "-1", "--format=%s", commit) if commit else ""
    # The files as run that the commit does not hold, each with the version(s) the runs started on.
    versions = {}
    for run in runs.values():
        for name, digest in run.seen.items():
            versions.setdefault(name, set()).add(digest)
    differ = {name: sorted(digests) for name, digests in sorted(versions.items())
              if commit and (committed(commit, name) not in digests or len(digests) > 1)}
    # The files that differed between the runs: the circuit changed while they started.
    recorded = [run for run in runs.values() if run.seen]
    changed = sorted({name for run in recorded for other in recorded
                      for name in set(run.seen) | set(other.seen) if run.seen.get(name) != other.seen.get(name)})
    schematic = {cell for run in runs.values() for cell in re.split(r", | and ", run.schematic) if cell}
    drawn = ", ".join(f"{cell['layout']}, parasitics {cell.get('parasitics', 'none')}"
                      for _, table in read_config(CONFIG) for cell in table.get("cell", [])
                      if cell.get("name") == "core" and cell.get("layout") and (ROOT / cell["layout"]).is_file())

    def by(bench, corner):
        return runs.get((bench, corner))

    lines = [
        "# Crossings: the shortest benches at the crossings of the specification's ranges",
        "",
        f"Generated by crossings/run.py (`make crossings`); do not edit by hand. Run from {started:%Y-%m-%d %H:%M} "
        f"to {ended:%H:%M} UTC on commit {commit[:12] or 'unknown'}" + (f" ({subject})" if subject else "") + ".",
        "",
        ("The commit and the files that the runs started on were not recorded (runs left by an older "
         "crossings/run.py)." if not versions or not commit else
         "Files as run that differ from that commit (sha256 of each version run, first 12 digits): "
         + "; ".join(f"{name} {', '.join(digest[:12] for digest in digests)}" for name, digests in differ.items())
         + "." if differ else "Every file as run is the commit's."),
        "",
        ("On the **schematic**: the core is not drawn yet (or its layout is missing), so no cell is extracted."
         if "core" in schematic else
         f"With the **core extracted** from its layout ({drawn}), the other cells on their schematic." if drawn else
         "On the configured netlists."),
        "",
    ]
    if changed:
        lines += [f"**The circuit changed during the run** ({', '.join(changed)}): some runs started on the old "
                  "files, some on the new. Run `make crossings` again. Which runs started on which file:", ""]
        for name in changed:
            versions = {}
            for run in recorded:
                versions.setdefault(run.seen.get(name, "")[:12] or "absent", []).append(run)
            for digest, group in versions.items():
                where = []
                for bench in benches:
                    mine = [run.corner for run in group if run.bench == bench]
                    if mine:
                        where.append(bench if len(mine) == len(corners) else f"{bench} at {', '.join(mine)}")
                lines.append(f"- {name} {digest}: {'; '.join(where)}")
        lines.append("")
    lines += [
        f"Not a sign-off, and not run by CI: `signoff sim {CONFIG} BENCH --corner CORNER -j 1 --out "
        f"{OUT}/BENCH/CORNER` for each bench and corner, three at a time. {CONFIG} takes signoff/driver.toml (the "
        f"locked corners and rows, the cells and benches) and adds the crossing corners. {REFERENCE} is run too, as "
        "the reference column. Values are as signoff printed them; a..b is the spread over the runs of one "
        "condition (switch closed and open). The deck, log and figures of each run are in its folder.",
        "",
        "## Corners",
        "",
        "| corner | process | vdd (V) | temp (C) | res | cap |",
        "|---|---|---|---|---|---|",
    ]
    known = {}
    for _, table in read_config(CONFIG):
        for corner in table.get("corner", []):
            known.setdefault(corner["name"], corner)
    for corner in corners:
        entry = known.get(corner, {})
        lines.append(f"| {corner}{' (reference)' * (corner == REFERENCE)} | {entry.get('process', '')} | "
                     f"{entry.get('vdd', '')} | {entry.get('temp', '')} | {entry.get('res', 'typ')} | "
                     f"{entry.get('cap', 'typ')} |")

    failures = []  # (bench, corner, what)
    lines += ["", "## Figures", ""]
    for bench in benches:
        lines += [f"### {bench}", ""]
        footnotes = {}
        conditions = list(dict.fromkeys(condition for corner in corners if by(bench, corner)
                                        for condition in [*by(bench, corner).points,
                                                          *(c for c, _ in by(bench, corner).faults)]))
        header = "| figure | " + " | ".join(corners) + " |"
        table = [header, "|---" * (len(corners) + 1) + "|"]
        for condition in conditions or [""]:
            names = list(dict.fromkeys(name for corner in corners if by(bench, corner)
                                       for name in by(bench, corner).points.get(condition, {})))
            for name in names:
                row = []
                for corner in corners:
                    run = by(bench, corner)
                    if run is None:
                        row.append("not run")
                        continue
                    values = run.points.get(condition)
                    if values is None:
                        row.append("**run failed**")
                    elif name not in values and optional(bench, name):
                        row.append("not needed")
                        footnotes[name] = optional(bench, name)
                    elif name not in values:
                        row.append("**missing**")
                        failures.append((bench, corner, f"{name}{' at ' + condition if condition else ''}: not "
                                                        "printed here, printed at another corner"))
                    elif values[name] == "none":
                        row.append("**none**")
                        failures.append((bench, corner, f"{name}{' at ' + condition if condition else ''}: printed, "
                                                        "but not a number"))
                    else:
                        bad = crossed(bench, name, values[name])
                        row.append(f"**{values[name]}**" if bad else values[name])
                        if bad:
                            failures.append((bench, corner, bad))
                table.append(f"| {name}{' (' + condition + ')' if condition else ''} | " + " | ".join(row) + " |")
        if len(table) == 2:
            table.append("| (no figure) | " + " | ".join("**no figure**" for _ in corners) + " |")
        lines += table + [""]
        if footnotes:
            lines += [f"Not needed: {', '.join(name for name in footnotes if footnotes[name] == why)}, {why}."
                      for why in dict.fromkeys(footnotes.values())]
            lines.append("")
        for corner in corners:
            run = by(bench, corner)
            if run is None:
                continue
            for condition, why in run.faults:
                log = run.log(condition)
                failures.append((bench, corner, f"run failed{' at ' + condition if condition else ''}: {why} "
                                                f"(log: {log.relative_to(ROOT)})"))
            for condition, line in dict.fromkeys(run.withheld):
                failures.append((bench, corner, f"withheld{' at ' + condition if condition else ''}: {line}"))
            for condition, note in dict.fromkeys(run.notes):
                failures.append((bench, corner, f"note{' at ' + condition if condition else ''}: {note}"))

    lines += ["## Rows judged", "",
              "Each row of the locked specification (and the project's own) whose bench ran, at each corner: its "
              "worst value and whether it was met. Stretch rows gate nothing.", "",
              "| row | limit | " + " | ".join(corners) + " |", "|---" * (len(corners) + 2) + "|"]
    judged = list(dict.fromkeys(name for run in runs.values() for name, _, _ in run.rows))
    for name in judged:
        entry = rows_of.get(name, {})
        row = []
        for corner in corners:
            results = [(status, text) for run in runs.values() if run.corner == corner
                       for row_name, status, text in run.rows if row_name == name]
            if not results:
                row.append("not run")
                continue
            status, text = results[0]
            value = NUMBER.match(text)
            word = status.replace(" on the schematic", "")
            shown = printed(entry, runs, corner) if word == "not measured" else []
            row.append(f"{word} {value[0]}" if value and word != "not measured" else f"**{word}**")
            if word != "met":
                failures.append((f"row {name}" + " (stretch)" * bool(entry.get("stretch")), corner,
                                 f"{status}: {text}"))
            if shown:
                failures.append((f"row {name}" + " (stretch)" * bool(entry.get("stretch")), corner,
                                 f"{entry['figure']} as printed where the bench gave it: " +
                                 "; ".join(f"{value} at {condition}" for condition, value in shown)))
        stretch = " (stretch)" if entry.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {cell(limit_text(entry))} | " + " | ".join(row) + " |")

    lines += ["", "## Failures, missing figures and missed rows", ""]
    if not failures:
        lines.append("None: every bench ran at every corner, printed every figure, and every row was met.")
    for bench, corner, what in failures:
        lines.append(f"- {bench}, {corner}{' (reference)' * (corner == REFERENCE)}: {cell(what)}")
    lines.append("")
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs at a time, one core each (default 3)")
    parser.add_argument("--only", help="these benches, with commas between them")
    parser.add_argument("--output", default="docs/crossings.md")
    parser.add_argument("--report", action="store_true", help="run nothing: write the report from the run folders")
    args = parser.parse_args()
    os.chdir(ROOT)
    own = read_config(CONFIG)[0][1]
    corners = [REFERENCE] + [corner["name"] for corner in own.get("corner", [])]
    benches = args.only.split(",") if args.only else BLOCK_BENCHES + ROW_BENCHES
    rows_of = {}
    for _, table in read_config(CONFIG):
        for row in table.get("spec", []):
            rows_of.setdefault(row["name"], row)

    work = [Run(bench, corner) for bench in benches for corner in corners]
    runs = {}
    if args.report:
        for run in work:
            run.reread()
            runs[run.bench, run.corner] = run
        stamps = [(run.folder / "console.txt").stat().st_mtime for run in work
                  if (run.folder / "console.txt").is_file()]
        if not stamps:
            sys.exit(f"no run left in {OUT}: run `make crossings`")
        started, ended = (datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)
                          for stamp in (min(stamps), max(stamps)))
        record = ROOT / OUT / "run.json"
        commit = json.loads(record.read_text()).get("commit", "") if record.is_file() else ""
    else:
        started, commit = datetime.datetime.now(datetime.timezone.utc), git("rev-parse", "HEAD")
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        (ROOT / OUT / "run.json").write_text(json.dumps({"commit": commit, "started": started.isoformat()}) + "\n")
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for run in pool.map(Run.go, work):
                runs[run.bench, run.corner] = run
                state = "ran" if run.points and not run.faults else "FAILED"
                print(f"{run.bench} {run.corner}: {state} (exit {run.returncode}, {run.seconds:.0f} s)", flush=True)
        ended = datetime.datetime.now(datetime.timezone.utc)
    write(ROOT / args.output, runs, corners, benches, started, ended, rows_of, commit)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    sys.exit(main())
