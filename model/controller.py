"""Bit-exact twin of rtl/klavik_ctrl.sv at the rising reference edges.

Each step() computes every next value from the registers as they were before the edge, in the order of the RTL's
combinational paths, and then commits them all, as the flops do."""

import dataclasses

FRACTION_BITS = 8
INTEGRAL_MAX = 64 << FRACTION_BITS
COUNT_MASK = 0xFFF

# sequencer states
OFF, BIAS, OSC_START, BAND_SEARCH, PRESET_SEARCH, ACQUIRE, MEASURE, TRACK = range(8)
STANDBY, WAKE_BIAS, WAKE_OSC, WAKE, FAILURE, HOLD = range(8, 14)
STATE_NAMES = ("OFF", "BIAS", "OSC_START", "BAND_SEARCH", "PRESET_SEARCH", "ACQUIRE", "MEASURE", "TRACK", "STANDBY",
               "WAKE_BIAS", "WAKE_OSC", "WAKE", "FAILURE", "HOLD")

# gears
ACQUISITION, TRACKING, WAKE_GEAR = 0, 1, 2

# register addresses
CTRL, PRESET, DIVIDER, GEAR, EQUIV, STATUS, CODES, TIMING = range(0x00, 0x20, 4)

# loop filter
KP_ACQUIRE, KI_ACQUIRE, KI_TRACK, KP_WAKE, KI_WAKE = 3, 24, 12, 16, 192
GEAR_SETTLE = 64
SHIFT_DWELL, WAKE_DWELL = 32, 16

# drift tracking
HANDOFF_ZONE, WAKE_ZONE = 8, 16
HANDOFF_HOLDOFF, WAKE_HOLDOFF = 64, 8
BLOCK = 64
TOLERANCE = BLOCK * 64

# band search
SETTLE, WINDOW, TARGET, REACH, TRIM_GAIN = 8, 512, 512, 4, 21

# lock detection
LOCK_SUM, LOSS_SUM, LOCK_CHANGES, SHIFT_CHANGES, SHIFT_SUM, RUN_LIMIT, LOSS_RUN = 8, 32, 16, 8, 4, 8, 32
LOCK_COUNT_ERROR, LOSS_COUNT_ERROR = 1, 1
WAKE_SHIFT_CHANGES, WAKE_SHIFT_SUM, WAKE_RUN, WAKE_CHANGES = 4, 4, 24, 4
SATURATION_CYCLES = 64


@dataclasses.dataclass
class Outputs:
    band: int
    fine: int
    prop: int
    track: int
    gear: int
    handoff: int
    lock: int
    bias_en: int
    osc_en: int
    buf_en: int
    div_rst_n: int
    div_preset: int
    state: int
    standby_pending: int
    failure: int


def clamp(value, low, high):
    return low if value < low else high if value > high else value


def ones(value):
    return bin(value).count("1")


def long_run(history, span, limit=RUN_LIMIT):
    """A run of more than limit equal decisions among the newest span of history (newest in bit 0)."""
    full = (1 << (limit + 1)) - 1
    for start in range(span - limit):
        piece = history >> start & full
        if piece in (0, full):
            return True
    return False


def choose_preset(rising, early):
    """A preset whose first rising edge came after the reference edge, next to one whose decision was early, else
    the lowest such preset, else None."""
    for preset in range(16):
        if rising[preset] and (early[(preset + 15) % 16] or early[(preset + 1) % 16]):
            return preset
    for preset in range(16):
        if rising[preset]:
            return preset
    return None


def effective_gear(automatic, override):
    return {1: ACQUISITION, 2: TRACKING, 3: WAKE_GEAR}.get(override, automatic)


