import re

from elerin import MeasurementError

RESET_SUMMARY = re.compile(r"^reset test: checks = (\d+), failed = (\d+)$")
CASE = re.compile(r"^case (\w+): (pass|FAIL)(?: \(.*\))?$")
BENCH_SUMMARY = re.compile(r"^selftest bench: cases = (\d+), failed = (\d+)$")


def reset_failures(text):
    """Failed checks of the reset test's output; its summary must be there exactly once."""
    found = [RESET_SUMMARY.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise MeasurementError(f"reset test: {len(found)} summary lines, expected one")
    checks, failed = (int(value) for value in found[0].groups())
    if checks == 0:
        raise MeasurementError("reset test ran no check")
    if failed > checks:
        raise MeasurementError(f"reset test: {failed} failed of {checks} checks")
    return failed


def bench_cases(text):
    """{case: passed} from the self-checking bench's output, held against its own summary.

    Every line that starts with 'case ' must be a case result, and the summary must count
    exactly the cases and failures printed above it.
    """
    cases = {}
    summary = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = CASE.match(line)
            if not match:
                raise MeasurementError(f"unreadable case line: {line!r}")
            name, result = match.groups()
            if name in cases:
                raise MeasurementError(f"case {name} printed twice")
            cases[name] = result == "pass"
        elif line.startswith("selftest bench:"):
            match = BENCH_SUMMARY.match(line)
            if not match or summary is not None:
                raise MeasurementError(f"unreadable or repeated summary: {line!r}")
            summary = tuple(int(value) for value in match.groups())

    if summary is None:
        raise MeasurementError("the bench printed no summary")
    failed = sum(not passed for passed in cases.values())
    if not cases or summary != (len(cases), failed):
        raise MeasurementError(
            f"summary {summary} does not match {len(cases)} cases with {failed} failed")
    return cases
