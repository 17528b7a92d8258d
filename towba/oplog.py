import re
from pathlib import Path

from towba.errors import MeasurementError

# ngspice prints these when the DC operating point failed and a transient stood in for it
FALLBACK = re.compile(r"Transient op finished|transient operating point|Starting transient operating point", re.I)


def check(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the run log ({error.strerror})") from None
    if "Doing analysis at TEMP" not in text:
        raise MeasurementError(f"{path}: the run log shows no analysis")
    found = FALLBACK.search(text)
    if found:
        raise MeasurementError(f"{path}: the operating point came from ngspice's transient fallback ('{found[0]}')")
