"""Reads the log of layout/antenna.tcl: one line per antenna violation, then the count."""

import argparse
import re
import sys

CLEAN, VIOLATIONS, NOT_RUN = 0, 1, 2

ERROR_LINE = re.compile(r"^(Error|antenna error:)|couldn't be read|Cannot read|Unrecognized flag")
RAW_VIOLATION = re.compile(r"^Antenna violation detected at plane ")
VIOLATION = re.compile(r"^antenna violation (\S+) (\S+) (\S+) (.+?)\s*$")
GATES = re.compile(r"^antenna gates (\d+) on (\d+) nets\s*$")
SCALED = re.compile(r"^antenna ratios divided by (\S+)")
DONE = re.compile(r"^antenna done (\S+)\s*$")
FINISHED = "antennacheck finished."


class NotRun(Exception):
    pass


def read_log(path):
    try:
        with open(path, errors="replace") as log:
            text = log.read()
    except OSError as error:
        raise NotRun(f"cannot read {path}: {error.strerror}")
    if not text.strip():
        raise NotRun(f"{path} is empty")
    return text.splitlines()


def parse(lines):
    cell = None
    scale = None
    gates = None
    finished = False
    printed = 0
    violations = []

    for line in lines:
        line = line.rstrip()
        if ERROR_LINE.search(line):
            raise NotRun(f"Magic reported: {line.strip()}")
        if line == FINISHED:
            finished = True
        elif RAW_VIOLATION.match(line):
            printed += 1
        elif match := VIOLATION.match(line):
            net, ratio, limit, plane = match.groups()
            try:
                violations.append({"net": net, "ratio": float(ratio), "limit": float(limit),
                                   "plane": plane})
            except ValueError:
                raise NotRun(f"unreadable violation line: {line}")
        elif match := GATES.match(line):
            gates = (int(match.group(1)), int(match.group(2)))
        elif match := DONE.match(line):
            cell = match.group(1)
        elif match := SCALED.match(line):
            scale = match.group(1)

    if gates is None:
        raise NotRun("no gate count: the extraction did not run")
    if not finished:
        raise NotRun("no completion line from antennacheck")
    if cell is None:
        raise NotRun("no completion line from the check script")
    # Magic's own violation text and the nets named for it must agree, or the log was cut
    if printed != len(violations):
        raise NotRun(f"Magic printed {printed} violations, the check script named {len(violations)}")
    return cell, gates, violations, scale


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def matches(net, name):
    return any(part == name or part.endswith(("." + name, "/" + name)) for part in net.split(","))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--expect", nargs="+", metavar="NET",
                        help="pass only if exactly these nets are flagged (planted cases)")
    args = parser.parse_args(argv)

    try:
        cell, (devices, nets), violations, scale = parse(read_log(args.log))
    except NotRun as reason:
        print(f"antenna check did not run: {reason}")
        return NOT_RUN

    for violation in violations:
        excess = f" ({violation['ratio'] / violation['limit']:.1f}x)" if violation["limit"] > 0 else ""
        print(f"{cell}: {violation['net']} {violation['plane']} ratio {violation['ratio']:g}"
              f" > limit {violation['limit']:g}{excess}")
    summary = (f"{cell}: {count(len(violations), 'antenna violation')},"
               f" {count(devices, 'transistor')} on {count(nets, 'gate net')}")

    if scale is not None:
        print(summary)
        print(f"{cell}: ratios divided by {scale}, a listing of what the check sees, not a check")
        return NOT_RUN
    if args.expect is None:
        print(summary)
        return VIOLATIONS if violations else CLEAN

    missing = [name for name in args.expect if not any(matches(v["net"], name) for v in violations)]
    extra = sorted({v["net"] for v in violations
                    if not any(matches(v["net"], name) for name in args.expect)})
    print(summary)
    if missing or extra:
        print(f"{cell}: planted cases not as expected: missed {missing or 'none'},"
              f" also flagged {extra or 'none'}")
        return VIOLATIONS
    print(f"{cell}: every planted case flagged")
    return CLEAN


if __name__ == "__main__":
    sys.exit(main())
