"""The RTL's loops closed around the model's plant, one reference period at a time, with the twin alongside.

With a dut (a cocotb handle on klavik_ctrl) the RTL drives the plant and the twin is compared with it at every
edge. Without one the twin drives the plant alone, which the unit tests use."""

import dataclasses
import math
import random

from model import controller
from model.controller import Controller, Outputs
from model.plant import Codes, Enables, Plant

PERIOD_NS = 10
PERIOD_PS = 10_000
FALL_PS = 5_000
# one fine unit in the scale of the integral and the equivalent
ONE = 1024

# Feedback pulses rise at these times in the half of the period that the plant gives, so none meets a clock edge.
FIRST_HALF_PS = (1500, 3000)
SECOND_HALF_PS = (6500, 8000)
PULSE_PS = 600
# an edge this close to a rising reference edge may be placed on it
ON_EDGE_S = 0.5e-9
# orders of fb and clk in the time step of a rising edge
ORDERS = ("fb_first", "together", "clk_first")
# lock may be flagged only with the phase inside this, and only in TRACK with the tracking gear
SETTLED_S = 50e-12
BYPASSED = (controller.BIAS, controller.OSC_START, controller.BAND_SEARCH, controller.WAKE_BIAS, controller.WAKE_OSC)


class ShiftedPlant(Plant):
    """The model's plant with every frequency scaled and offset, for references out of reach and beats."""

    def __init__(self, parameters, scale=1.0, offset_hz=0.0, **keywords):
        self.scale = scale
        self.offset_hz = offset_hz
        # with a code here, the tracking bank steps the wrong way from it
        self.mirror = None
        super().__init__(parameters, **keywords)

    def frequency_of(self, band, fine, prop, track):
        if self.mirror is not None:
            track = min(max(2 * self.mirror - track, 0), 32)
        return self.scale * super().frequency_of(band, fine, prop, track) + self.offset_hz


def thermometer(value, width):
    return value & (value + 1) == 0 and value < 1 << width


def decode(value):
    """Fields of out_vec, as counts of ones where the twin gives counts."""
    def field(low, width):
        return value >> low & ((1 << width) - 1)

    fine, prop, track = field(5, 64), field(69, 2), field(71, 32)
    outputs = Outputs(band=field(0, 5), fine=bin(fine).count("1"), prop=bin(prop).count("1"),
                      track=bin(track).count("1"), gear=field(103, 1), handoff=field(104, 1), lock=field(105, 1),
                      bias_en=field(106, 1), bias_bypass=field(152, 1), osc_en=field(107, 1), buf_en=field(108, 1),
                      div_rst_n=field(109, 1), div_preset=field(110, 4), state=field(147, 5), standby_pending=0,
                      failure=0)
    shapes = thermometer(fine, 64) and thermometer(prop, 2) and thermometer(track, 32)
    return outputs, field(114, 32), field(146, 1), shapes


@dataclasses.dataclass
class Record:
    outputs: list = dataclasses.field(default_factory=list)
    phase_s: list = dataclasses.field(default_factory=list)
    frequency_hz: list = dataclasses.field(default_factory=list)
    equivalent: list = dataclasses.field(default_factory=list)
    integral: list = dataclasses.field(default_factory=list)
    track_count: list = dataclasses.field(default_factory=list)
    early: list = dataclasses.field(default_factory=list)


