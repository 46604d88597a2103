import re
from dataclasses import dataclass

from .errors import MeasureError

_COUNT = re.compile(r"^(reset_unknown|reset checks|failures|checks) = (.*?)\s*$", re.MULTILINE)
_FAILED = re.compile(r"^failed check: (.*?)\s*$", re.MULTILINE)


def _counts(text, names, bench):
    """The counts that a testbench printed as 'name = N', each exactly once."""
    found = {}
    for name, value in _COUNT.findall(text):
        if name not in names:
            continue
        if name in found:
            raise MeasureError(f"{bench} printed '{name}' more than once")
        if not re.fullmatch(r"\d+", value):
            raise MeasureError(f"{bench} printed '{name} = {value}', not a count")
        found[name] = int(value)
    for name in names:
        if name not in found:
            raise MeasureError(f"{bench} printed no '{name}' line, so it did not run to its end")
    return found


def reset_unknown(text):
    """Unknown output bits that the reset test counted, from the output of its vvp run.

    The count stands last in the run, so a missing line means the run stopped
    early. A run that made no check is not judged either.
    """
    found = _counts(text, ("reset checks", "reset_unknown"), "the reset test")
    if found["reset checks"] == 0:
        raise MeasureError("the reset test made no check")
    return found["reset_unknown"]


@dataclass(frozen=True)
class Checks:
    failures: int
    checks: int
    messages: tuple


def model_checks(text):
    """Failed checks of the self-checking testbench around the model, from the output of its vvp run.

    The testbench prints every failed check on a line of its own and the counts
    last, so the count must match the lines.
    """
    found = _counts(text, ("checks", "failures"), "the model testbench")
    messages = tuple(_FAILED.findall(text))
    if found["checks"] == 0:
        raise MeasureError("the model testbench made no check")
    if found["failures"] > found["checks"]:
        raise MeasureError(f"the model testbench counted {found['failures']} failures "
                           f"in {found['checks']} checks")
    if len(messages) != found["failures"]:
        raise MeasureError(f"the model testbench counted {found['failures']} failures "
                           f"but printed {len(messages)} failed checks")
    return Checks(found["failures"], found["checks"], messages)
