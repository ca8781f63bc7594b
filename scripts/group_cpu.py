import argparse
import os
import re
import resource
import subprocess
import sys

GROUP = re.compile(r"^(PASS|FAIL|OPEN|N/A|ERROR)\s+(\S+)\s")
TICK = os.sysconf("SC_CLK_TCK")

# the tree's CPU time is read at each line that ends a group, so a group gets what the tree
# used since the line before. a worker still running then is counted at the next line, and
# groups that overlap in time share their figures. only the total is exact


def tree_cpu(pid):
    """User plus system seconds of pid and of its children that it has waited for."""
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    return sum(int(value) for value in fields[11:15]) / TICK


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs a sign-off command and prints the CPU time between its group lines.")
    parser.add_argument("--forbid", action="append", default=[],
                        help="text that must not appear in the output; the exit status is 1 if it does")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    if args.command[:1] == ["--"]:
        args.command = args.command[1:]
    if not args.command:
        parser.error("no command given")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        process = subprocess.Popen(args.command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        print(f"group_cpu: cannot run {args.command[0]}: {error}", file=sys.stderr)
        return 127

    groups, found, unread, last = [], set(), [], 0.0
    for line in process.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        found.update(text for text in args.forbid if text in line)
        match = GROUP.match(line)
        if match:
            try:
                now = tree_cpu(process.pid)
            except (OSError, ValueError, IndexError) as error:
                unread.append(f"{match.group(2)}: {error}")
                continue
            groups.append((match.group(2), now - last))
            last = now
    status = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    print()
    print("CPU time between group lines (user+sys)")
    for name, seconds in groups:
        print(f"  {name:10s} {seconds:8.1f} s")
    print(f"  {'after':10s} {max(total - last, 0.0):8.1f} s")
    print(f"  {'total':10s} {total:8.1f} s")
    if not groups:
        print("group_cpu: the output had no group line", file=sys.stderr)
        status = status or 1
    for text in unread:
        print(f"group_cpu: no CPU time read at group {text}", file=sys.stderr)
        status = status or 1
    for text in sorted(found):
        print(f"group_cpu: the output contains '{text}'", file=sys.stderr)
        status = status or 1
    return status


if __name__ == "__main__":
    sys.exit(main())
