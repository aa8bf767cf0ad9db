"""Run a command and print its CPU minutes, with the share of each bench that left a record."""

import argparse
import json
import pathlib
import resource
import subprocess
import sys

from gangtrack.cputime import RECORD


class ReportError(RuntimeError):
    """A record that is missing or cannot be read."""


def read_records(folders):
    """CPU seconds by bench, summed over corners and runs, from every record under the folders."""
    shares = {}
    for folder in folders:
        for path in sorted(pathlib.Path(folder).rglob(RECORD)):
            try:
                record = json.loads(path.read_text())
                bench, seconds = str(record["bench"]), float(record["seconds"])
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise ReportError(f"{path}: unreadable record ({error})") from None
            if not seconds >= 0:
                raise ReportError(f"{path}: negative or missing seconds")
            shares[bench] = shares.get(bench, 0.0) + seconds
    return shares


def table(total, shares):
    """Lines of the account: each bench, the rest, the total, in CPU minutes."""
    lines = [f"{'share':<24}{'CPU min':>10}{'%':>7}"]
    for bench, seconds in sorted(shares.items(), key=lambda item: -item[1]):
        lines.append(f"{bench:<24}{seconds / 60:>10.2f}{100 * seconds / total:>7.1f}")
    rest = total - sum(shares.values())
    lines.append(f"{'signoff, decks, rest':<24}{rest / 60:>10.2f}{100 * rest / total:>7.1f}")
    lines.append(f"{'total':<24}{total / 60:>10.2f}{100.0:>7.1f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--budget-minutes", type=float, required=True)
    parser.add_argument("--enforce", action="store_true", help="fail when the run is over the budget")
    parser.add_argument("--records", action="append", default=[], help="folder searched for records")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command")

    code = subprocess.call(command)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = used.ru_utime + used.ru_stime
    try:
        shares = read_records(args.records)
    except ReportError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return code or 1
    if not shares:
        print("cpu: no bench left a CPU record", file=sys.stderr)
        return code or 1

    print("CPU account of the run (user plus system time of every process):")
    for line in table(total, shares):
        print("  " + line)
    if total > 60 * args.budget_minutes:
        print(f"cpu: {total / 60:.1f} CPU minutes, OVER the budget of {args.budget_minutes:g}")
        return code or (1 if args.enforce else 0)
    print(f"cpu: {total / 60:.1f} CPU minutes of a budget of {args.budget_minutes:g}")
    return code


if __name__ == "__main__":
    sys.exit(main())
