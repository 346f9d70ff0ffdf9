# ==============================================================================
# sequence.py  controller sequence run against the loop model
# ==============================================================================

import math
from dataclasses import dataclass, field

from model.loop import Loop

# ------------------------------------------------------------------ controller constants
IDLE, SETTLE, SEARCH20, SEARCH21, ALIGN, LOCK_WAIT, LOCKED, FAIL = range(8)
PHASE_CLEAR, PHASE_OPEN, PHASE_READ, PHASE_DECIDE = range(4)

SETTLE_CYCLES       = 32
ALIGN_CYCLES        = 8
SEARCH_CLEAR_CYCLES = 4
LOCK_CLEAR_CYCLES   = 1
READ_CYCLES         = 2
WINDOW_DEFAULT      = 48
LOCKWIN_DEFAULT     = 24
SEARCH_MISS         = 4
LOCK_TOLERANCE      = 1
LOSS_ERROR          = 3
LOCK_WAIT_WINDOWS   = 4
COUNTER_WRAP        = 1024
PERIODS_PER_CYCLE   = 2


class SequenceError(Exception):
    pass


# ------------------------------------------------------------------------------
# controller, one clk100 edge at a time
# ------------------------------------------------------------------------------

@dataclass
class Controller:
    """Register-level copy of the sequencer in coeur_lock_controller."""
    trim20: list
    trim21: list
    enable: bool = True
    ratio21: bool = False
    preset: bool = False
    window: int = WINDOW_DEFAULT
    lockwin: int = LOCKWIN_DEFAULT
    band20: int = 0
    band21: int = 0

    state: int = IDLE
    phase: int = PHASE_CLEAR
    timer: int = 0
    span: int = WINDOW_DEFAULT
    code: int = 0
    bit_index: int = 0
    extra: bool = False
    kept_code: int = 0
    kept_count: int = 0
    rejected_valid: bool = False
    rejected_code: int = 0
    rejected_count: int = 0
    windows: int = 0
    good_run: bool = False
    wide_last: bool = False
    reload: bool = False
    lost_count: int = 0
    p0: bool = False
    band: int = 0
    trim: int = 0
    hold: bool = True
    align: bool = True
    count_enable: bool = False
    count_clear: bool = True
    locked: bool = False
    cal_fail: bool = False
    stored: list = field(default_factory=list)

    @property
    def ratio(self):
        return 21 if self.p0 else 20

    def clock(self, count, wide):
        """One rising clk100 edge with the counter's count[10:0] and the PFD's wide flag."""
        now = dict(vars(self))
        measured = 0x7FF if count >= COUNTER_WRAP else count
        target = 10 * now["span"]
        error = abs(measured - target)
        trial_bit = 1 << now["bit_index"]
        settled_code = now["code"] if measured >= target else now["code"] & ~trial_bit
        kept_distance = abs(now["kept_count"] - target)
        rejected_distance = abs(now["rejected_count"] - target)
        kept_nearer = not now["rejected_valid"] or kept_distance <= rejected_distance
        chosen_code = now["kept_code"] if kept_nearer else now["rejected_code"]
        ratio_change = self.ratio21 != now["p0"]
        relock_band = now["band21"] if self.ratio21 else now["band20"]
        relock_trim = self.trim21[relock_band] if self.ratio21 else self.trim20[relock_band]
        state, phase = now["state"], now["phase"]

        def search_start(p0):
            self.p0, self.code, self.band, self.bit_index = p0, 0b1000, 0b1000, 3
            self.extra, self.rejected_valid = False, False
            self.phase, self.timer, self.span, self.count_clear = PHASE_CLEAR, SEARCH_CLEAR_CYCLES - 1, self.window, True

        # register block: the search result overrides a port write
        if state in (SEARCH20, SEARCH21) and phase == PHASE_DECIDE:
            if state == SEARCH20:
                self.band20 = chosen_code
            else:
                self.band21 = chosen_code
            self.stored.append(chosen_code)

        if not self.enable:
            self.state, self.phase, self.hold, self.align = IDLE, PHASE_CLEAR, True, True
            self.count_enable, self.count_clear, self.locked, self.cal_fail = False, True, False, False
            return

        # cold start
        if state == IDLE:
            self.lost_count, self.locked, self.cal_fail = 0, False, False
            self.hold, self.count_enable, self.count_clear, self.phase = True, False, True, PHASE_CLEAR
            if self.preset:
                self.state, self.align, self.reload = ALIGN, True, True
            else:
                self.state, self.align, self.timer, self.p0, self.band = SETTLE, False, SETTLE_CYCLES - 1, False, 0b1000
            return

        if state == SETTLE:
            if now["timer"] == 0:
                self.state = SEARCH20
                search_start(False)
            else:
                self.timer = now["timer"] - 1

        elif state in (SEARCH20, SEARCH21):
            if phase == PHASE_CLEAR:
                if now["timer"] == 0:
                    self.phase, self.timer, self.count_clear, self.count_enable = PHASE_OPEN, now["span"] - 1, False, True
                else:
                    self.timer = now["timer"] - 1
            elif phase == PHASE_OPEN:
                if now["timer"] == 0:
                    self.phase, self.timer, self.count_enable = PHASE_READ, READ_CYCLES - 1, False
                else:
                    self.timer = now["timer"] - 1
            elif phase == PHASE_READ:
                if now["timer"] != 0:
                    self.timer = now["timer"] - 1
                elif now["extra"]:
                    self.kept_code, self.kept_count, self.phase = now["code"], measured, PHASE_DECIDE
                else:
                    if measured >= target:
                        self.kept_code, self.kept_count = now["code"], measured
                    else:
                        self.rejected_valid, self.rejected_code, self.rejected_count = True, now["code"], measured
                    if now["bit_index"] != 0:
                        self.code = self.band = settled_code | (trial_bit >> 1)
                        self.bit_index = now["bit_index"] - 1
                        self.phase, self.timer, self.span, self.count_clear = PHASE_CLEAR, SEARCH_CLEAR_CYCLES - 1, self.window, True
                    elif settled_code == 0:
                        # no trial counts code 0, so it gets a window of its own
                        self.extra, self.code, self.band = True, 0, 0
                        self.phase, self.timer, self.span, self.count_clear = PHASE_CLEAR, SEARCH_CLEAR_CYCLES - 1, self.window, True
                    else:
                        self.phase = PHASE_DECIDE
            else:
                self.band = chosen_code
                if (kept_distance if kept_nearer else rejected_distance) > SEARCH_MISS:
                    self.state, self.cal_fail = FAIL, True
                elif state == SEARCH20:
                    self.state = SEARCH21
                    search_start(True)
                else:
                    self.state, self.align, self.reload = ALIGN, True, True

        elif state == ALIGN:
            if now["reload"] or ratio_change:
                self.reload, self.p0, self.band, self.trim = False, self.ratio21, relock_band, relock_trim
                self.timer = ALIGN_CYCLES - 1
            elif now["timer"] != 0:
                self.timer = now["timer"] - 1
            else:
                self.state, self.hold, self.align = LOCK_WAIT, False, False
                self.windows, self.good_run = 0, False
                self.phase, self.timer, self.span, self.count_clear = PHASE_CLEAR, LOCK_CLEAR_CYCLES - 1, self.lockwin, True

        elif state in (LOCK_WAIT, LOCKED):
            if ratio_change:
                self.state, self.hold, self.align, self.reload = ALIGN, True, True, True
                self.locked, self.count_enable, self.count_clear = False, False, True
            elif phase == PHASE_CLEAR:
                if now["timer"] == 0:
                    self.phase, self.timer, self.count_clear, self.count_enable = PHASE_OPEN, now["span"] - 1, False, True
                else:
                    self.timer = now["timer"] - 1
            elif phase == PHASE_OPEN:
                if now["timer"] == 0:
                    self.phase, self.timer, self.count_enable = PHASE_READ, READ_CYCLES - 1, False
                else:
                    self.timer = now["timer"] - 1
            elif now["timer"] != 0:
                self.timer = now["timer"] - 1
            else:
                self.phase, self.timer, self.span, self.count_clear = PHASE_CLEAR, LOCK_CLEAR_CYCLES - 1, self.lockwin, True
                good = error <= LOCK_TOLERANCE and not wide
                if state == LOCK_WAIT:
                    self.windows = (now["windows"] + 1) % 8
                    if good:
                        self.good_run = True
                        if now["good_run"]:
                            self.state, self.locked, self.wide_last = LOCKED, True, False
                    else:
                        self.good_run = False
                    if now["windows"] == LOCK_WAIT_WINDOWS - 1 and not (now["good_run"] and good):
                        self.state, self.hold, self.cal_fail, self.count_clear = FAIL, True, True, False
                else:
                    self.wide_last = wide
                    if error >= LOSS_ERROR or (wide and now["wide_last"]):
                        # A loss holds and aligns from the stored band and trim before lock wait,
                        # because a vctrl left on a rail walks back too slowly to lock in time.
                        self.state, self.hold, self.align, self.reload = ALIGN, True, True, True
                        self.locked, self.count_enable, self.count_clear = False, False, True
                        self.lost_count = min(now["lost_count"] + 1, 255)

        else:
            self.state, self.hold, self.count_enable, self.count_clear = FAIL, True, False, False
            self.locked, self.cal_fail = False, True


