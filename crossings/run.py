#!/usr/bin/env python3
"""Run the block benches and the step, loop and boost benches once at the crossings, and write doc/crossings.md.

    python3 crossings/run.py [--jobs 3] [--only BENCH,...]
"""
import argparse
import concurrent.futures
import datetime
import os
import re
import signal
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/driver.toml"
REPORT = "doc/crossings.md"
OUT = "build/signoff/crossings"
REFERENCE = "tt_27C_1v80"
BLOCK_BENCHES = ["blk_ref_startup", "blk_ref_zero", "blk_switch_ron", "blk_vsg", "blk_abbias", "blk_outstage_ac",
                 "blk_outstage_step", "blk_core_law", "blk_core_step", "blk_core_ac"]
ROW_BENCHES = ["step", "loop", "boost"]
MINUTES = 40

# Bars that the block decks state for their own figures, since no row judges a block bench
BARS = {
    ("blk_switch_ron", "ron_max_ohm"): ("max", 1000, "the switch's Ron at most 1000 ohm at every corner"),
    ("blk_ref_zero", "zero_left"): ("equal", 1, "the start-up pulls the reference out of its zero state"),
    ("blk_ref_zero", "zero_held_cut"): ("equal", 1, "without its start-up the reference stays at zero"),
    ("blk_abbias", "headroom_stack_mv"): ("min", 0, "the class-AB stacks fit under the supply, 4 Ut of Vdsat left"),
}

# Measures that a deck takes only when they are needed
OPTIONAL = {
    ("blk_outstage_step", r"t[sn][rf][12]"): "measured only when the capacitor or ng leaves its band after the edge, "
                                             "else the figure built on it is the edge's own time",
}

WITHHELD = re.compile(r"off its window|no figure|^no \w+:|can't measure", re.I)
WORD = r"\w+=[^\s,]+(?:\(sigma [^)]*\))?"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read_config(path, seen=()):
    """The configuration and its includes, its own table first."""
    path = ROOT / path
    if path in seen:
        return []
    table = tomllib.loads(path.read_text())
    found = [table]
    included = table.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        found += read_config(other, (*seen, path))
    return found


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f">= {row['min']:g}{unit}" if "min" in row else "", f"<= {row['max']:g}{unit}" if "max" in row else ""]
    return ", ".join(part for part in parts if part)


