import re

from .errors import MeasureError

_COUNT = re.compile(r"^(reset_unknown|reset checks) = (.*?)\s*$", re.MULTILINE)


def reset_unknown(text):
    """Unknown output bits that the reset test counted, from the output of its vvp run.

    The count stands last in the run, so a missing line means the run stopped
    early. A run that made no check is not judged either.
    """
    found = {}
    for name, value in _COUNT.findall(text):
        if name in found:
            raise MeasureError(f"the reset test printed '{name}' more than once")
        if not re.fullmatch(r"\d+", value):
            raise MeasureError(f"the reset test printed '{name} = {value}', not a count")
        found[name] = int(value)
    for name in ("reset checks", "reset_unknown"):
        if name not in found:
            raise MeasureError(f"the reset test printed no '{name}' line, so it did not run to its end")
    if found["reset checks"] == 0:
        raise MeasureError("the reset test made no check")
    return found["reset_unknown"]
