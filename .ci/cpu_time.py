"""CPU time of a bash script and of every child it waited for, from the two lines that bash's `times` prints.

Each line holds a user and a system time such as 12m3.450s; the first is the shell's own, the second its children's.
"""
import re
import sys

FIELD = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s$")


def seconds(field):
    match = FIELD.match(field)
    if not match:
        raise ValueError(f"not a time of bash's times: {field!r}")
    return 60 * int(match.group(1)) + float(match.group(2))


def cpu_time(text):
    """(user, system) in seconds, summed over the shell and its children."""
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) != 2 or any(len(fields) != 2 for fields in lines):
        raise ValueError(f"bash's times prints two lines of two fields, not {text!r}")
    user = sum(seconds(fields[0]) for fields in lines)
    system = sum(seconds(fields[1]) for fields in lines)
    return user, system


def main():
    user, system = cpu_time(sys.stdin.read())
    print(f"CPU time of this run: user {user:.0f} s, system {system:.0f} s, together {user + system:.0f} s")


if __name__ == "__main__":
    main()
