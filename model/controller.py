"""Bit-exact twin of rtl/klavik_ctrl.sv at the rising reference edges.

Each edge computes every next value from the registers as they were before the edge, in the order of the RTL's
combinational paths, and then commits them, as the flops do. A register that no later block reads in the same
edge is written back as soon as its own block has used it."""

import dataclasses

FRACTION_BITS = 10
ONE = 1 << FRACTION_BITS
FRACTION_MASK = ONE - 1
INTEGRAL_MAX = 64 << FRACTION_BITS
COUNT_MASK = 0xFFF

# sequencer states
OFF, BIAS, OSC_START, BAND_SEARCH, PRESET_SEARCH, ACQUIRE, MEASURE, TRACK = range(8)
STANDBY, WAKE_BIAS, WAKE_OSC, WAKE, FAILURE, HOLD = range(8, 14)
STATE_NAMES = ("OFF", "BIAS", "OSC_START", "BAND_SEARCH", "PRESET_SEARCH", "ACQUIRE", "MEASURE", "TRACK", "STANDBY",
               "WAKE_BIAS", "WAKE_OSC", "WAKE", "FAILURE", "HOLD")
LOOP_STATES = (ACQUIRE, MEASURE, TRACK, WAKE, HOLD)
DIVIDER_HELD = (OFF, BIAS, OSC_START, STANDBY, WAKE_BIAS, WAKE_OSC, FAILURE)
BYPASS_STATES = (BIAS, OSC_START, BAND_SEARCH, WAKE_BIAS, WAKE_OSC)
WAKE_STATES = (STANDBY, WAKE_BIAS, WAKE_OSC, WAKE)
WOKEN_STATES = (WAKE_BIAS, WAKE_OSC, WAKE, TRACK)

# bank ends
INTEGRAL_ENDS, TRACK_ENDS = (0, INTEGRAL_MAX), (0, 32)

# gears
ACQUISITION, TRACKING, WAKE_GEAR = 0, 1, 2
OVERRIDE_GEARS = (None, ACQUISITION, TRACKING, WAKE_GEAR)

# register addresses
CTRL, PRESET, DIVIDER, GEAR, EQUIV, STATUS, CODES, TIMING = range(0x00, 0x20, 4)

# loop filter
KP_ACQUIRE, KI_ACQUIRE, KI_TRACK, KP_WAKE, KI_WAKE = 3, 96, 3, 16, 576
# tracking gear: prop swings one unit, and KP_TRACK/1024 of a fine unit rides on the sigma-delta's input
PROP_EARLY, PROP_LATE = 0b01, 0b11
KP_TRACK = 72
# A run of one sign longer than RUN_BOOST takes the acquisition integral step in tracking gear. At the sign change
# that ends it the integrator gives back the boosted steps taken after the phase turned: for a phase that grows for
# BOOST_LEAD decisions and then bends back under a steady ramp of T steps, the turn comes T^2 / (2 (T + BOOST_LEAD))
# steps into the ramp. BOOST_LEAD is the run before the boost plus three edges of decision latency.
RUN_BOOST = 8
BOOST_LEAD = RUN_BOOST + 3
BOOST_COUNT_MAX = 63
GIVEBACK = tuple(KI_ACQUIRE * steps * (steps + 2 * BOOST_LEAD) // (2 * (steps + BOOST_LEAD))
                 for steps in range(BOOST_COUNT_MAX + 1))
GEAR_SETTLE = 64
SHIFT_DWELL, WAKE_DWELL = 32, 16
# cycles of tracking gear before the lock window is judged
SHIFT_AGE = 12

# drift tracking
HANDOFF_ZONE, WAKE_ZONE = 8, 16
HANDOFF_HOLDOFF, WAKE_HOLDOFF = 64, 8
BLOCK = 64
TOLERANCE = BLOCK * ONE // 4