class Controller:
    """klavik_ctrl at the reference edges, in the state right after rst_n."""

    def __init__(self):
        self.pending = []

        # regs
        self.enable = self.standby_request = self.manual = self.hold = 0
        self.preset_band, self.preset_fine, self.preset_track = 16, 32, 16
        self.divider_preset = 0
        self.gear_override = self.gain_override = self.kp_override = self.ki_override = 0
        self.equivalent = 2688
        self.bias_wait, self.oscillator_wait = 20, 10

        # feedback counter: edges since the divider's release, and the two synchroniser flops
        self.fb_edges_total = 0
        self.sync_first = self.sync_second = 0

        # sequencer
        self.state = OFF
        self.timer = 0
        self.trial = self.trial_step = 0
        self.rising = [0] * 16
        self.early_seen = [0] * 16
        self.first_late = self.final_release = 0
        self.settled = self.manual_run = self.researched = self.saturation_count = self.band_valid = 0
        self.measured = self.woken = 0
        self.bias_en = self.osc_en = self.buf_en = self.div_rst_n = 0
        self.div_preset = 0
        self.standby_pending = self.failure = 0

        # band search
        self.band = 16
        self.search_busy = self.counting = self.verifying = 0
        self.bit_index = 4
        self.search_timer = 0
        self.count_start = 0
        self.search_done = self.search_fail = 0
        self.trim_track = 16

        # loop filter
        self.integral = 32 << FRACTION_BITS
        self.residue = 0
        self.auto_gear = ACQUISITION
        self.gear_age = 0
        self.fine = 32
        self.prop = 0b01
        self.tracking = 0
        self.acquired = 0

        # drift tracking
        self.holdoff = 0
        self.block_phase = self.blocks = self.block_sum = 0
        self.newest = self.previous = self.reference = 0
        self.refine_start = 0
        self.refine_active = self.refine_up = 0
        self.measure_step = 0
        self.measure_up = 0
        self.first_change = 0
        self.measure_done = 0
        self.track_count = 16
        self.handoff = 0

        # lock detection
        self.history = 0
        self.filled = self.run_length = self.end_age = self.since_wake = 0
        self.lock_block_phase = self.lock_block_start = self.lock_block_count = 0
        self.lock_block_valid = 0
        self.lock_block_wait = 0
        self.lock = 0

    # register block

    def apb_write(self, address, data):
        """A write whose access phase ends at the next step()."""
        self.pending.append((int(address), int(data) & 0xFFFFFFFF))

    def read(self, address):
        """What prdata returns for an access whose setup phase ends at the next edge, or None (pslverr)."""
        values = {
            CTRL: self.hold << 3 | self.manual << 2 | self.standby_request << 1 | self.enable,
            PRESET: self.preset_track << 16 | self.preset_fine << 8 | self.preset_band,
            DIVIDER: self.divider_preset,
            GEAR: self.ki_override << 16 | self.kp_override << 8 | self.gain_override << 2 | self.gear_override,
            EQUIV: self.equivalent,
            STATUS: (self.band_valid << 9 | self.failure << 8 | self.standby_pending << 7 | self.tracking << 6
                     | self.lock << 5 | self.state),
            CODES: self.track_count << 24 | ones(self.prop) << 16 | self.fine << 8 | self.band,
            TIMING: self.oscillator_wait << 8 | self.bias_wait,
        }
        return values.get(address)

    def outputs(self):
        return Outputs(self.band, self.fine, ones(self.prop), self.track_count, self.tracking, self.handoff, self.lock,
                       self.bias_en, self.osc_en, self.buf_en, self.div_rst_n, self.div_preset, self.state,
                       self.standby_pending, self.failure)

    def step(self, early, fb_edges):
        early = 1 if early else 0
        if fb_edges not in (0, 1, 2):
            raise ValueError(f"fb_edges must be 0, 1 or 2, not {fb_edges}")

        # feedback counter, held in reset while the divider is
        if self.div_rst_n:
            self.fb_edges_total = (self.fb_edges_total + fb_edges) & COUNT_MASK
        else:
            self.fb_edges_total = 0
        fb_count = self.sync_second

        # gear in use and bank ends, from the registers
        gear = effective_gear(self.auto_gear, self.gear_override)
        saturated = ((self.integral == INTEGRAL_MAX and self.track_count == 32)
                     or (self.integral == 0 and self.track_count == 0))
        at_end = self.integral in (0, INTEGRAL_MAX) or self.track_count in (0, 32)

        sequence = self._sequencer(early, fb_count, gear, saturated)
        run = sequence["run"]
        search = self._band_search(sequence, fb_count)
        detect = self._lock_detect(early, run, gear, sequence["lock_enable"], at_end, saturated, fb_count)
        filtered = self._filter_gains(early, run, gear)
        drift = self._drift(early, run, gear, sequence, filtered, fb_count)
        loop = self._filter_update(early, run, gear, sequence, filtered, drift, detect)

        # commit every register, as at the clock edge
        self._commit_regs(sequence, drift)
        for name, value in {**search, **detect["registers"], **loop, **drift["registers"],
                            **sequence["registers"]}.items():
            setattr(self, name, value)
        self.sync_second = self.sync_first
        self.sync_first = self.fb_edges_total
        if not self.div_rst_n:
            self.fb_edges_total = 0
        return self.outputs()

    # sequencer

    def _sequencer(self, early, fb_count, gear, saturated):
        state = self.state
        running = state in (ACQUIRE, MEASURE, TRACK, WAKE, HOLD)
        run = int(running and self.settled and not self.hold)

        state_next = state
        timer_next = self.timer - 1 if self.timer else 0
        trial_next, trial_step_next = self.trial, self.trial_step
        first_late_next, final_release_next = self.first_late, self.final_release
        manual_run_next, researched_next, band_valid_next = self.manual_run, self.researched, self.band_valid
        measured_next = self.measured
        div_rst_n_next = self.div_rst_n
        search_start = load_band = load_fine = load_track = divider_update = 0
        load_band_value = self.preset_band if self.manual else 16
        load_fine_value = self.preset_fine if self.manual else 32
        load_track_value = self.preset_track if self.manual else 16
        rising_next, early_next = list(self.rising), list(self.early_seen)
        divider_found = choose_preset(rising_next, early_next) or 0

        if state == OFF:
            if self.enable:
                state_next, timer_next = BIAS, self.bias_wait
                load_band = load_fine = load_track = 1
                manual_run_next, researched_next, band_valid_next = self.manual, 0, self.manual
        elif state in (BIAS, WAKE_BIAS):
            if self.timer == 0:
                state_next = OSC_START if state == BIAS else WAKE_OSC
                timer_next = self.oscillator_wait
        elif state in (OSC_START, WAKE_OSC):
            if self.timer == 0:
                div_rst_n_next = 1
                if state == WAKE_OSC:
                    state_next = WAKE
                elif self.manual_run:
                    state_next = HOLD
                else:
                    state_next, search_start = BAND_SEARCH, 1
        elif state == BAND_SEARCH:
            if self.search_done:
                if self.search_fail:
                    state_next = FAILURE
                else:
                    state_next, band_valid_next = PRESET_SEARCH, 1
                    load_track, load_track_value = 1, self.trim_track
                    trial_next = trial_step_next = 0
                    final_release_next, div_rst_n_next = 0, 0
        elif state == PRESET_SEARCH:
            trial_step_next = (self.trial_step + 1) & 7
            if self.trial_step == 1:
                div_rst_n_next = 1
                if self.final_release:
                    state_next = ACQUIRE
            if self.trial_step == 3:
                first_late_next = 1 - early
            if self.trial_step == 4:
                trial_step_next, div_rst_n_next = 0, 0
                rising_next[self.trial] = int(fb_count == 0)
                early_next[self.trial] = 1 - self.first_late
                trial_next = (self.trial + 1) & 15
                if self.trial == 15:
                    choice = choose_preset(rising_next, early_next)
                    if choice is None:
                        state_next = FAILURE
                    else:
                        final_release_next = divider_update = 1
                        trial_next = divider_found = choice
        elif state == HOLD:
            if not self.hold and self.settled:
                state_next = ACQUIRE
        elif state == ACQUIRE:
            # a cold start measures the equivalent in acquisition gear once the acquisition window holds
            if not self.manual_run and not self.measured:
                if self.acquired:
                    state_next = MEASURE
            elif gear == TRACKING:
                state_next = TRACK
        elif state == MEASURE:
            if self.measure_done:
                state_next, measured_next = ACQUIRE, 1
        elif state == TRACK:
            if self.standby_request and gear == TRACKING:
                state_next = STANDBY
        elif state == WAKE:
            if gear == TRACKING:
                state_next = TRACK
        elif state == STANDBY:
            if not self.standby_request:
                state_next, timer_next = WAKE_BIAS, self.bias_wait

        # fine and tracking banks saturated together: one more band search, then failure
        if run and saturated and self.saturation_count == SATURATION_CYCLES - 1:
            if self.researched:
                state_next = FAILURE
            else:
                state_next, search_start, researched_next, band_valid_next = BAND_SEARCH, 1, 1, 0
                load_fine, load_fine_value, load_track, load_track_value = 1, 32, 1, 16

        if not self.enable:
            state_next = OFF
        if state_next in (OFF, BIAS, OSC_START, STANDBY, WAKE_BIAS, WAKE_OSC, FAILURE):
            div_rst_n_next = 0
        if state_next in (OFF, FAILURE):
            band_valid_next = 0
        if state_next in (OFF, BAND_SEARCH):
            measured_next = 0

        powered = state_next not in (OFF, STANDBY, FAILURE)
        oscillating = int(powered and state_next not in (BIAS, WAKE_BIAS))
        if state_next == PRESET_SEARCH:
            div_preset = trial_next
        elif state == PRESET_SEARCH:
            div_preset = self.trial
        else:
            div_preset = self.divider_preset
        registers = {
            "state": state_next, "timer": timer_next, "trial": trial_next, "trial_step": trial_step_next,
            "rising": rising_next, "early_seen": early_next, "first_late": first_late_next,
            "final_release": final_release_next, "manual_run": manual_run_next, "researched": researched_next,
            "band_valid": band_valid_next, "measured": measured_next,
            # the first lock window after a wake has limits of its own
            "woken": int(state == STANDBY or bool(self.woken and not self.lock
                                                  and state_next in (WAKE_BIAS, WAKE_OSC, WAKE, TRACK))),
            "settled": int(bool(self.div_rst_n and div_rst_n_next)),
            "saturation_count": ((self.saturation_count + 1) & (SATURATION_CYCLES - 1)
                                 if run and saturated and state_next == state else 0),
            "bias_en": int(powered), "osc_en": oscillating, "buf_en": oscillating, "div_rst_n": div_rst_n_next,
            "div_preset": div_preset,
            "standby_pending": int(bool(self.enable and self.standby_request and state_next not in (STANDBY, FAILURE))),
            "failure": int(state_next == FAILURE),
        }
        return {
            "run": run, "measure": int(state == MEASURE),
            # the loop starts in wake gear after a standby and after the preset search of a cold start
            "start_wake": int(state in (STANDBY, WAKE_BIAS, WAKE_OSC, WAKE)
                              or (not self.manual_run and state in (PRESET_SEARCH, ACQUIRE))),
            "hold_acquisition": int((state == ACQUIRE and not self.manual_run and not self.measured)
                                    or state == MEASURE),
            "lock_enable": int(state == TRACK and state_next == TRACK and gear == TRACKING),
            "search_start": search_start, "search_active": int(state == BAND_SEARCH),
            "load_band": load_band, "load_band_value": load_band_value, "load_fine": load_fine,
            "load_fine_value": load_fine_value, "load_track": load_track, "load_track_value": load_track_value,
            "divider_update": divider_update, "divider_found": divider_found, "registers": registers,
        }

    # band search

    def _band_search(self, sequence, fb_count):
        new = {"search_done": 0}
        count = (fb_count - self.count_start) & COUNT_MASK
        if sequence["search_start"]:
            new.update(band=16, bit_index=4, search_busy=1, counting=0, verifying=0, search_timer=SETTLE - 1,
                       search_fail=0)
        elif sequence["load_band"]:
            new["band"] = sequence["load_band_value"]
        elif not sequence["search_active"]:
            new["search_busy"] = 0
        elif self.search_busy:
            if self.search_timer:
                new["search_timer"] = self.search_timer - 1
            elif not self.counting:
                new.update(counting=1, search_timer=WINDOW - 1, count_start=fb_count)
            elif not self.verifying:
                # a trial band that runs fast loses its bit, and the next bit down is tried
                band = self.band
                if count >= TARGET:
                    band &= ~(1 << self.bit_index)
                if self.bit_index:
                    band |= 1 << (self.bit_index - 1)
                new.update(band=band, counting=0, search_timer=SETTLE - 1)
                if self.bit_index == 0:
                    new["verifying"] = 1
                else:
                    new["bit_index"] = self.bit_index - 1
            else:
                residual = clamp(count - TARGET, -16, 16)
                trim = 16 - ((residual * TRIM_GAIN + 8) >> 4)
                new.update(search_busy=0, search_done=1, trim_track=clamp(trim, 0, 32),
                           search_fail=int((self.band == 31 and count < TARGET - REACH)
                                           or (self.band == 0 and count > TARGET + REACH)))
        return new

    # lock detection

    def _lock_detect(self, early, run, gear, lock_enable, at_end, saturated, fb_count):
        history = ((self.history << 1) | early) & ((1 << 64) - 1) if run else 0
        filled = 0 if not run else min(self.filled + 1, 64)
        if not run:
            run_length = 0
        elif self.filled and early == (self.history & 1):
            run_length = min(self.run_length + 1, 63)
        else:
            run_length = 1
        end_age = 0 if not run or at_end else min(self.end_age + 1, 64)
        full = filled == 64

        # the lock window also needs 32 cycles away from the wake gains
        since_wake = 0 if not run or gear == WAKE_GEAR else min(self.since_wake + 1, 32)

        # gear-shift windows, the newest 16 decisions in wake gear and the newest 32 otherwise
        if self.auto_gear == WAKE_GEAR:
            changes16 = ones((history ^ (history >> 1)) & ((1 << 15) - 1))
            early16 = ones(history & 0xFFFF)
            shift_ok = int(bool(run and filled >= 16 and changes16 >= WAKE_SHIFT_CHANGES and not long_run(history, 16)
                                and 8 - WAKE_SHIFT_SUM // 2 <= early16 <= 8 + WAKE_SHIFT_SUM // 2))
            shift_late = 16 - 2 * early16
        else:
            changes32 = ones((history ^ (history >> 1)) & ((1 << 31) - 1))
            early32 = ones(history & 0xFFFFFFFF)
            shift_ok = int(bool(run and filled >= 32 and changes32 >= SHIFT_CHANGES and not long_run(history, 32)
                                and 16 - SHIFT_SUM // 2 <= early32 <= 16 + SHIFT_SUM // 2))
            shift_late = 32 - 2 * early32

        early64 = ones(history)
        changes64 = ones((history ^ (history >> 1)) & ((1 << 63) - 1))
        count_error = self.lock_block_count - 64
        run_limit, least_changes = (WAKE_RUN, WAKE_CHANGES) if self.woken else (RUN_LIMIT, LOCK_CHANGES)
        window = (full and 32 - LOCK_SUM // 2 <= early64 <= 32 + LOCK_SUM // 2 and changes64 >= least_changes
                  and not long_run(history, 64, run_limit) and end_age == 64 and since_wake == 32
                  and self.lock_block_valid and abs(count_error) <= LOCK_COUNT_ERROR)
        loss = int(bool(run and (saturated or (self.lock_block_valid and abs(count_error) > LOSS_COUNT_ERROR)
                                 or run_length > LOSS_RUN
                                 or (full and not 32 - LOSS_SUM // 2 <= early64 <= 32 + LOSS_SUM // 2))))
        lock = int(bool(run and lock_enable and (not loss if self.lock else window)))

        registers = {"history": history & ((1 << 63) - 1), "filled": filled, "run_length": run_length,
                     "end_age": end_age, "since_wake": since_wake, "lock": lock}
        # the first block starts two cycles after the loop, as the synchroniser shows the count two cycles late
        if not run:
            registers.update(lock_block_phase=0, lock_block_wait=2, lock_block_start=fb_count, lock_block_valid=0)
        elif self.lock_block_wait:
            registers.update(lock_block_wait=self.lock_block_wait - 1, lock_block_start=fb_count)
        else:
            registers["lock_block_phase"] = (self.lock_block_phase + 1) & 63
            if self.lock_block_phase == 63:
                registers.update(lock_block_start=fb_count, lock_block_valid=1,
                                 lock_block_count=(fb_count - self.lock_block_start) & COUNT_MASK)
        return {"shift_ok": shift_ok, "shift_late": shift_late, "loss": loss, "registers": registers}

    # loop filter

    def _filter_gains(self, early, run, gear):
        if self.gain_override:
            kp, ki = self.kp_override, self.ki_override
        else:
            kp = KP_WAKE if gear == WAKE_GEAR else KP_ACQUIRE
            ki = KI_TRACK if gear == TRACKING else KI_WAKE if gear == WAKE_GEAR else KI_ACQUIRE
        stepped = self.integral if not run else self.integral - ki if early else self.integral + ki
        return {"kp": kp, "stepped": stepped, "stepped_whole": stepped >> FRACTION_BITS}

    def _filter_update(self, early, run, gear, sequence, filtered, drift, detect):
        # a shift once the window holds after a dwell in the gear, held back in acquisition for the measurement
        dwell = WAKE_DWELL if self.auto_gear == WAKE_GEAR else SHIFT_DWELL
        shift = bool(run and self.auto_gear != TRACKING and detect["shift_ok"] and self.gear_age >= dwell)
        held = shift and self.auto_gear == ACQUISITION and bool(sequence["hold_acquisition"])

        # at an automatic shift the integrator takes the mean code applied over the shift window
        correction = 0
        if shift and not held and self.gear_override == 0:
            correction = filtered["kp"] * detect["shift_late"] * (16 if self.auto_gear == WAKE_GEAR else 8)

        if sequence["load_fine"]:
            integral = min(sequence["load_fine_value"], 64) << FRACTION_BITS
        elif not run:
            integral = self.integral
        else:
            integral = clamp(filtered["stepped"] + drift["offset"] + correction, 0, INTEGRAL_MAX)

        # first-order sigma-delta on the fraction
        dither = self.residue + (integral & 0xFF) if run else 0
        base = (integral >> FRACTION_BITS) + (dither >> FRACTION_BITS)
        proportional = 0 if not run or gear == TRACKING else -filtered["kp"] if early else filtered["kp"]
        fine = clamp(base + proportional, 0, 64)

        # gear rule: wake, then acquisition, then tracking, and back to acquisition on a loss of lock
        if not run:
            auto_gear = WAKE_GEAR if sequence["start_wake"] else ACQUISITION
        elif self.auto_gear == TRACKING:
            auto_gear = ACQUISITION if detect["loss"] and (self.lock or self.gear_age == GEAR_SETTLE) else TRACKING
        elif shift and not held:
            auto_gear = TRACKING if self.auto_gear == ACQUISITION else ACQUISITION
        else:
            auto_gear = self.auto_gear
        gear_age = 0 if not run or auto_gear != self.auto_gear else min(self.gear_age + 1, GEAR_SETTLE)

        return {"integral": integral, "residue": dither & 0xFF, "auto_gear": auto_gear, "gear_age": gear_age,
                "acquired": int(held),
                "fine": fine, "prop": (0b00 if early else 0b11) if run and gear == TRACKING else 0b01,
                "tracking": int(effective_gear(auto_gear, self.gear_override) == TRACKING)}

    # drift tracking

    def _drift(self, early, run, gear, sequence, filtered, fb_count):
        measure = sequence["measure"]
        whole = filtered["stepped_whole"]
        wake_gains = gear == WAKE_GEAR
        zone = WAKE_ZONE if wake_gains else HANDOFF_ZONE
        automatic_ok = run and not measure and self.holdoff == 0
        up_auto = bool(automatic_ok and whole >= 64 - zone and self.track_count < 32)
        down_auto = bool(automatic_ok and not up_auto and whole < zone and self.track_count > 0)

        block_end = bool(run and self.block_phase == BLOCK - 1)
        block_total = self.block_sum + self.integral
        pair_total = self.newest + block_total

        first_up = self.track_count == 0 or (self.track_count < 32 and self.integral >> FRACTION_BITS >= 32)
        measure_first = bool(measure and self.measure_step == 1 and block_end and self.blocks == 2)
        measure_second = bool(measure and self.measure_step == 2 and block_end and self.blocks == 2)
        measure_finish = bool(measure and self.measure_step == 3 and block_end and self.blocks == 2)

        up = up_auto or (measure_first and first_up) or (measure_second and not self.measure_up)
        down = down_auto or (measure_first and not first_up) or (measure_second and self.measure_up)
        handoff = up or down

        # change of the settled integrator across a step, positive for a step of the expected sign
        change_up = (self.measure_up ^ measure_finish) if measure else self.refine_up
        change = self.reference - pair_total if change_up else pair_total - self.reference

        # the first measuring step's change sizes the step back, and the mean of both is written at the end
        first_estimate = clamp((change + BLOCK) >> 7, 0, 0xFFFF)
        measured = (self.first_change + change + 2 * BLOCK) >> 8
        size = first_estimate if measure_second else self.equivalent
        offset = -size if up else size if down else 0
        if sequence["load_track"]:
            track_count = min(sequence["load_track_value"], 32)
        else:
            track_count = self.track_count + 1 if up else self.track_count - 1 if down else self.track_count

        settled_before = self.blocks >= 2 and abs(self.newest - self.previous) <= TOLERANCE
        settled_after = abs(block_total - self.newest) <= TOLERANCE
        refine_finish = bool(self.refine_active and not measure and block_end and self.blocks == 2)
        refine_ok = refine_finish and settled_after and ((fb_count - self.refine_start) & COUNT_MASK) == 3 * BLOCK
        refined = self.equivalent + ((change - 2 * BLOCK * self.equivalent + 2 * BLOCK) >> 8)

        update = measure_second or measure_finish or refine_ok
        if measure_finish:
            found = clamp(measured, 0, 0xFFFF)
        elif measure_second:
            found = first_estimate
        else:
            found = clamp(refined, 0, 0xFFFF)

        new = {"track_count": track_count, "handoff": int(handoff), "measure_done": 0}
        if not run:
            new["holdoff"] = 0
        elif handoff:
            new["holdoff"] = (WAKE_HOLDOFF if wake_gains else HANDOFF_HOLDOFF) - 1
        else:
            new["holdoff"] = self.holdoff - 1 if self.holdoff else 0

        # blocks restart with the loop and at every step of the tracking bank
        if not run or handoff or (measure and self.measure_step == 0):
            new.update(block_phase=0, block_sum=0, blocks=0)
        else:
            new["block_phase"] = (self.block_phase + 1) & (BLOCK - 1)
            if block_end:
                new.update(previous=self.newest, newest=block_total, block_sum=0, blocks=min(self.blocks + 1, 7))
            else:
                new["block_sum"] = block_total

        # refinement after an automatic hand-off
        if not run or measure:
            new["refine_active"] = 0
        elif up_auto or down_auto:
            new.update(refine_active=int(settled_before), refine_up=int(up_auto),
                       reference=self.newest + self.previous, refine_start=fb_count)
        elif refine_finish:
            new["refine_active"] = 0

        # measurement steps
        if not run or not measure:
            new["measure_step"] = 0
        elif self.measure_step == 0:
            new["measure_step"] = 1
        elif self.measure_step == 1 and measure_first:
            new.update(measure_step=2, measure_up=int(first_up), reference=pair_total)
        elif self.measure_step == 2 and measure_second:
            new.update(measure_step=3, first_change=change, reference=pair_total)
        elif self.measure_step == 3 and measure_finish:
            new.update(measure_step=4, measure_done=1)

        return {"offset": offset, "equivalent_update": update, "equivalent_found": found, "registers": new}

    # register block, written after every other block has read it

    def _commit_regs(self, sequence, drift):
        writes = self.pending
        self.pending = []
        divider_written = equivalent_written = False
        for address, data in writes:
            if address == CTRL:
                self.enable, self.standby_request = data & 1, data >> 1 & 1
                self.manual, self.hold = data >> 2 & 1, data >> 3 & 1
            elif address == PRESET:
                self.preset_band, self.preset_fine, self.preset_track = data & 0x1F, data >> 8 & 0x7F, data >> 16 & 0x3F
            elif address == DIVIDER:
                self.divider_preset, divider_written = data & 0xF, True
            elif address == GEAR:
                self.gear_override, self.gain_override = data & 3, data >> 2 & 1
                self.kp_override, self.ki_override = data >> 8 & 0x1F, data >> 16 & 0xFF
            elif address == EQUIV:
                self.equivalent, equivalent_written = data & 0xFFFF, True
            elif address == TIMING:
                self.bias_wait, self.oscillator_wait = data & 0xFF, data >> 8 & 0xFF
        if sequence["divider_update"] and not divider_written:
            self.divider_preset = sequence["divider_found"]
        if drift["equivalent_update"] and not equivalent_written:
            self.equivalent = drift["equivalent_found"]