class Loop:
    def __init__(self, parameters, dut=None, seed=1, temperature_c=None, noise=True, scale=1.0, offset_hz=0.0):
        self.dut = dut
        self.parameters = parameters
        temperature = parameters.temperature_c if temperature_c is None else temperature_c
        self.plant = ShiftedPlant(parameters, scale=scale, offset_hz=offset_hz, seed=seed, temperature_c=temperature,
                                  noise=noise)
        self.twin = Controller()
        self.record = Record()
        self.early = 0
        self.fb_edges = self.fb_first_half = 0
        # decisions forced by a case: a function of the loop giving 0, 1 or None for the next edge
        self.decide = None
        # feedback edges on the rising clock edge, in random orders
        self.orders = None
        self.on_edge = None
        self.carry = self.advanced = 0
        self.placed = dict.fromkeys(ORDERS, 0)
        self.rst_n = 0
        self.transfer = None
        self.mismatches = 0
        self.first_mismatch = None
        self.unsettled_locks = 0
        self.first_unsettled = None
        self.bad_standby = 0
        self.bad_bypass = 0
        self.first_bad_bypass = None
        self.bad_shapes = 0
        self.read_errors = 0
        self.last = self.twin.outputs()

    # driving the RTL

    def _in_vec(self, clk, fb):
        psel = penable = pwrite = address = data = 0
        if self.transfer is not None:
            address, data, write, phase = self.transfer
            psel, penable, pwrite = 1, int(phase == "access"), int(write)
        return (data << 15 | address << 7 | pwrite << 6 | penable << 5 | psel << 4 | fb << 3 | self.early << 2
                | self.rst_n << 1 | clk)

    async def _wait(self, nanoseconds):
        from cocotb.triggers import Timer
        await Timer(nanoseconds, unit="ns")

    async def _wait_ps(self, picoseconds):
        from cocotb.triggers import Timer
        await Timer(picoseconds, unit="ps")

    async def _rise(self):
        """The rising clock edge, with a feedback pulse in the same time step when one is placed on it.

        Verilator runs the flops of both edges in one evaluation when fb and clk rise in one write of in_vec, so
        the rising synchroniser takes the count from before the pulse, as when fb rises a delta cycle after clk.
        ReadWrite returns once the first write has been evaluated, which gives the delta cycle between the two."""
        from cocotb.triggers import ReadWrite
        order = self.on_edge
        if order == "fb_first":
            self.dut.in_vec.value = self._in_vec(0, 1)
            await ReadWrite()
            self.dut.in_vec.value = self._in_vec(1, 1)
        elif order == "clk_first":
            self.dut.in_vec.value = self._in_vec(1, 0)
            await ReadWrite()
            self.dut.in_vec.value = self._in_vec(1, 1)
        else:
            self.dut.in_vec.value = self._in_vec(1, int(order == "together"))
        if order is None:
            await self._wait_ps(1000)
        else:
            await self._wait_ps(500)
            self.dut.in_vec.value = self._in_vec(1, 0)
            await self._wait_ps(500)

    async def _pulses(self, first, second):
        """Feedback pulses in each half of the period and the falling clock edge, from 1 ns after the rising
        edge to the next one."""
        events = [(FALL_PS, 0, 0)]
        for start in FIRST_HALF_PS[:first] + SECOND_HALF_PS[:second]:
            clk = int(start < FALL_PS)
            events += [(start, clk, 1), (start + PULSE_PS, clk, 0)]
        now = 1000
        for time, clk, fb in sorted(events):
            await self._wait_ps(time - now)
            self.dut.in_vec.value = self._in_vec(clk, fb)
            now = time
        await self._wait_ps(PERIOD_PS - now)

    def edges_on_clock(self, seed):
        """From now on, feedback edges within ON_EDGE_S of a rising reference edge are placed on it, with fb
        before, with or after clk at random."""
        self.orders = random.Random(seed)

    def _place(self, sample):
        """Twin inputs for the next edge from the plant's period, and the pulse placed on the next rising edge."""
        first = max(sample.fb_first_half - self.advanced, 0)
        second = sample.fb_edges - sample.fb_first_half
        carried, self.carry, self.advanced, self.on_edge = self.carry, 0, 0, None
        counted = 0
        # the oscillator's own error, as the plant counts edges by it and not by the sampled phase
        error = self.plant.oscillator_error_s
        if self.orders is not None and math.isfinite(error) and abs(error) < ON_EDGE_S and (error >= 0 or second):
            # a late edge is the next period's first, an early one this period's last
            if error >= 0:
                self.advanced = 1
            else:
                second -= 1
            self.on_edge = self.orders.choice(ORDERS)
            self.placed[self.on_edge] += 1
            if self.on_edge == "fb_first":
                counted = 1
            else:
                self.carry = 1
        self.fb_edges = carried + first + second + counted
        self.fb_first_half = carried + first
        return first, second

    async def reset(self):
        """rst_n low over two edges and released between edges, so the twin's first step is the next edge."""
        self.rst_n = 0
        self.twin = Controller()
        self.fb_edges = self.fb_first_half = self.carry = self.advanced = 0
        self.on_edge = None
        if self.dut is not None:
            for _ in range(3):
                self.dut.in_vec.value = self._in_vec(1, 0)
                await self._wait(PERIOD_NS // 2)
                self.dut.in_vec.value = self._in_vec(0, 0)
                await self._wait(PERIOD_NS // 2)
            self.dut.in_vec.value = self._in_vec(1, 0)
            await self._wait(PERIOD_NS // 2)
        self.rst_n = 1
        if self.dut is not None:
            self.dut.in_vec.value = self._in_vec(0, 0)
            await self._wait(PERIOD_NS // 2)
        self.last = self.twin.outputs()

    def _expected(self, transfer, expected_read):
        """prdata and pslverr after the setup edge of this transfer."""
        address, _, write, _ = transfer
        mapped = self.twin.read(address) is not None if write else expected_read is not None
        return (0 if write or expected_read is None else expected_read), int(not mapped)

    # one reference period

    async def cycle(self):
        transfer = self.transfer
        expected_read = None
        if transfer is not None:
            address, data, write, phase = transfer
            if phase == "access" and write:
                self.twin.apb_write(address, data)
            if phase == "setup" and not write:
                expected_read = self.twin.read(address)

        if self.dut is not None:
            await self._rise()
        self.record.early.append(self.early)
        twin = self.twin.step(self.early, self.fb_edges, self.fb_first_half)
        outputs = twin
        if self.dut is not None:
            outputs, prdata, pslverr, shapes = decode(int(self.dut.out_vec.value))
            # pending and failure leave through STATUS only, so they are read inside the sequencer
            outputs.standby_pending = int(self.dut.control.standby_pending.value)
            outputs.failure = int(self.dut.control.failure.value)
            if outputs != twin:
                self.mismatches += 1
                if self.first_mismatch is None:
                    self.first_mismatch = (len(self.record.outputs), twin, outputs)
            if not shapes:
                self.bad_shapes += 1
            if transfer is not None and transfer[3] == "setup":
                if (prdata, pslverr) != self._expected(transfer, expected_read):
                    self.read_errors += 1
                self.last_read = (prdata, pslverr)
        elif transfer is not None and transfer[3] == "setup":
            self.last_read = self._expected(transfer, expected_read)

        # invariants
        if outputs.lock and (outputs.state != controller.TRACK or not outputs.gear
                             or not abs(self.plant.phase_error_s) <= SETTLED_S):
            self.unsettled_locks += 1
            if self.first_unsettled is None:
                self.first_unsettled = len(self.record.outputs)
        if outputs.state == controller.STANDBY and self.last.state != controller.STANDBY:
            if self.last.state != controller.TRACK or not self.last.gear:
                self.bad_standby += 1
        if outputs.bias_bypass != (outputs.state in BYPASSED):
            self.bad_bypass += 1
            if self.first_bad_bypass is None:
                self.first_bad_bypass = (len(self.record.outputs), controller.STATE_NAMES[outputs.state])
        self.last = outputs

        sample = self.plant.step(Codes(outputs.band, outputs.fine, outputs.prop, outputs.track),
                                 Enables(bool(outputs.bias_en), bool(outputs.osc_en), bool(outputs.buf_en),
                                         bool(outputs.div_rst_n), outputs.div_preset, bool(outputs.bias_bypass)))
        self.record.outputs.append(outputs)
        self.record.phase_s.append(sample.phase_error_s)
        self.record.frequency_hz.append(sample.frequency_hz)
        self.record.equivalent.append(self.twin.equivalent)
        self.record.integral.append(self.twin.integral)
        self.record.track_count.append(self.twin.track_count)

        # APB moves on one phase
        if transfer is not None:
            self.transfer = transfer[:3] + ("access",) if transfer[3] == "setup" else None

        self.early = sample.early
        if self.decide is not None:
            forced = self.decide(self)
            if forced is not None:
                self.early = forced
        first, second = self._place(sample)
        if self.dut is not None:
            await self._pulses(first, second)
        return outputs

    # register access, two cycles each

    async def write(self, address, data):
        self.transfer = (address, data, True, "setup")
        await self.cycle()
        await self.cycle()

    async def read(self, address):
        self.transfer = (address, 0, False, "setup")
        await self.cycle()
        await self.cycle()
        return self.last_read

    async def run(self, cycles, until=None):
        """Up to cycles periods; with until, stops after the first period for which it holds and returns its
        count, else None."""
        for count in range(1, cycles + 1):
            outputs = await self.cycle()
            if until is not None and until(outputs):
                return count
        return None

    # what the bench reads

    @property
    def now(self):
        return len(self.record.outputs)

    def outputs(self):
        return self.last

    def phase_s(self):
        return self.plant.phase_error_s

    def probe(self, *names):
        """An internal register of the RTL by its hierarchical names, or None with no dut or no such signal."""
        if self.dut is None:
            return None
        handle = self.dut
        try:
            for name in names:
                handle = getattr(handle, name)
            return int(handle.value)
        except (AttributeError, ValueError):
            return None

    def invariants(self):
        """(name, passed, detail) of the checks made at every edge."""
        checks = [("lock only in TRACK, tracking gear, phase within 50 ps", self.unsettled_locks == 0,
                   f"{self.unsettled_locks} cycles, first at {self.first_unsettled}"),
                  ("standby entered only from tracking gear", self.bad_standby == 0, f"{self.bad_standby} entries"),
                  ("bias bypass closed exactly in BIAS, OSC_START, BAND_SEARCH, WAKE_BIAS and WAKE_OSC",
                   self.bad_bypass == 0, f"{self.bad_bypass} cycles, first at {self.first_bad_bypass}")]
        if self.dut is not None:
            detail = "none"
            if self.first_mismatch is not None:
                index, twin, rtl = self.first_mismatch
                differs = {name: (getattr(twin, name), getattr(rtl, name)) for name in twin.__dataclass_fields__
                           if getattr(twin, name) != getattr(rtl, name)}
                detail = f"{self.mismatches} cycles, first at cycle {index}: twin, rtl {differs}"
            checks += [("RTL equals the twin at every edge", self.mismatches == 0, detail),
                       ("codes in thermometer form", self.bad_shapes == 0, f"{self.bad_shapes} cycles"),
                       ("read data equals the twin's", self.read_errors == 0, f"{self.read_errors} reads")]
        return checks


def true_equivalent(plant, band, fine, track):
    """Fine-code change, in 1/1024 fine unit, that cancels a step of the tracking bank from track to track + 1 with
    the integrator at fine (fine units, fractions allowed), from the plant's own tuning at prop one unit."""
    def frequency(code, tracking):
        low = min(int(math.floor(code)), 63)
        below = plant.frequency_of(band, low, 1, tracking)
        above = plant.frequency_of(band, low + 1, 1, tracking)
        return below + (code - low) * (above - below)

    wanted = frequency(fine, track)
    low, high = 0.0, 64.0
    if not frequency(low, track + 1) <= wanted <= frequency(high, track + 1):
        raise ValueError("the step of the tracking bank cannot be cancelled inside the fine bank")
    for _ in range(40):
        middle = (low + high) / 2
        if frequency(middle, track + 1) < wanted:
            low = middle
        else:
            high = middle
    return ONE * (fine - (low + high) / 2)