# band search
SETTLE, WINDOW, TARGET, REACH, TRIM_GAIN = 8, 512, 512, 4, 21

# lock detection
LOCK_SUM, LOSS_SUM, LOCK_CHANGES, SHIFT_CHANGES, SHIFT_SUM, RUN_LIMIT, LOSS_RUN = 8, 48, 16, 8, 4, 8, 32
LOCK_COUNT_ERROR, LOSS_COUNT_ERROR = 1, 1
WAKE_SHIFT_CHANGES, WAKE_SHIFT_SUM, WAKE_RUN, WAKE_CHANGES = 4, 4, 24, 4
SATURATION_CYCLES = 64
LOCK_LOW, LOCK_HIGH = 32 - LOCK_SUM // 2, 32 + LOCK_SUM // 2
LOSS_LOW, LOSS_HIGH = 32 - LOSS_SUM // 2, 32 + LOSS_SUM // 2
SHIFT_LOW, SHIFT_HIGH = 16 - SHIFT_SUM // 2, 16 + SHIFT_SUM // 2
WAKE_SHIFT_LOW, WAKE_SHIFT_HIGH = 8 - WAKE_SHIFT_SUM // 2, 8 + WAKE_SHIFT_SUM // 2
HISTORY_MASK = (1 << 64) - 1
HISTORY_KEPT = (1 << 63) - 1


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
    bias_bypass: int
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
    return value.bit_count()


def long_run(history, span, limit=RUN_LIMIT):
    """A run of more than limit equal decisions among the newest span of history (newest in bit 0)."""
    # such a run is limit equal neighbours in a row, found by doubling the length of the rows of equal bits
    equal = ~(history ^ history >> 1) & ((1 << (span - 1)) - 1)
    length = 1
    while length < limit:
        shift = min(length, limit - length)
        equal &= equal >> shift
        length += shift
    return equal != 0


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
    return OVERRIDE_GEARS[override] if override else automatic