# ------------------------------------------------------------------------------
# controller and loop together
# ------------------------------------------------------------------------------

class System:
    """Controller, search counter and release flops around the loop model."""

    def __init__(self, parameters, controller, loop=None):
        self.parameters = parameters
        self.controller = controller
        self.loop = loop or Loop(parameters, controller.band, controller.ratio, controller.trim)
        self.count = 0
        self.wide = False
        self.hold = controller.hold
        self.align = controller.align
        self.cycles = 0
        self.history = []

    @property
    def time(self):
        return self.loop.time

    def cycle(self, before_release=None):
        """One clk100 cycle: the controller's edge, then two reference periods."""
        controller = self.controller
        controller.clock(self.count, self.wide)
        self.cycles += 1
        periods = []
        for index in range(PERIODS_PER_CYCLE):
            if controller.count_clear:
                self.count, self.wide = 0, False
            # hold and align reach the loop one reference edge after the clk100 edge
            if index == 1:
                if before_release and self.align and not controller.align:
                    before_release(self.loop)
                self.hold, self.align = controller.hold, controller.align
            period = self.loop.advance(self.hold, self.align, controller.band, controller.ratio, controller.trim)
            if controller.count_enable and not controller.count_clear:
                self.count += period.fo2_edges
                if self.count >= COUNTER_WRAP:
                    self.count = COUNTER_WRAP + self.count % COUNTER_WRAP
            if not controller.count_clear:
                self.wide = self.wide or period.wide
            periods.append(period)
            self.history.append((self.time, period))
        return periods


