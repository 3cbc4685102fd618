"""The controller twin closed around the plant, one reference period at a time."""

import copy
import dataclasses

from model import controller as twin
from model.plant import HALF, OSC_EN_INPUT, Plant


@dataclasses.dataclass
class Trace:
    """Per-period records of a run, one entry a reference period."""
    phase_s: list = dataclasses.field(default_factory=list)
    output_s: list = dataclasses.field(default_factory=list)
    reference_s: list = dataclasses.field(default_factory=list)
    lock: list = dataclasses.field(default_factory=list)
    state: list = dataclasses.field(default_factory=list)
    codes: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Watch:
    """Cycle slips and drops of the lock flag seen while watching."""
    slips: int = 0
    drops: int = 0
    first_slip: int = -1
    first_drop: int = -1


class Loop:
    """The twin and the plant of one corner. The twin steps at each reference edge with the plant's sample of
    the period that the edge ends, and the plant then runs the next period on the twin's outputs."""

    def __init__(self, parameters, seed=1, temperature_c=None, noise=True, **plant_options):
        temperature = parameters.temperature_c if temperature_c is None else temperature_c
        self.plant = Plant(parameters, seed=seed, temperature_c=temperature, noise=noise, **plant_options)
        self.controller = twin.Controller()
        self.outputs = self.controller.outputs()
        self.early = 0
        self.fb_edges = 0
        self.cycle = 0
        self.edges_total = 0
        self.slip_index = None

    def copy(self):
        return copy.deepcopy(self)

    def write(self, address, data):
        """An APB write, which takes effect at the next edge."""
        self.controller.apb_write(address, data)

    def run(self, cycles, trace=None, until=None, ramp_c_per_cycle=0.0, watch=None):
        """Run up to cycles periods and return the count run. With until(loop), stop after the first period for
        which it holds. The temperature moves by ramp_c_per_cycle every period. With a Watch, count every cycle
        slip (a change of the feedback edge nearest each reference edge, less its index) and every drop of the
        lock flag."""
        step, advance, plant = self.controller.step, self.plant.advance, self.plant
        early, fb_edges, outputs = self.early, self.fb_edges, self.outputs
        temperature = plant.temperature_c
        edges_total, cycle, slip_index = self.edges_total, self.cycle, self.slip_index
        locked = outputs.lock
        count = 0
        for count in range(1, cycles + 1):
            outputs = step(early, fb_edges)
            if ramp_c_per_cycle:
                temperature += ramp_c_per_cycle
                plant.temperature_c = temperature
            early, fb_edges, error = advance(outputs.band, outputs.fine, outputs.prop, outputs.track,
                                             outputs.bias_en and (outputs.osc_en or not OSC_EN_INPUT),
                                             outputs.div_rst_n, outputs.div_preset)
            cycle += 1
            edges_total += fb_edges
            if plant.started and plant.running:
                index = edges_total + (plant.remaining <= HALF) - cycle
                if watch is not None and slip_index is not None and index != slip_index:
                    watch.slips += 1
                    if watch.first_slip < 0:
                        watch.first_slip = cycle
                slip_index = index
            else:
                slip_index = None
            if watch is not None:
                if locked and not outputs.lock:
                    watch.drops += 1
                    if watch.first_drop < 0:
                        watch.first_drop = cycle
                locked = outputs.lock
            if trace is not None:
                trace.phase_s.append(error)
                trace.output_s.append(plant.oscillator_error_s)
                trace.reference_s.append(plant.reference_s)
                trace.lock.append(outputs.lock)
                trace.state.append(outputs.state)
                trace.codes.append((outputs.band, outputs.fine, outputs.prop, outputs.track))
            if until is not None:
                self.early, self.fb_edges, self.outputs = early, fb_edges, outputs
                self.edges_total, self.cycle, self.slip_index = edges_total, cycle, slip_index
                if until(self):
                    return count
        self.early, self.fb_edges, self.outputs = early, fb_edges, outputs
        self.edges_total, self.cycle, self.slip_index = edges_total, cycle, slip_index
        return count
