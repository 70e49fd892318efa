#!/usr/bin/env python3
"""Run benches outside CI with signoff sim and write what they printed to a doc page."""
import argparse
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE_LINE = re.compile(r"^(\w+) (\S+?)(?: ([^:]+))?: (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (.*)$")


class RecordError(Exception):
    pass


def read_figures(text, bench):
    """Each 'bench corner [at]: name=value, ...' line of a signoff sim printout, as {(corner, at): {name: value}}."""
    runs = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != bench:
            continue
        corner, at, body = match.group(2), match.group(3) or "", match.group(4)
        figures = {}
        for item in re.split(r", (?=\w+=)", body):
            name, equals, value = item.partition("=")
            if not equals or not re.fullmatch(r"\w+", name):
                raise RecordError(f"unreadable figure {item!r} in: {line}")
            if ".." in value:
                figures[name] = value
                continue
            try:
                figures[name] = float(value)
            except ValueError:
                figures[name] = value.strip()
        runs[(corner, at)] = figures
    return runs


def full_figures(folder, bench, runs):
    """Figures of one run from its own logs, where signoff's one-line summary was cut short.

    A command bench prints them to command.log. A deck prints them to run.log, and its post
    script to post.log, whose figures come later and stand where both give one.
    """
    dirs = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    if len(runs) != 1 or len(dirs) != 1:
        raise RecordError(f"{bench}: the printout is cut short and {len(dirs)} run folders stand in for {len(runs)} runs")
    run_dir = dirs[0]
    if (run_dir / "command.log").exists():
        logs = [run_dir / "command.log"]
    else:
        logs = [run_dir / "run.log"] + ([run_dir / "post.log"] if (run_dir / "post.log.cmd").exists() else [])
    figures = {}
    for log in logs:
        if not log.exists():
            raise RecordError(f"{bench}: {log} is missing")
        for line in log.read_text(errors="replace").splitlines():
            name, equals, value = line.partition(" = ")
            if equals and re.fullmatch(r"\w+", name):
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise RecordError(f"{log}: unreadable figure line {line!r}") from None
    if not figures:
        raise RecordError(f"{bench}: no figures in {', '.join(str(log) for log in logs)}")
    return {key: figures for key in runs}


def read_rows(text):
    """The 'row NAME, verdict' lines, as {name: verdict}."""
    return {match.group(1): match.group(2) for match in map(ROW_LINE.match, text.splitlines()) if match}


def run(job):
    folder, command = job
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.txt").write_text(done.stdout + done.stderr)
    (folder / "status").write_text(f"{done.returncode}\n")
    return done.returncode, done.stdout + done.stderr


def reread(job):
    """A finished run's status and printout, for rewriting the page without simulating again."""
    folder, _ = job
    try:
        status = int((folder / "status").read_text())
        return status, (folder / "sim.txt").read_text()
    except (OSError, ValueError) as error:
        raise SystemExit(f"record: no finished run in {folder} ({error})")


def parse_names(options, benches):
    """Figures to tabulate, as {bench: [names]} with None for the list that every other bench takes.

    Each option is FIGURE,... or BENCH=FIGURE,...
    """
    chosen = {}
    for option in options:
        bench, equals, names = option.rpartition("=")
        key = bench if equals else None
        if equals and bench not in benches:
            raise RecordError(f"--names for {bench!r}, which no run names")
        if key in chosen:
            raise RecordError(f"--names given twice for {bench or 'every bench'}")
        chosen[key] = [name for name in names.split(",") if name]
        if not chosen[key]:
            raise RecordError(f"--names {option!r} names no figure")
    return chosen


def section(title, command, status, text, bench, names, folder=None, strict=False):
    """The page's lines for one run, and whether it printed every figure asked for.

    With strict names, each of them must be printed by every run of the section.
    """
    lines = [f"## {title}", "", f"`{shlex.join(command)}` exited with status {status}.", ""]
    try:
        runs = read_figures(text, bench)
        if any(" and " in str(value) for figures in runs.values() for value in figures.values()):
            runs = full_figures(folder, bench, runs)
    except RecordError as error:
        runs = {}
        lines += [f"Its printout could not be read: {error}", ""]
    if not runs:
        tail = "\n".join(text.strip().splitlines()[-6:])
        lines += ["It printed no figures. The end of its printout:", "", "```", tail, "```", ""]
        return lines, False
    chosen = names or sorted({name for figures in runs.values() for name in figures})
    unprinted = [name for name in chosen if strict and any(name not in figures for figures in runs.values())]

    def cell(figures, name):
        value = figures.get(name, "-")
        return f"{value:.4g}" if isinstance(value, float) else str(value)

    if len(runs) == 1:
        ((corner, at), figures), = runs.items()
        lines += [f"| Figure | {corner} {at}".rstrip() + " |", "|---|---|"]
        lines += [f"| {name} | {cell(figures, name)} |" for name in chosen]
    else:
        lines += ["| Run | " + " | ".join(chosen) + " |", "|---" * (len(chosen) + 1) + "|"]
        for (corner, at), figures in runs.items():
            lines.append(f"| {corner} {at}".rstrip() + " | " + " | ".join(cell(figures, name) for name in chosen) + " |")
    lines.append("")
    if unprinted:
        lines += [f"Named figures that the run did not print: {', '.join(unprinted)}.", ""]
    rows = read_rows(text)
    if rows:
        lines += ["| Row | Verdict |", "|---|---|"]
        lines += [f"| {name} | {verdict} |" for name, verdict in rows.items()]
        lines.append("")
    return lines, not unprinted


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/ocore.toml")
    parser.add_argument("--title", required=True)
    parser.add_argument("--intro", default="", help="a paragraph put under the title")
    parser.add_argument("--out", required=True, help="the doc page to write")
    parser.add_argument("--folder", required=True, help="where the runs go, under build/")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--names", action="append", default=[],
                        help="FIGURE,... to tabulate for every bench, or BENCH=FIGURE,... for one (default: all)")
    parser.add_argument("--reread", action="store_true", help="write the page from the runs already in --folder")
    parser.add_argument("run", nargs="+", help="BENCH:CORNER[:--extra signoff sim options]")
    options = parser.parse_args(argv)

    jobs, labels = [], []
    for text in options.run:
        bench, _, rest = text.partition(":")
        corner, _, extra = rest.partition(":")
        if not bench or not corner:
            raise SystemExit(f"record: a run is BENCH:CORNER[:OPTIONS], not {text!r}")
        folder = ROOT / options.folder / f"{bench}-{corner}"
        extra = shlex.split(extra)
        cores = [] if "-j" in extra else ["-j", "1"]
        command = ["signoff", "sim", options.config, bench, "--corner", corner, *cores,
                   "--out", str(folder.relative_to(ROOT)), *extra]
        jobs.append((folder, command))
        labels.append((bench, corner))

    try:
        names = parse_names(options.names, {bench for bench, _ in labels})
    except RecordError as error:
        raise SystemExit(f"record: {error}")

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(reread if options.reread else run, jobs))

    page = [f"# {options.title}", ""]
    if options.intro:
        page += [options.intro, ""]
    page += ["Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).", ""]
    failed = 0
    for (bench, corner), (folder, command), (status, text) in zip(labels, jobs, results):
        lines, good = section(f"{bench} at {corner}", command, status, text, bench,
                              names.get(bench, names.get(None)), folder, strict=bench in names)
        page += lines
        failed += not good
    Path(options.out).write_text("\n".join(page).rstrip() + "\n")
    print(f"record: {len(jobs) - failed} of {len(jobs)} runs printed figures; {options.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
