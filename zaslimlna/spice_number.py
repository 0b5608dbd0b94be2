"""SPICE numbers as ngspice reads them: 200f, 2e-13, 1.2V, 50ohm, 1meg (one parser for the project)."""
import re

# ngspice scale factors (manual, "Scaling factors"); letters after the factor are a unit, ignored.
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)


def spice_number(text: str) -> float:
    """ValueError when `text` is not a SPICE number."""
    m = _NUMBER.fullmatch(text.strip())
    if not m:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)
