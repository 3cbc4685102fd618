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
    """Cycle slips and drops of the lock flag seen while watching, with the cycle and temperature of the first."""
    slips: int = 0
    drops: int = 0
    first_slip: int = -1
    first_drop: int = -1
    first_slip_c: float = None
    first_drop_c: float = None


class Loop:
    """The twin and the plant of one corner. The twin steps at each reference edge with the plant's sample of
    the period that the edge ends, and the plant then runs the next period on the twin's outputs."""

    def __init__(self, parameters, seed=1, temperature_c=None, noise=True, **plant_options):
        temperature = parameters.temperature_c if temperature_c is None else temperature_c
        self.plant = Plant(parameters, seed=seed, temperature_c=temperature, noise=noise, **plant_options)
        self.controller = twin.Controller()
        # the plant reads the tail filter's bypass switch only where its start record says when the bench opened it
        self.switched = self.plant.start.opening is not None
        self.outputs = self.controller.outputs()
        self.early = 0
        self.fb_edges = self.fb_first_half = 0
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
        controller, plant = self.controller, self.plant
        edge, advance = controller.edge, plant.advance
        early, fb_edges, first_half = self.early, self.fb_edges, self.fb_first_half
        temperature = plant.temperature_c
        edges_total, cycle, slip_index = self.edges_total, self.cycle, self.slip_index
        locked = self.outputs.lock
        switched = self.switched
        bypass = 0
        if trace is not None:
            records = (trace.phase_s.append, trace.output_s.append, trace.reference_s.append, trace.lock.append,
                       trace.state.append, trace.codes.append)
        count = 0
        for count in range(1, cycles + 1):
            # the twin's output registers, which the analog sees until the next edge
            edge(early, fb_edges, first_half)
            band, fine, track = controller.band, controller.fine, controller.track
            prop, lock = controller.prop.bit_count(), controller.lock
            if ramp_c_per_cycle:
                temperature += ramp_c_per_cycle
                plant.temperature_c = temperature
            if switched:
                bypass = controller.bias_bypass
            early, fb_edges, error = advance(band, fine, prop, track,
                                             controller.bias_en and (controller.osc_en or not OSC_EN_INPUT),
                                             controller.div_rst_n, controller.div_preset, bypass)
            first_half = plant.first_half
            cycle += 1
            edges_total += fb_edges

            # slips and lock drops
            if plant.started and plant.running:
                index = edges_total + (plant.remaining <= HALF) - cycle
                if watch is not None and slip_index is not None and index != slip_index:
                    watch.slips += 1
                    if watch.first_slip < 0:
                        watch.first_slip, watch.first_slip_c = cycle, plant.temperature_c
                slip_index = index
            else:
                slip_index = None
            if watch is not None:
                if locked and not lock:
                    watch.drops += 1
                    if watch.first_drop < 0:
                        watch.first_drop, watch.first_drop_c = cycle, plant.temperature_c
                locked = lock

            if trace is not None:
                phase, output, reference, locks, states, codes = records
                phase(error)
                output(plant.oscillator_error_s)
                reference(plant.reference_s)
                locks(lock)
                states(controller.state)
                codes((band, fine, prop, track))
            if until is not None:
                self.early, self.fb_edges, self.outputs = early, fb_edges, controller.outputs()
                self.fb_first_half = first_half
                self.edges_total, self.cycle, self.slip_index = edges_total, cycle, slip_index
                if until(self):
                    return count
        self.early, self.fb_edges, self.outputs = early, fb_edges, controller.outputs()
        self.fb_first_half = first_half
        self.edges_total, self.cycle, self.slip_index = edges_total, cycle, slip_index
        return count
