"""Log lines and figures as the benches print them for signoff."""

import math

from benches.simulate import SimulationError


def say(text):
    print(f"log: {text}", flush=True)


def show(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.6g}", flush=True)
