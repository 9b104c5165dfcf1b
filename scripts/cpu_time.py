import argparse
import csv
import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
# a run folder of signoff: .../spec/BENCH/CORNER, a mismatch sample as CORNER_sample_N
RUN = re.compile(r"(?:^|/)spec/(?P<bench>[^/]+)/(?P<corner>[^/]+?)(?:_sample_\d+)?(?:/|$)")
FAULT = re.compile(r"(?:^|/)faults?/(?P<fault>[^/]+)/")


class TableError(Exception):
    pass


def cpu_seconds(pid):
    text = Path(f"/proc/{pid}/stat").read_text()
    fields = text[text.rindex(")") + 2:].split()
    # utime and stime are fields 14 and 15 of stat, 12 and 13 after the name
    return (int(fields[11]) + int(fields[12])) / TICK


def record(seen, pid, program, folder, seconds):
    # a process that has exited reads with no command line: keep the name it had
    named = [key for key in seen if key[0] == pid and key[2] == folder]
    if named:
        key = named[0]
        if key[1] == "?" and program != "?":
            seen[(pid, program, folder)] = seen.pop(key)
            key = (pid, program, folder)
    else:
        key = (pid, program, folder)
    seen[key] = max(seen.get(key, 0.0), seconds)


def watch(root, out, interval):
    root = str(Path(root).resolve())
    seen = {}

    def write(*_):
        temporary = Path(str(out) + ".part")
        with open(temporary, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["pid", "program", "folder", "cpu_s"])
            for (pid, program, folder), seconds in sorted(seen.items()):
                writer.writerow([pid, program, folder, f"{seconds:.2f}"])
        temporary.replace(out)

    def stop(*_):
        write()
        sys.exit(0)

    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGINT, stop)
    last = time.monotonic()
    while True:
        for entry in os.listdir("/proc"):
            if not entry.isdigit() or int(entry) == os.getpid():
                continue
            try:
                folder = os.readlink(f"/proc/{entry}/cwd")
                if folder != root and not folder.startswith(root + "/"):
                    continue
                program = Path(Path(f"/proc/{entry}/cmdline").read_bytes().split(b"\0")[0].decode(errors="replace")).name
                seconds = cpu_seconds(entry)
            except (OSError, ValueError, IndexError):
                continue
            record(seen, int(entry), program or "?", os.path.relpath(folder, root), seconds)
        if time.monotonic() - last > 10:
            write()
            last = time.monotonic()
        time.sleep(interval)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["pid", "program", "folder", "cpu_s"]:
        raise TableError(f"{path}: no header pid,program,folder,cpu_s")
    records = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 4:
            raise TableError(f"{path}: line {number} has {len(row)} fields, not 4")
        try:
            seconds = float(row[3])
        except ValueError:
            raise TableError(f"{path}: line {number}: {row[3]!r} is not a number") from None
        if not seconds >= 0:
            raise TableError(f"{path}: line {number}: negative or nan CPU time")
        records.append((row[1], row[2], seconds))
    if not records:
        raise TableError(f"{path}: no process recorded")
    return records


def group(program, folder):
    run = RUN.search(folder)
    if not run:
        return f"other ({program})", "-"
    fault = FAULT.search(folder[:run.start() + 1])
    bench = f"{run['bench']} (fault {fault['fault']})" if fault else run["bench"]
    return bench, run["corner"]


def table(records):
    cells = defaultdict(float)
    for program, folder, seconds in records:
        cells[group(program, folder)] += seconds
    corners = sorted({corner for _, corner in cells}, key=lambda name: (name == "-", name))
    benches = sorted({bench for bench, _ in cells}, key=lambda name: (name.startswith("other"), "fault" in name, name))
    lines = ["| Bench | " + " | ".join(corners) + " | all |", "|---" * (len(corners) + 2) + "|"]
    for bench in benches:
        values = [cells.get((bench, corner)) for corner in corners]
        if sum(value for value in values if value) < 0.3:
            continue
        text = ["" if value is None else f"{value / 60:.2f}" for value in values]
        lines.append(f"| {bench} | " + " | ".join(text) + f" | {sum(v for v in values if v) / 60:.2f} |")
    total = sum(cells.values())
    lines.append("| all | " + " | ".join(f"{sum(v for (b, c), v in cells.items() if c == corner) / 60:.2f}" for corner in corners)
                 + f" | {total / 60:.2f} |")
    return "\n".join(lines), total


def main():
    parser = argparse.ArgumentParser(description="CPU time of the processes under one folder, per bench and corner")
    commands = parser.add_subparsers(dest="command", required=True)
    watcher = commands.add_parser("watch")
    watcher.add_argument("root")
    watcher.add_argument("out")
    watcher.add_argument("--interval", type=float, default=0.5)
    tabler = commands.add_parser("table")
    tabler.add_argument("csv")
    arguments = parser.parse_args()
    if arguments.command == "watch":
        watch(arguments.root, arguments.out, arguments.interval)
        return 0
    try:
        text, total = table(read(arguments.csv))
    except TableError as error:
        print(f"error: cpu time: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