class Controller:
    """klavik_ctrl at the reference edges, in the state right after rst_n."""

    def __init__(self):
        self.pending = []

        # regs
        self.enable = self.standby_request = self.manual = self.hold = 0
        self.preset_band, self.preset_fine, self.preset_track = 16, 32, 16
        self.divider_preset = 0
        self.gear_override = self.gain_override = self.kp_override = self.ki_override = 0
        self.equivalent = 10752
        self.bias_wait, self.oscillator_wait = 20, 10

        # feedback counter: edges since the divider's release, the two rising-edge synchroniser flops and the
        # falling-edge one's second flop
        self.fb_edges_total = 0
        self.sync_first = self.sync_second = 0
        self.fall_second = 0

        # sequencer
        self.state = OFF
        self.timer = 0
        self.trial = self.trial_step = 0
        self.rising = [0] * 16
        self.early_seen = [0] * 16
        self.first_late = self.final_release = 0
        self.settled = self.manual_run = self.researched = self.saturation_count = self.band_valid = 0
        self.measured = self.woken = 0
        self.bias_en = self.bias_bypass = self.osc_en = self.buf_en = self.div_rst_n = 0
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
        self.adjustment = 0
        self.shift_pending = 0
        self.boosted = 0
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
        self.measure_done = self.measure_fail = 0
        self.track_count = self.track = 16
        self.pending_up = self.pending_down = self.applied = 0
        self.handoff = 0
        self.done = self.end_blocks = self.pair_total = self.ended_total = self.ended_before = self.count_end = 0

        # lock detection
        self.history = 0
        self.filled = self.run_length = self.end_age = self.since_shift = 0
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
        return Outputs(self.band, self.fine, ones(self.prop), self.track, self.tracking, self.handoff, self.lock,
                       self.bias_en, self.bias_bypass, self.osc_en, self.buf_en, self.div_rst_n, self.div_preset,
                       self.state, self.standby_pending, self.failure)

    def step(self, early, fb_edges, fb_first_half=None):
        self.edge(early, fb_edges, fb_first_half)
        return self.outputs()

    def edge(self, early, fb_edges, fb_first_half=None):
        """step() without building the outputs, for loops that read the output registers directly. fb_edges counts
        the feedback edges of the period that this edge ends, and fb_first_half those of them that came before the
        falling reference edge (all of them when None)."""
        early = 1 if early else 0
        if fb_edges not in (0, 1, 2):
            raise ValueError(f"fb_edges must be 0, 1 or 2, not {fb_edges}")
        first_half = fb_edges if fb_first_half is None else fb_first_half
        if not 0 <= first_half <= fb_edges:
            raise ValueError(f"fb_first_half must lie in 0 to {fb_edges}, not {fb_first_half}")

        # feedback counter, held in reset while the divider is, and its two synchronisers
        div_rst_n = self.div_rst_n
        fb_total = (self.fb_edges_total + fb_edges) & COUNT_MASK if div_rst_n else 0
        fall_sample = (self.fb_edges_total + first_half) & COUNT_MASK if div_rst_n else 0
        fb_count, fb_fall = self.sync_second, self.fall_second

        # gear in use and bank ends, from the registers
        auto_gear, gear_override = self.auto_gear, self.gear_override
        gear = OVERRIDE_GEARS[gear_override] if gear_override else auto_gear
        integral, track_count = self.integral, self.track_count
        at_end = integral in INTEGRAL_ENDS or track_count in TRACK_ENDS
        saturated = at_end and (integral == INTEGRAL_MAX and track_count == 32 or integral == 0 and track_count == 0)
        lock = self.lock

        # sequencer
        state = self.state
        run = state in LOOP_STATES and self.settled and not self.hold
        enable, standby_request = self.enable, self.standby_request
        manual_run, measured = self.manual_run, self.measured
        state_next = state
        timer = self.timer
        timer_next = timer - 1 if timer else 0
        div_rst_n_next = div_rst_n
        search_start = load_band = load_fine = load_track = divider_update = 0

        if state == TRACK:
            if standby_request and gear == TRACKING:
                state_next = STANDBY
        elif state == ACQUIRE:
            # a cold start measures the equivalent in acquisition gear once the acquisition window holds
            if not manual_run and not measured:
                if self.acquired:
                    state_next = MEASURE
            elif gear == TRACKING:
                state_next = TRACK
        elif state == MEASURE:
            if self.measure_fail:
                state_next = FAILURE
            elif self.measure_done:
                state_next, self.measured = ACQUIRE, 1
        elif state == WAKE:
            if gear == TRACKING:
                state_next = TRACK
        elif state == HOLD:
            if not self.hold and self.settled:
                state_next = ACQUIRE
        elif state == STANDBY:
            if not standby_request:
                state_next, timer_next = WAKE_BIAS, self.bias_wait
        elif state == OFF:
            if enable:
                state_next, timer_next = BIAS, self.bias_wait
                load_band = load_fine = load_track = 1
                manual = self.manual
                load_band_value = self.preset_band if manual else 16
                load_fine_value = self.preset_fine if manual else 32
                load_track_value = self.preset_track if manual else 16
                self.manual_run, self.researched, self.band_valid = manual, 0, manual
        elif state == BIAS or state == WAKE_BIAS:
            if timer == 0:
                state_next = OSC_START if state == BIAS else WAKE_OSC
                timer_next = self.oscillator_wait
        elif state == OSC_START or state == WAKE_OSC:
            if timer == 0:
                div_rst_n_next = 1
                if state == WAKE_OSC:
                    state_next = WAKE
                elif manual_run:
                    state_next = HOLD
                else:
                    state_next, search_start = BAND_SEARCH, 1
        elif state == BAND_SEARCH:
            if self.search_done:
                if self.search_fail:
                    state_next = FAILURE
                else:
                    state_next, self.band_valid = PRESET_SEARCH, 1
                    load_track, load_track_value = 1, self.trim_track
                    trial_next = self.trial = self.trial_step = 0
                    self.final_release = div_rst_n_next = 0
        elif state == PRESET_SEARCH:
            trial, trial_step = self.trial, self.trial_step
            trial_next, trial_step_next = trial, (trial_step + 1) & 7
            if trial_step == 1:
                div_rst_n_next = 1
                if self.final_release:
                    state_next = ACQUIRE
            elif trial_step == 3:
                self.first_late = 1 - early
            elif trial_step == 4:
                trial_step_next, div_rst_n_next = 0, 0
                rising, early_seen = list(self.rising), list(self.early_seen)
                rising[trial] = int(fb_count == 0)
                early_seen[trial] = 1 - self.first_late
                self.rising, self.early_seen = rising, early_seen
                trial_next = (trial + 1) & 15
                if trial == 15:
                    choice = choose_preset(rising, early_seen)
                    if choice is None:
                        state_next = FAILURE
                    else:
                        self.final_release = divider_update = 1
                        trial_next = divider_found = choice
            self.trial, self.trial_step = trial_next, trial_step_next

        # fine and tracking banks saturated together: one more band search, then failure
        saturation_count = self.saturation_count
        if run and saturated and saturation_count == SATURATION_CYCLES - 1:
            if self.researched:
                state_next = FAILURE
            else:
                state_next, search_start, self.band_valid, self.researched = BAND_SEARCH, 1, 0, 1
                load_fine, load_fine_value, load_track, load_track_value = 1, 32, 1, 16
        if not enable:
            state_next = OFF

        # registers decoded from the next state are written only when the state changes, since a state that is
        # kept already holds its decode, with div_rst_n low where the divider is held, as after reset
        if state_next != state:
            if state_next in DIVIDER_HELD:
                div_rst_n_next = 0
            if state_next == OFF or state_next == FAILURE:
                self.band_valid = 0
            if state_next == OFF or state_next == BAND_SEARCH:
                self.measured = 0
            powered = state_next != OFF and state_next != STANDBY and state_next != FAILURE
            self.state, self.bias_en, self.failure = state_next, int(powered), int(state_next == FAILURE)
            self.bias_bypass = int(state_next in BYPASS_STATES)
            self.osc_en = self.buf_en = int(powered and state_next != BIAS and state_next != WAKE_BIAS)
        if state_next == PRESET_SEARCH:
            div_preset = trial_next
        elif state == PRESET_SEARCH:
            div_preset = trial
        else:
            div_preset = self.divider_preset
        measure = state == MEASURE
        lock_enable = state == TRACK and state_next == TRACK and gear == TRACKING
        equivalent_update = False

        # band search
        self.search_done = 0
        if search_start:
            self.band, self.bit_index, self.search_busy, self.counting, self.verifying = 16, 4, 1, 0, 0
            self.search_timer, self.search_fail = SETTLE - 1, 0
        elif load_band:
            self.band = load_band_value
        elif state != BAND_SEARCH:
            self.search_busy = 0
        elif self.search_busy:
            if self.search_timer:
                self.search_timer -= 1
            elif not self.counting:
                self.counting, self.search_timer, self.count_start = 1, WINDOW - 1, fb_count
            elif not self.verifying:
                # a trial band that runs fast loses its bit, and the next bit down is tried
                band, bit_index = self.band, self.bit_index
                if (fb_count - self.count_start) & COUNT_MASK >= TARGET:
                    band &= ~(1 << bit_index)
                if bit_index:
                    band |= 1 << (bit_index - 1)
                self.band, self.counting, self.search_timer = band, 0, SETTLE - 1
                if bit_index == 0:
                    self.verifying = 1
                else:
                    self.bit_index = bit_index - 1
            else:
                count = (fb_count - self.count_start) & COUNT_MASK
                residual = clamp(count - TARGET, -16, 16)
                trim = 16 - ((residual * TRIM_GAIN + 8) >> 4)
                self.search_busy, self.search_done, self.trim_track = 0, 1, clamp(trim, 0, 32)
                self.search_fail = int((self.band == 31 and count < TARGET - REACH)
                                       or (self.band == 0 and count > TARGET + REACH))

        if run:
            # decision history, newest in bit 0
            history_before, filled = self.history, self.filled
            history = (history_before << 1 | early) & HISTORY_MASK
            same = filled and early == history_before & 1
            # a decision that makes a run of one sign longer than RUN_BOOST
            boost = same and self.run_length >= RUN_BOOST
            if same:
                run_length = self.run_length
                run_length = run_length + 1 if run_length < 63 else 63
            else:
                run_length = 1
            filled = filled + 1 if filled < 64 else 64
            full = filled == 64
            if at_end:
                end_age = 0
            else:
                end_age = self.end_age
                end_age = end_age + 1 if end_age < 64 else 64
            # the lock window also needs SHIFT_AGE cycles in tracking gear
            if gear != TRACKING:
                since_shift = 0
            else:
                since_shift = self.since_shift
                since_shift = since_shift + 1 if since_shift < 32 else 32

            # loss of lock and lock window
            block_valid = self.lock_block_valid
            count_error = self.lock_block_count - 64
            early64 = history.bit_count()
            loss = (saturated or (block_valid and abs(count_error) > LOSS_COUNT_ERROR) or run_length > LOSS_RUN
                    or (full and not LOSS_LOW <= early64 <= LOSS_HIGH))
            if not lock_enable:
                lock_next = 0
            elif lock:
                lock_next = 0 if loss else 1
            else:
                run_limit, least_changes = (WAKE_RUN, WAKE_CHANGES) if self.woken else (RUN_LIMIT, LOCK_CHANGES)
                lock_next = int(bool(full and end_age == 64 and since_shift >= SHIFT_AGE and block_valid
                                     and abs(count_error) <= LOCK_COUNT_ERROR and LOCK_LOW <= early64 <= LOCK_HIGH
                                     and ((history ^ history >> 1) & HISTORY_KEPT).bit_count() >= least_changes
                                     and not long_run(history, 64, run_limit)))

            # feedback blocks read the falling-edge count; the first starts two cycles after the loop
            if self.lock_block_wait:
                self.lock_block_wait -= 1
                self.lock_block_start = fb_fall
            else:
                lock_block_phase = self.lock_block_phase
                self.lock_block_phase = (lock_block_phase + 1) & 63
                if lock_block_phase == 63:
                    self.lock_block_count = (fb_fall - self.lock_block_start) & COUNT_MASK
                    self.lock_block_start, self.lock_block_valid = fb_fall, 1

            # loop filter gains, with the acquisition step in tracking gear while a run is too long
            if self.gain_override:
                kp, ki = self.kp_override, self.ki_override
            elif gear == TRACKING:
                kp, ki = KP_ACQUIRE, KI_ACQUIRE if boost else KI_TRACK
            elif gear == WAKE_GEAR:
                kp, ki = KP_WAKE, KI_WAKE
            else:
                kp, ki = KP_ACQUIRE, KI_ACQUIRE

            # automatic hand-off, tested on the registered integral while none is pending
            pending_up, pending_down = self.pending_up, self.pending_down
            pending = pending_up or pending_down
            whole = integral >> FRACTION_BITS
            holdoff = self.holdoff
            up = down = up_auto = down_auto = False
            if holdoff == 0 and not measure and not pending:
                zone = WAKE_ZONE if gear == WAKE_GEAR else HANDOFF_ZONE
                if whole >= 64 - zone and track_count < 32:
                    up = up_auto = True
                elif whole < zone and track_count > 0:
                    down = down_auto = True

            # block arithmetic, one edge after the block ended
            measure_step = self.measure_step
            size = self.equivalent
            ending = 0
            first_raw = 1
            refine_finish = False
            measure_done = measure_fail = 0
            if self.done and self.end_blocks == 2:
                pair_total = self.pair_total
                if measure:
                    ending = measure_step
                measure_up = self.measure_up
                first_up = track_count == 0 or (track_count < 32 and whole >= 32)

                # change of the settled integrator across a step, positive for a step of the expected sign
                change_up = (measure_up ^ (ending == 3)) if measure else self.refine_up
                change = self.reference - pair_total if change_up else pair_total - self.reference

                # the first measuring step's change sizes the step back, and the mean of both is written at the end
                equivalent = size
                first_raw = (change + BLOCK) >> 7
                first_estimate = clamp(first_raw, 0, 0xFFFF)
                refine_finish = self.refine_active and not measure
                if ending == 1:
                    up, down = up or first_up, down or not first_up
                elif ending == 2:
                    size = first_estimate
                    if first_raw > 0:
                        up, down = up or not measure_up, down or measure_up
                        equivalent_update, equivalent_found = True, first_estimate
                    else:
                        measure_fail = 1
                elif ending == 3:
                    measured = (self.first_change + change + 2 * BLOCK) >> 8
                    if measured > 0:
                        equivalent_update, equivalent_found, measure_done = True, clamp(measured, 0, 0xFFFF), 1
                    else:
                        measure_fail = 1
                elif (refine_finish and abs(self.ended_total - self.ended_before) <= TOLERANCE
                      and ((self.count_end - self.refine_start) & COUNT_MASK) == 3 * BLOCK):
                    refined = equivalent + ((change - 2 * BLOCK * equivalent + 2 * BLOCK) >> 8)
                    if refined > 0:
                        equivalent_update, equivalent_found = True, clamp(refined, 0, 0xFFFF)
            offset = -size if up else size if down else 0
            if load_track:
                track_next = min(load_track_value, 32)
            else:
                track_next = track_count + 1 if pending_up else track_count - 1 if pending_down else track_count
            if pending:
                self.holdoff = (WAKE_HOLDOFF if gear == WAKE_GEAR else HANDOFF_HOLDOFF) - 1
            elif holdoff:
                self.holdoff = holdoff - 1
            self.pending_up, self.pending_down = int(up), int(down)
            handoff, self.applied = self.applied, int(pending)

            # refinement after an automatic hand-off, its feedback count taken on the edge that applies it
            blocks, newest, previous = self.blocks, self.newest, self.previous
            if measure:
                self.refine_active = 0
            elif up_auto or down_auto:
                self.refine_active = int(blocks >= 2 and abs(newest - previous) <= TOLERANCE)
                self.refine_up, self.reference = int(up_auto), newest + previous
            elif refine_finish:
                self.refine_active = 0
            if pending and not measure:
                self.refine_start = fb_fall

            # measurement steps
            self.measure_done, self.measure_fail = measure_done, measure_fail
            if not measure:
                self.measure_step = 0
            elif measure_step == 0:
                self.measure_step = 1
            elif ending == 1:
                self.measure_step, self.measure_up, self.reference = 2, int(first_up), pair_total
            elif ending == 2 and first_raw > 0:
                self.measure_step, self.first_change, self.reference = 3, change, pair_total
            elif ending == 3:
                self.measure_step = 4

            # blocks restart on the edge that applies a step of the tracking bank
            block_phase, block_total = self.block_phase, self.block_sum + integral
            self.done = 0
            if pending or (measure and measure_step == 0):
                self.block_phase = self.block_sum = self.blocks = 0
            else:
                self.block_phase = (block_phase + 1) & (BLOCK - 1)
                if block_phase == BLOCK - 1:
                    self.previous, self.newest, self.block_sum = newest, block_total, 0
                    self.blocks = blocks + 1 if blocks < 7 else 7
                    self.done, self.end_blocks = 1, blocks
                    self.pair_total, self.ended_total, self.ended_before = newest + block_total, block_total, newest
                    self.count_end = fb_fall
                else:
                    self.block_sum = block_total

            # a shift once the window holds after a dwell in the gear, held back in acquisition for the measurement,
            # taken one edge later with its correction
            shift = held = False
            correction = 0
            if (auto_gear != TRACKING and not self.shift_pending
                    and self.gear_age >= (WAKE_DWELL if auto_gear == WAKE_GEAR else SHIFT_DWELL)):
                if auto_gear == WAKE_GEAR:
                    early_count = (history & 0xFFFF).bit_count()
                    shift = (filled >= 16 and ((history ^ history >> 1) & 0x7FFF).bit_count() >= WAKE_SHIFT_CHANGES
                             and not long_run(history, 16) and WAKE_SHIFT_LOW <= early_count <= WAKE_SHIFT_HIGH)
                    late_sum = 16 - 2 * early_count
                else:
                    early_count = (history & 0xFFFFFFFF).bit_count()
                    # into tracking gear only on a sign change, where the phase of the limit cycle is near zero
                    shift = (filled >= 32 and ((history ^ history >> 1) & 0x7FFFFFFF).bit_count() >= SHIFT_CHANGES
                             and not long_run(history, 32) and SHIFT_LOW <= early_count <= SHIFT_HIGH
                             and (history ^ history >> 1) & 1)
                    late_sum = 32 - 2 * early_count
                if shift:
                    held = auto_gear == ACQUISITION and ((state == ACQUIRE and not manual_run and not measured)
                                                         or state == MEASURE)
                    # the integrator takes the mean code applied over the shift window
                    if not held and gear_override == 0:
                        correction = kp * late_sum * (ONE // 16 if auto_gear == WAKE_GEAR else ONE // 32)
            if load_fine:
                integral_next = min(load_fine_value, 64) << FRACTION_BITS
            else:
                integral_next = integral - ki if early else integral + ki
                integral_next += self.adjustment
                if integral_next < 0:
                    integral_next = 0
                elif integral_next > INTEGRAL_MAX:
                    integral_next = INTEGRAL_MAX
            # a boosted run gives back its steps past the phase's turn at the sign change that ends it
            giveback = 0
            if gear == TRACKING and not self.gain_override:
                if boost:
                    self.boosted = min(self.boosted + 1, BOOST_COUNT_MAX)
                elif self.boosted:
                    giveback = -GIVEBACK[self.boosted] if early else GIVEBACK[self.boosted]
                    self.boosted = 0
            else:
                self.boosted = 0
            self.adjustment = offset + correction + giveback

            # fine code from the registered integral and residue through a first-order sigma-delta
            dither = self.residue + (integral & FRACTION_MASK)
            if gear == TRACKING and not self.gain_override:
                dither += -KP_TRACK if early else KP_TRACK
            fine = whole + (dither >> FRACTION_BITS)
            if gear == TRACKING:
                self.prop = PROP_EARLY if early else PROP_LATE
            else:
                fine += -kp if early else kp
                self.prop = 0b01
            self.residue = dither & FRACTION_MASK
            self.fine = 0 if fine < 0 else 64 if fine > 64 else fine

            # gear rule: wake, then acquisition, then tracking, and back to acquisition on a loss of lock
            if auto_gear == TRACKING:
                gear_next = ACQUISITION if loss and (lock or self.gear_age == GEAR_SETTLE) else TRACKING
            elif self.shift_pending:
                gear_next = TRACKING if auto_gear == ACQUISITION else ACQUISITION
            else:
                gear_next = auto_gear
            self.shift_pending = 1 if shift and not held else 0
            if gear_next != auto_gear:
                self.gear_age = 0
            elif self.gear_age < GEAR_SETTLE:
                self.gear_age += 1
        else:
            # with the loop held, windows, blocks and steps restart and the codes are loaded or kept
            history = filled = run_length = end_age = since_shift = lock_next = 0
            self.lock_block_phase, self.lock_block_valid = 0, 0
            self.lock_block_wait, self.lock_block_start = 2, fb_fall
            held = False
            track_next = min(load_track_value, 32) if load_track else track_count
            handoff, self.applied = self.applied, 0
            self.pending_up = self.pending_down = self.adjustment = self.shift_pending = self.boosted = 0
            self.holdoff = self.refine_active = self.measure_step = self.measure_done = self.measure_fail = 0
            self.block_phase = self.block_sum = self.blocks = self.done = 0
            integral_next = min(load_fine_value, 64) << FRACTION_BITS if load_fine else integral
            self.fine = clamp(integral >> FRACTION_BITS, 0, 64)
            self.prop, self.residue = 0b01, 0
            # the loop starts in wake gear after a standby and after the preset search of a cold start
            wake = state in WAKE_STATES or (not manual_run and (state == PRESET_SEARCH or state == ACQUIRE))
            gear_next = WAKE_GEAR if wake else ACQUISITION
            self.gear_age = 0
        self.auto_gear, self.acquired = gear_next, 1 if held else 0
        self.tracking = 1 if (OVERRIDE_GEARS[gear_override] if gear_override else gear_next) == TRACKING else 0

        # register block, written after every other block has read it
        if self.pending or divider_update or equivalent_update:
            self._commit_regs(divider_found if divider_update else None,
                              equivalent_found if equivalent_update else None)

        # commit the rest
        self.integral, self.track_count, self.track, self.handoff = integral_next, track_next, track_count, handoff
        self.history, self.filled, self.run_length = history & HISTORY_KEPT, filled, run_length
        self.end_age, self.since_shift, self.lock = end_age, since_shift, lock_next
        self.timer, self.div_rst_n, self.div_preset = timer_next, div_rst_n_next, div_preset
        # the first lock window after a wake has limits of its own
        self.woken = 1 if state == STANDBY or (self.woken and not lock and state_next in WOKEN_STATES) else 0
        self.settled = 1 if div_rst_n and div_rst_n_next else 0
        self.saturation_count = ((saturation_count + 1) & (SATURATION_CYCLES - 1)
                                 if run and saturated and state_next == state else 0)
        self.standby_pending = 1 if (enable and standby_request and state_next != STANDBY
                                     and state_next != FAILURE) else 0
        self.sync_second, self.sync_first, self.fall_second = self.sync_first, fb_total, fall_sample
        self.fb_edges_total = fb_total if div_rst_n_next else 0

    # register block

    def _commit_regs(self, divider_found, equivalent_found):
        """APB writes of this edge, then the divider preset found by the search, which wins over a write in the same
        edge, and the measured equivalent unless written in the same edge (None when there is none)."""
        writes = self.pending
        self.pending = []
        equivalent_written = False
        for address, data in writes:
            if address == CTRL:
                self.enable, self.standby_request = data & 1, data >> 1 & 1
                self.manual, self.hold = data >> 2 & 1, data >> 3 & 1
            elif address == PRESET:
                self.preset_band, self.preset_fine, self.preset_track = data & 0x1F, data >> 8 & 0x7F, data >> 16 & 0x3F
            elif address == DIVIDER:
                self.divider_preset = data & 0xF
            elif address == GEAR:
                self.gear_override, self.gain_override = data & 3, data >> 2 & 1
                self.kp_override, self.ki_override = data >> 8 & 0x1F, data >> 16 & 0x3FF
            elif address == EQUIV:
                self.equivalent, equivalent_written = data & 0xFFFF, True
            elif address == TIMING:
                self.bias_wait, self.oscillator_wait = data & 0xFF, data >> 8 & 0xFF
        if divider_found is not None:
            self.divider_preset = divider_found
        if equivalent_found is not None and not equivalent_written:
            self.equivalent = equivalent_found