class Run:
    """One signoff sim of a bench at a corner."""

    def __init__(self, bench, corner):
        self.bench, self.corner = bench, corner
        self.folder = ROOT / OUT / bench / corner
        # signoff sim empties its output folder, which by default is one for every corner of a bench, so each run
        # gets its own.
        self.command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, bench, "--corner", corner, "-j", "1",
                        "--out", f"{OUT}/{bench}/{corner}"]
        self.returncode, self.console, self.seconds = None, "", 0.0
        self.points = {}      # condition -> {figure: printed value}
        self.faults = []      # (condition, why) where a run or a condition gave no figures
        self.rows = []        # (row, status, text)
        self.withheld = []    # (condition, line) in which a deck or a measurement says it gave no figure
        self.notes = []
        self.schematic = ""

    def go(self):
        began = datetime.datetime.now()
        # A session of its own, so that a hung run is ended with its simulator and nothing else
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
        self.seconds = (datetime.datetime.now() - began).total_seconds()
        self.read()
        return self

    def log(self, condition):
        point = re.sub(r"[^\w.+-]", "_", f"{self.corner} {condition}".strip())
        return self.folder / "spec" / self.bench / point

    def logs(self, condition):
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
            for folder in self.logs(condition):
                for name in ("run.log", "post.log", "command.log"):
                    path = folder / name
                    if not path.is_file():
                        continue
                    text = path.read_text(errors="replace")
                    where = f"{folder.name}/{name}"
                    for line in text.splitlines():
                        line = line.strip()
                        # A two-line message comes back once whole and once as its second line
                        kept = [seen for at, seen in self.withheld if at == condition]
                        if WITHHELD.search(line) and not any(seen.endswith(line) for seen in kept):
                            self.withheld.append((condition, f"{where}: {line}"))
                    if "Transient op finished" in text:
                        self.notes.append((condition, f"{where}: an operating point converged only by ngspice's "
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
        if more:
            # signoff prints the first 30 figures, so the rest are read from the logs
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


def optional(bench, name):
    return next((why for (where, pattern), why in OPTIONAL.items() if where == bench and re.fullmatch(pattern, name)),
                "")


def cell(text):
    return str(text).replace("|", r"\|")


def write(runs, corners, benches, started, ended, version):
    tables = read_config(CONFIG)
    known, rows_of = {}, {}
    for table in tables:
        for corner in table.get("corner", []):
            known.setdefault(corner["name"], corner)
        for row in table.get("spec", []):
            rows_of.setdefault(row["name"], row)
    schematic = sorted({name for run in runs.values() for name in re.split(r", | and ", run.schematic) if name})

    lines = [
        "# Crossings: the shortest benches at the crossings of the specification's ranges",
        "",
        f"Generated by crossings/run.py (`make crossings`). Run from {started:%Y-%m-%d %H:%M} to {ended:%H:%M} UTC "
        f"on {version or 'an unknown version'}.",
        "",
        f"Each bench ran as `signoff sim {CONFIG} BENCH --corner CORNER -j 1 --out {OUT}/BENCH/CORNER`, outside CI "
        f"and not as a sign-off. {CONFIG} takes the cells, benches and rows of signoff/driver.toml and adds the "
        f"crossing corners, and {REFERENCE} runs as the reference column. "
        + (f"Cells on their schematic, as signoff printed them: {', '.join(schematic)}. The others ran extracted "
           "from their layout. " if schematic else "")
        + "Values are as signoff printed them, and a..b is the spread over the runs of one condition.",
        "",
        "## Corners",
        "",
        "| corner | process | vdd (V) | temp (C) | res | cap |",
        "|---|---|---|---|---|---|",
    ]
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
        here = [runs[bench, corner] for corner in corners]
        conditions = list(dict.fromkeys(condition for run in here
                                        for condition in [*run.points, *(c for c, _ in run.faults)]))
        table = ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
        for condition in conditions or [""]:
            names = list(dict.fromkeys(name for run in here for name in run.points.get(condition, {})))
            where = f" at {condition}" if condition else ""
            for name in names:
                row = []
                for run in here:
                    values = run.points.get(condition)
                    if values is None:
                        row.append("**run failed**")
                    elif name not in values and optional(bench, name):
                        row.append("not needed")
                        footnotes[name] = optional(bench, name)
                    elif name not in values:
                        row.append("**missing**")
                        failures.append((bench, run.corner, f"{name}{where}: not printed here, printed at another "
                                                            "corner"))
                    elif values[name] == "none":
                        row.append("**none**")
                        failures.append((bench, run.corner, f"{name}{where}: printed, but not a number"))
                    else:
                        bad = crossed(bench, name, values[name])
                        row.append(f"**{values[name]}**" if bad else values[name])
                        if bad:
                            failures.append((bench, run.corner, bad))
                table.append(f"| {name}{' (' + condition + ')' if condition else ''} | " + " | ".join(row) + " |")
        if len(table) == 2:
            table.append("| (no figure) | " + " | ".join("**no figure**" for _ in corners) + " |")
        lines += table + [""]
        for why in dict.fromkeys(footnotes.values()):
            lines += [f"Not needed: {', '.join(name for name in footnotes if footnotes[name] == why)}, {why}.", ""]
        for run in here:
            for condition, why in run.faults:
                failures.append((bench, run.corner, f"run failed{' at ' + condition if condition else ''}: {why} "
                                                    f"(log: {run.log(condition).relative_to(ROOT)})"))
            for condition, line in dict.fromkeys(run.withheld):
                failures.append((bench, run.corner, f"withheld{' at ' + condition if condition else ''}: {line}"))
            for condition, note in dict.fromkeys(run.notes):
                failures.append((bench, run.corner, f"note{' at ' + condition if condition else ''}: {note}"))

    lines += ["## Rows judged", "",
              "Each row of the specification (and the project's own) whose bench ran, with its worst value at each "
              "corner and whether it was met. Stretch rows gate nothing.", "",
              "| row | limit | " + " | ".join(corners) + " |", "|---" * (len(corners) + 2) + "|"]
    for name in dict.fromkeys(name for run in runs.values() for name, _, _ in run.rows):
        entry = rows_of.get(name, {})
        stretch = " (stretch)" if entry.get("stretch") else ""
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
            row.append(f"{word} {value[0]}" if value and word != "not measured" else f"**{word}**")
            if word != "met":
                failures.append((f"row {name}{stretch}", corner, f"{status}: {text}"))
        lines.append(f"| {name}{stretch} | {cell(limit_text(entry))} | " + " | ".join(row) + " |")

    lines += ["", "## Failures, missing figures and missed rows", ""]
    if not failures:
        lines.append("None. Every bench ran at every corner, printed every figure, and every row was met.")
    for bench, corner, what in failures:
        lines.append(f"- {bench}, {corner}{' (reference)' * (corner == REFERENCE)}: {cell(what)}")
    lines.append("")
    (ROOT / REPORT).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs at a time, one core each")
    parser.add_argument("--only", help="these benches, with commas between them")
    args = parser.parse_args()
    os.chdir(ROOT)
    corners = [REFERENCE] + [corner["name"] for corner in read_config(CONFIG)[0].get("corner", [])]
    benches = args.only.split(",") if args.only else BLOCK_BENCHES + ROW_BENCHES
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    version = done.stdout.strip() if done.returncode == 0 else ""
    if version.endswith("-dirty"):
        version = f"commit {version[:-len('-dirty')]} with uncommitted changes"
    elif version:
        version = f"commit {version}"

    started = datetime.datetime.now(datetime.timezone.utc)
    runs = {}
    work = [Run(bench, corner) for bench in benches for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for run in pool.map(Run.go, work):
            runs[run.bench, run.corner] = run
            state = "ran" if run.points and not run.faults else "FAILED"
            print(f"{run.bench} {run.corner}: {state} (exit {run.returncode}, {run.seconds:.0f} s)", flush=True)
    ended = datetime.datetime.now(datetime.timezone.utc)
    write(runs, corners, benches, started, ended, version)
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    sys.exit(main())
