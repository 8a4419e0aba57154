"""Assist code for a checkerboard run"""

from dataclasses import dataclass
from pathlib import Path

from rhovell import model

FALLBACK_CODE = 3


@dataclass(frozen=True)
class Choice:
    code: int
    from_model: bool
    reason: str


def decide(code):
    """The code to run, from the model's answer (None where no code meets its rule)."""
    if code is None:
        return Choice(FALLBACK_CODE, False, f"no code meets the model's rule, so code {FALLBACK_CODE} runs")
    if code not in model.CODES:
        raise model.ModelError(f"model gave code {code!r}, not one of {list(model.CODES)}")
    return Choice(code, True, "the smallest code that meets the model's rule")


# The model selects code 0 or 1 at 0.75 V, so the first column transient
# carries only their all-0 columns. A higher code runs its own when judged.
FIRST_ZEROS = (0, 1)


def choose_code(header, netlist, supply, workdir, corner="", progress=print):
    """Characterise the corner and take the model's code for the supply."""
    parameters = model.characterise(header, netlist, supply, Path(workdir), corner, progress=progress,
                                    zeros_codes=FIRST_ZEROS)
    return decide(model.select_code(parameters, supply))
