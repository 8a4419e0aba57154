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
    """The code to run, from the model's answer (None where no code meets its rule).

    Below code 3 an unused leg's middle node floats between its off switch and
    its leg device, and ngspice stopped there with 'timestep too small' at
    several corners. Code 3 runs until the leg is mended, and the run says that
    the code did not come from the model.
    """
    if code is None:
        return Choice(FALLBACK_CODE, False, f"no code meets the model's rule, so code {FALLBACK_CODE} runs")
    if code not in model.CODES:
        raise model.ModelError(f"model gave code {code!r}, not one of {list(model.CODES)}")
    if code != FALLBACK_CODE:
        return Choice(FALLBACK_CODE, False,
                      f"the model selected code {code}, but code {FALLBACK_CODE} runs while a lower code "
                      "leaves a floating leg node that stops ngspice")
    return Choice(code, True, "the smallest code that meets the model's rule")


def choose_code(header, netlist, supply, workdir, corner="", progress=print):
    """Characterise the corner and take the model's code for the supply."""
    parameters = model.characterise(header, netlist, supply, Path(workdir), corner, progress=progress)
    return decide(model.select_code(parameters, supply))
