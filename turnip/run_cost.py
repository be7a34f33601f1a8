import argparse
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)
RUN_LOGS = ("post.log", "command.log")


def run_folders(root):
    """Every run folder under a signoff output folder: spec/BENCH/WHERE, faults included."""
    root = Path(root)
    folders = {log.parent for name in RUN_LOGS for log in root.glob(f"**/spec/*/*/{name}")}
    return sorted(folders)


def run_cpu(folder):
    """The last cpu_s a run's post or command printed, or None."""
    for name in RUN_LOGS:
        log = Path(folder) / name
        if log.is_file():
            found = CPU_LINE.findall(log.read_text(errors="replace"))
            if found:
                try:
                    return float(found[-1])
                except ValueError:
                    return None
    return None


def summary(root):
    """Per-bench CPU seconds, the total and the runs that printed no cpu_s."""
    root = Path(root)
    benches, missing, total = {}, [], 0.0
    for folder in run_folders(root):
        seconds = run_cpu(folder)
        relative = folder.relative_to(root)
        if seconds is None:
            missing.append(str(relative))
            continue
        key = str(relative.parent)
        benches[key] = benches.get(key, 0.0) + seconds
        total += seconds
    return benches, total, missing


def main():
    parser = argparse.ArgumentParser(description="Sum the cpu_s of every signoff run")
    parser.add_argument("root", nargs="?", default="build/signoff")
    arguments = parser.parse_args()
    benches, total, missing = summary(arguments.root)
    if not benches and not missing:
        print(f"run cost: no runs under {arguments.root}", file=sys.stderr)
        return 1
    for key, seconds in benches.items():
        print(f"run cost: {key} {seconds:.0f} CPU s")
    print(f"run cost: {total:.0f} CPU s, {total / 60:.0f} CPU minutes")
    if missing:
        print(f"run cost: {len(missing)} runs printed no cpu_s and are not in the total: "
              + ", ".join(missing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