def enabled(parameters, trim20, trim21):
    """Controller at reset with the default registers and the loop around it, enable written."""
    controller = Controller(trim20=list(trim20), trim21=list(trim21), enable=False)
    system = System(parameters, controller)

    # CTRL is written on the first edge, which the sequencer still sees disabled
    system.cycle()
    controller.enable = True
    return system


def stored_bands(parameters, trim20, trim21, limit=2000):
    """Bands that a cold start stores. The search runs in hold, so no compare is made."""
    system = enabled(parameters, trim20, trim21)
    controller = system.controller
    for _ in range(limit):
        system.cycle()
        if controller.state == ALIGN:
            return controller.band20, controller.band21
        if controller.cal_fail:
            raise SequenceError(f"calibration failed at {parameters.corner} after {system.cycles} cycles "
                                f"(bands {controller.stored})")
    raise SequenceError(f"the search did not end within {limit} clk100 cycles at {parameters.corner}")


def cold_start(parameters, trim20, trim21, limit=2000):
    """Enable at reset with the default registers, run to lock; time in s and the stored bands."""
    system = enabled(parameters, trim20, trim21)
    controller = system.controller
    for _ in range(limit):
        system.cycle()
        if controller.locked:
            return system.time, controller.band20, controller.band21, system
        if controller.cal_fail:
            raise SequenceError(f"calibration failed at {parameters.corner} after {system.cycles} cycles "
                                f"(bands {controller.stored})")
    raise SequenceError(f"no lock within {limit} clk100 cycles at {parameters.corner}")


def search(parameters, ratio21, trim20=None, trim21=None, limit=2000):
    """Band that one search stores, and whether it ended in cal_fail."""
    controller = Controller(trim20=trim20 or [4] * 16, trim21=trim21 or [4] * 16)
    system = System(parameters, controller)
    last = SEARCH21 if ratio21 else SEARCH20
    for _ in range(limit):
        system.cycle()
        if controller.cal_fail and controller.state == FAIL:
            return (controller.band21 if ratio21 else controller.band20), True
        if controller.state > last and controller.state != FAIL:
            return (controller.band21 if ratio21 else controller.band20), False
    raise SequenceError("the search did not end")


def settle_time(history, start, target, tolerance):
    """Time after start from which every period-end frequency stays within tolerance of target."""
    settled = None
    for time, period in history:
        if time <= start:
            continue
        if abs(period.frequency / target - 1) > tolerance:
            settled = None
        elif settled is None:
            settled = time
    if settled is None:
        return math.inf
    return settled - start


def relock(parameters, trim20, trim21, band20, band21, to21, fo2_phase, settle=20, limit=600, quiet=300e-9):
    """Ratio change from the locked loop with the stored bands; settling time and first phase error.

    The run ends once the loop is locked and has stayed within 100 ppm for quiet, or after limit cycles.
    """
    targets = {False: 20 / parameters.tref, True: 21 / parameters.tref}
    start_band = band20 if to21 else band21
    start_trim = trim20[band20] if to21 else trim21[band21]
    controller = Controller(trim20=list(trim20), trim21=list(trim21), ratio21=not to21, band20=band20, band21=band21,
                            state=LOCKED, phase=PHASE_CLEAR, timer=0, span=LOCKWIN_DEFAULT, p0=not to21,
                            band=start_band, trim=start_trim, hold=False, align=False, count_clear=True, locked=True)
    vlock = Loop(parameters, start_band, controller.ratio, start_trim).oscillator.voltage(start_band, targets[not to21])
    loop = Loop(parameters, start_band, controller.ratio, start_trim, vctrl=vlock)
    system = System(parameters, controller, loop)
    for _ in range(settle):
        system.cycle()

    def phase_at_release(model):
        model.fo2_phase = math.floor(model.fo2_phase) + fo2_phase

    controller.ratio21 = to21
    start = system.time
    held, released = False, None
    for _ in range(limit):
        system.cycle(before_release=phase_at_release)
        if system.hold:
            held = True
        elif held and released is None:
            released = system.time
        settled = settle_time(system.history, start, targets[to21], 100e-6)
        if released is not None and controller.locked and system.time - start - settled >= quiet:
            break
    if released is None:
        raise SequenceError("the relock never released hold")
    first = next((period.phase_error for time, period in system.history
                  if time > released and not math.isnan(period.phase_error)), math.nan)
    return settle_time(system.history, start, targets[to21], 100e-6), first, system
