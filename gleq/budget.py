"""Minutes of each bench and fault of a sign-off run, from the folders that signoff leaves."""

import argparse
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

SOURCE = ("CPU-minutes are each run's wall time, from the creation of its first tool log, which signoff opens once the "
          "tool has a core, to the folder's newest file:\nsignoff records no CPU time, so a run that shared a core "
          "reads long")
QUEUED = ("note: the file system records no creation times here, so runs start at their first LOG.cmd, written as "
          "the tool is queued: a run that waited for a core reads long")


class BudgetError(ValueError):
    """A folder that can't give its runs' times: missing, unreadable, or holding a run that never started."""


@dataclass
class Run:
    folder: Path
    start: float
    end: float
    wrapper: bool
    queued: bool = False

    @property
    def minutes(self):
        return (self.end - self.start) / 60


@dataclass
class Part:
    configuration: str
    name: str
    runs: list

    @property
    def own(self):
        return [run for run in self.runs if not run.wrapper]

    @property
    def minutes(self):
        return sum(run.minutes for run in self.own)

    @property
    def longest(self):
        return max((run.minutes for run in self.own), default=0.0)

    @property
    def wall(self):
        return wall_minutes([self])


def tool(command):
    """The program that a LOG.cmd file starts, as signoff writes it: cd FOLDER && PROGRAM ARGUMENTS."""
    try:
        text = command.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"{command}: {error}") from None
    try:
        words = shlex.split(text.split("&&", 1)[1]) if text.startswith("cd ") and "&&" in text else []
    except ValueError:
        words = []
    if not words:
        raise BudgetError(f"{command}: not a command line as signoff writes it")
    if not log_of(command).is_file():
        raise BudgetError(f"{command}: no log beside it, so the run never started")
    return Path(words[0]).name


def created(path):
    """A file's creation time (statx), or None where the file system does not record it."""
    try:
        text = subprocess.run(["stat", "--format=%.3W", str(path)], capture_output=True, text=True,
                              check=True).stdout.strip()
        value = float(text)
    except (OSError, subprocess.CalledProcessError, ValueError):
        raise BudgetError(f"{path}: stat gave no creation time") from None
    return value if value > 0 else None


def log_of(command):
    return command.with_name(command.name[:-len(".cmd")])


def read_run(folder):
    """The run whose tool commands are the LOG.cmd files of folder."""
    commands = sorted(path for path in folder.glob("*.cmd") if path.is_file())
    tools = [tool(command) for command in commands]
    try:
        births = [created(log_of(command)) for command in commands]
        queued = None in births
        start = min(command.stat().st_mtime for command in commands) if queued else min(births)
        end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    except OSError as error:
        raise BudgetError(f"{folder}: {error}") from None
    # A planted fault's own sign-off run waits for the runs in its folder, which are counted instead.
    return Run(folder, start, end, wrapper="signoff" in tools, queued=queued)


def runs_under(folder):
    """Every run in folder or below it: each folder that holds a LOG.cmd is one."""
    folders = [folder, *sorted(path for path in folder.rglob("*") if path.is_dir())]
    return [read_run(path) for path in folders if any(path.glob("*.cmd"))]


def subfolders(folder):
    return sorted(path for path in folder.iterdir() if path.is_dir())


def configuration(folder):
    """The main phase's parts (each bench, and each other folder with tool runs) and the faults of one folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BudgetError(f"{folder}: no such folder")
    name = folder.name
    benches = subfolders(folder / "spec") if (folder / "spec").is_dir() else []
    if not benches:
        raise BudgetError(f"{folder}: no bench run under spec/")

    main = []
    for bench in benches:
        points = subfolders(bench)
        if not points:
            raise BudgetError(f"{bench}: no run folder")
        runs = []
        for point in points:
            found = runs_under(point)
            if not found:
                raise BudgetError(f"{point}: no tool run recorded")
            runs += found
        main.append(Part(name, bench.name, runs))
    for other in subfolders(folder):
        if other.name not in ("spec", "faults") and (found := runs_under(other)):
            main.append(Part(name, f"{other.name}/", found))

    faults = []
    for fault in subfolders(folder / "faults") if (folder / "faults").is_dir() else []:
        found = runs_under(fault)
        if not found:
            raise BudgetError(f"{fault}: no tool run recorded")
        faults.append(Part(name, fault.name, found))
    return main, faults


def tail_minutes(faults):
    """Each configuration checks its faults once its own main phase has ended, so the tail is the longest of
    the configurations' spans, not one span over them all."""
    names = {part.configuration for part in faults}
    return max((wall_minutes([part for part in faults if part.configuration == name]) for name in names),
               default=0.0)


def wall_minutes(parts):
    runs = [run for part in parts for run in part.runs]
    return (max(run.end for run in runs) - min(run.start for run in runs)) / 60 if runs else 0.0


def table(folders):
    main, faults = [], []
    for folder in folders:
        found_main, found_faults = configuration(folder)
        main += found_main
        faults += found_faults
    main.sort(key=lambda part: (-part.minutes, part.configuration, part.name))

    first_width = max(len("configuration"), *(len(part.configuration) for part in main + faults))
    second_width = max(24, *(len(part.name) for part in main + faults))

    def row(first, second, runs, minutes, last):
        return f"{first:<{first_width}} {second:<{second_width}} {runs:>5} {minutes:>12.2f} {last}"

    def header(kind, last):
        return f"{'configuration':<{first_width}} {kind:<{second_width}} {'runs':>5} {'CPU-minutes':>12} {last:>12}"

    def total(name, parts, wall):
        return row(name, "", sum(len(part.own) for part in parts), sum(part.minutes for part in parts),
                   f"  {wall:.1f} minutes of wall time")

    queued = any(run.queued for part in main + faults for run in part.runs)
    lines = [SOURCE, *([QUEUED] if queued else []), header("bench", "longest run")]
    for part in main:
        lines.append(row(part.configuration, part.name, len(part.own), part.minutes, f"{part.longest:>12.2f}"))
    lines.append(total("main phase", main, wall_minutes(main)))
    if faults:
        lines.append(header("fault", "wall time"))
        for part in faults:
            lines.append(row(part.configuration, part.name, len(part.own), part.minutes, f"{part.wall:>12.2f}"))
        lines.append(total("tail, faults", faults, tail_minutes(faults)))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="minutes of each bench and fault of a sign-off run")
    parser.add_argument("folders", nargs="+", type=Path, help="signoff's output folders, e.g. build/signoff/gleq")
    args = parser.parse_args(argv)
    try:
        print(table(args.folders))
    except (BudgetError, OSError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
