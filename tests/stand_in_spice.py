"""Stand-in for ngspice that evaluates a known figure from the values written into its deck"""

import re
from pathlib import Path

from ocaromsizer.sizing.problem import Figure, Group, Problem, Variable
from ocaromsizer.spice.runner import SpiceError

VALUE = re.compile(r"^\* (\w+) = (\S+)$", re.M)

TEMPLATE = """stand-in deck
* w_a = {{ w_a }}
* w_b = {{ w_b }}
* dvt_n = {{ offsets.n }}
* dvt_p = {{ offsets.p }}
{% if w_a > 3.0 %}
* fail
{% endif %}
.end
"""


def problem(**changes):
    settings = dict(
        name="stand_in",
        variables=(Variable("w_a", 0.5, 4.0), Variable("w_b", 1.0, 10.0)),
        groups=(Group("n", 0.01), Group("p", 0.02)),
        figures=(Figure("speed"),),
        template=TEMPLATE,
    )
    settings.update(changes)
    return Problem(**settings)


def speed(w_a, w_b, dvt_n, dvt_p):
    return 3.0 * w_a**0.5 * w_b**-1.2 * (1 - 4 * dvt_n) * (1 - 2 * dvt_p)


def simulate(deck, folder, expect=()):
    """Write the deck and a log as the runner does; fail where the deck says so."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    if "* fail" in deck:
        (folder / "run.log").write_text("Error: stand-in failure\n")
        raise SpiceError(f"ngspice reported 'Error: stand-in failure'; see {folder / 'run.log'}")
    values = {name: float(value) for name, value in VALUE.findall(deck)}
    figure = speed(**values)
    (folder / "run.log").write_text(f"speed = {figure!r}\n")
    return {"speed": figure}
