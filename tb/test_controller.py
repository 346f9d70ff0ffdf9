# ==============================================================================
# test_controller.py  controller closed around the loop model
# ==============================================================================

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly

from plant import Outputs, Plant, at_vmid, capped, load_parameters, nearest_band, scaled

# ------------------------------------------------------------------ registers
CTRL      = 0x00
STATUS    = 0x01
LOSTCOUNT = 0x02
BAND20    = 0x03
BAND21    = 0x04
WINDOW    = 0x05
LOCKWIN   = 0x06
TRIM20    = 0x10
TRIM21    = 0x20

ENABLE  = 0x01
RATIO21 = 0x02
RESTART = 0x04
PRESET  = 0x08

# state codes
IDLE, SETTLE, SEARCH20, SEARCH21, ALIGN, LOCK_WAIT, LOCKED, FAIL = range(8)

# ------------------------------------------------------------------ limits, in clk100 cycles
COLD_START_CYCLES = 800    # 8 us
RELOCK_CYCLES     = 150
CLK_NS            = 10
SEARCH_WINDOW     = 48
PPM               = 1e-6


class Bench:
    """Steps the controller and the plant together, one clk100 cycle a step."""

    def __init__(self, dut, parameters):
        self.dut = dut
        self.plant = Plant(parameters)
        self.cycles = 0
        self.status = 0
        self.states = set()
        self.violations = []

    async def start(self):
        dut = self.dut
        Clock(dut.clk100, CLK_NS, unit="ns").start()
        dut.rst_n.value = 0
        dut.count.value = 0
        dut.wide.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        dut.write.value = 0
        for _ in range(3):
            await FallingEdge(dut.clk100)
        dut.rst_n.value = 1

    def outputs(self):
        dut = self.dut
        return Outputs(hold=bool(dut.hold.value), align=bool(dut.align.value), band=int(dut.band.value),
                       p=int(dut.p.value), trim=int(dut.trim.value),
                       count_enable=bool(dut.count_enable.value), count_clear=bool(dut.count_clear.value))

    async def step(self, address=STATUS, value=None):
        """One cycle: the plant runs on this cycle's outputs, then a register is read or written."""
        dut = self.dut
        await FallingEdge(dut.clk100)
        count, wide = self.plant.cycle(self.outputs())
        dut.count.value = count
        dut.wide.value = int(wide)
        dut.addr.value = address
        dut.write.value = 0 if value is None else 1
        dut.wdata.value = 0 if value is None else value
        self.cycles += 1
        await ReadOnly()
        data = int(dut.rdata.value)
        if address == STATUS:
            self.status = data
            self.states.add(self.state)
            self.watch()
        return data

    def watch(self):
        """Rules that hold on every cycle, kept as the first few that break."""
        outputs = self.outputs()
        broken = []
        if self.state in (SEARCH20, SEARCH21):
            if not outputs.hold or outputs.align:
                broken.append("hold low or align high during the search")
            if outputs.p != (0b0101 if self.state == SEARCH21 else 0b0100):
                broken.append(f"p {outputs.p:04b} during the search of state {self.state}")
        if outputs.count_enable and outputs.count_clear:
            broken.append("count_enable and count_clear high together")
        if bool(self.dut.locked.value) and (outputs.hold or self.state != LOCKED):
            broken.append("locked high outside the locked state")
        for rule in broken:
            if len(self.violations) < 5:
                self.violations.append(f"cycle {self.cycles}: {rule}")

    async def write(self, address, value):
        await self.step(address, value)

    async def read(self, address):
        return await self.step(address)

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def run_until(self, done, limit):
        """Cycles until done(self) holds, or None after limit cycles."""
        for cycle in range(1, limit + 1):
            await self.step()
            if done(self):
                return cycle
        return None

    # ------------------------------------------------------------------ views
    @property
    def state(self):
        return self.status & 0x0F

    @property
    def locked(self):
        return bool(self.dut.locked.value)

    @property
    def failed(self):
        return bool(self.dut.cal_fail.value)

    def settled(self):
        return self.locked or self.failed


def report(dut, name, problems, bench=None):
    if bench is not None:
        problems = problems + bench.violations
    for problem in problems:
        dut._log.error(f"{name}: {problem}")
    dut._log.info(f"case {name}: {'fail' if problems else 'pass'}")
    assert not problems, f"{name}: {problems[0]}"


def frequency_error(bench, ratio):
    target = ratio / bench.plant.parameters.tref
    return abs(bench.plant.period.frequency - target) / target


def near_enough(parameters, stored, target):
    """The stored band, or one whose frequency at vmid is within one search count of the nearest."""
    frequencies = at_vmid(parameters)
    best = nearest_band(parameters, target)
    slack = target / (10 * SEARCH_WINDOW)
    return abs(frequencies[stored] - target) <= abs(frequencies[best] - target) + slack


async def lock_from_cold(bench, ctrl=ENABLE, limit=COLD_START_CYCLES):
    await bench.write(CTRL, ctrl)
    return await bench.run_until(Bench.settled, limit)


async def check_locked_at(bench, ratio, problems):
    """Outputs, stored band and trim agree with the ratio, and the plant is on frequency."""
    outputs = bench.outputs()
    band = await bench.read(BAND21 if ratio == 21 else BAND20)
    trim = await bench.read((TRIM21 if ratio == 21 else TRIM20) + band)
    if outputs.p != (0b0101 if ratio == 21 else 0b0100):
        problems.append(f"p is {outputs.p:04b} at ratio {ratio}")
    if outputs.band != band:
        problems.append(f"band output {outputs.band} differs from the stored band {band}")
    if outputs.trim != trim:
        problems.append(f"trim {outputs.trim} differs from the table's {trim} for band {band}")
    if outputs.hold or outputs.align:
        problems.append("hold or align is still on in lock")
    await bench.run(50)
    if not bench.locked or bench.failed:
        problems.append("lock was not held for 50 cycles")
    error = frequency_error(bench, ratio)
    if error > 100 * PPM:
        problems.append(f"frequency {error / PPM:.0f} ppm off after lock")
    return band


# ------------------------------------------------------------------ cold start at each corner

async def cold_start(dut, corner):
    name = f"cold_start_{corner}"
    parameters = load_parameters(corner)
    bench = Bench(dut, parameters)
    await bench.start()
    problems = []

    cycles = await lock_from_cold(bench)
    if cycles is None or not bench.locked:
        problems.append(f"no lock within {COLD_START_CYCLES} cycles (cal_fail {int(bench.failed)})")
    else:
        dut._log.info(f"{name}: locked after {cycles * CLK_NS / 1000:.2f} us")
        for ratio, address in ((20, BAND20), (21, BAND21)):
            stored = await bench.read(address)
            target = ratio / parameters.tref
            dut._log.info(f"{name}: band {stored} stored for ratio {ratio}")
            if not near_enough(parameters, stored, target):
                problems.append(f"band {stored} stored for ratio {ratio}, nearest at vmid is "
                                f"{nearest_band(parameters, target)}")
        await check_locked_at(bench, 20, problems)
    report(dut, name, problems, bench)


@cocotb.test()
async def cold_start_tt(dut):
    await cold_start(dut, "tt")


@cocotb.test()
async def cold_start_slow(dut):
    await cold_start(dut, "slow")


@cocotb.test()
async def cold_start_fast(dut):
    await cold_start(dut, "fast")


# ------------------------------------------------------------------ ratio changes

async def relock(bench, ratio, problems):
    ctrl = ENABLE | (RATIO21 if ratio == 21 else 0)
    bench.states.clear()
    await bench.write(CTRL, ctrl)
    if await bench.run_until(lambda bench: not bench.locked, 3) is None:
        problems.append(f"locked stayed high after the write of ratio {ratio}")
    cycles = await bench.run_until(Bench.settled, RELOCK_CYCLES)
    if cycles is None or not bench.locked:
        problems.append(f"no relock to ratio {ratio} within {RELOCK_CYCLES} cycles")
        return None
    if bench.states & {SETTLE, SEARCH20, SEARCH21}:
        problems.append(f"the change to ratio {ratio} ran a search")
    await check_locked_at(bench, ratio, problems)
    return cycles


@cocotb.test()
async def ratio_change(dut):
    bench = Bench(dut, load_parameters("tt"))
    await bench.start()
    problems = []
    if await lock_from_cold(bench) is None or not bench.locked:
        problems.append("no lock from cold start")
    else:
        for ratio in (21, 20):
            cycles = await relock(bench, ratio, problems)
            if cycles is not None:
                dut._log.info(f"ratio_change: locked at {ratio} after {cycles * CLK_NS} ns")
    report(dut, "ratio_change", problems, bench)


@cocotb.test()
async def ratio_write_in_relock_hold(dut):
    bench = Bench(dut, load_parameters("tt"))
    await bench.start()
    problems = []
    if await lock_from_cold(bench) is None or not bench.locked:
        problems.append("no lock from cold start")
    else:
        await bench.write(CTRL, ENABLE | RATIO21)
        await bench.run(3)
        if bench.state != ALIGN:
            problems.append(f"state {bench.state} three cycles after the ratio write, not ALIGN")
        await bench.write(CTRL, ENABLE)
        cycles = await bench.run_until(Bench.settled, RELOCK_CYCLES)
        if cycles is None or not bench.locked:
            problems.append("no relock after the write inside the hold")
        else:
            await check_locked_at(bench, 20, problems)
            ctrl = await bench.read(CTRL)
            if ctrl & RATIO21:
                problems.append("CTRL reads ratio 21")
    report(dut, "ratio_write_in_relock_hold", problems, bench)


# ------------------------------------------------------------------ targets outside the bands

async def run_to_failure(dut, parameters, ctrl=ENABLE, setup=()):
    """Cold start that must end in cal_fail with hold on and locked low."""
    bench = Bench(dut, parameters)
    await bench.start()
    problems = []
    for address, value in setup:
        await bench.write(address, value)
    cycles = await lock_from_cold(bench, ctrl)
    if cycles is None:
        problems.append(f"neither lock nor cal_fail within {COLD_START_CYCLES} cycles")
    await bench.run(40)
    outputs = bench.outputs()
    if not bench.failed or bench.locked or not outputs.hold:
        problems.append(f"cal_fail {int(bench.failed)}, locked {int(bench.locked)}, hold {int(outputs.hold)}")
    if bench.state != FAIL:
        problems.append(f"state {bench.state}, not FAIL")
    return bench, problems


@cocotb.test()
async def target_above_every_band(dut):
    parameters = load_parameters("tt")
    highest = max(max(curve) for curve in parameters.band_hz)
    bench, problems = await run_to_failure(dut, scaled(parameters, 0.9 * 20 / parameters.tref / highest))
    report(dut, "target_above_every_band", problems, bench)


@cocotb.test()
async def target_below_every_band(dut):
    # With an 80-cycle window every band counts past 1024, so the overflow bit decides.
    parameters = load_parameters("tt")
    factor = 5.3e9 / min(at_vmid(parameters))
    bench, problems = await run_to_failure(dut, scaled(parameters, factor), setup=[(WINDOW, 200)])
    report(dut, "target_below_every_band", problems, bench)


@cocotb.test()
async def target_between_bands_0_and_1(dut):
    parameters = load_parameters("tt")
    target = 21 / parameters.tref
    frequencies = at_vmid(parameters)
    factor = target / (frequencies[1] + 0.65 * (frequencies[0] - frequencies[1]))
    bench = Bench(dut, scaled(parameters, factor))
    await bench.start()
    problems = []
    cycles = await lock_from_cold(bench, ENABLE | RATIO21)
    if cycles is None or not bench.locked:
        problems.append(f"no lock at ratio 21 (cal_fail {int(bench.failed)})")
    else:
        stored = await bench.read(BAND21)
        if stored != 0:
            problems.append(f"band {stored} stored for a target between bands 0 and 1, nearer band 0")
        await check_locked_at(bench, 21, problems)
    report(dut, "target_between_bands_0_and_1", problems, bench)


def beyond_band_0(parameters, counts):
    """Bands scaled so that ratio 21 lies counts above band 0 at vmid."""
    target = 21 / parameters.tref
    return scaled(parameters, target / (1 + counts / (10 * SEARCH_WINDOW)) / at_vmid(parameters)[0])


@cocotb.test()
async def target_near_band_edge_locks(dut):
    bench = Bench(dut, beyond_band_0(load_parameters("tt"), 2.5))
    await bench.start()
    problems = []
    cycles = await lock_from_cold(bench, ENABLE | RATIO21)
    if cycles is None or not bench.locked:
        problems.append(f"no lock 2.5 counts above band 0 (cal_fail {int(bench.failed)})")
    else:
        stored = await bench.read(BAND21)
        if stored != 0:
            problems.append(f"band {stored} stored, not 0")
        await check_locked_at(bench, 21, problems)
    report(dut, "target_near_band_edge_locks", problems, bench)


@cocotb.test()
async def target_just_outside_band(dut):
    # band 0 cannot tune above vmid, so the search passes and lock wait must time out
    parameters = capped(beyond_band_0(load_parameters("tt"), 2.5), 0)
    bench, problems = await run_to_failure(dut, parameters, ENABLE | RATIO21)
    if LOCK_WAIT not in bench.states:
        problems.append("cal_fail came before lock wait")
    report(dut, "target_just_outside_band", problems, bench)


@cocotb.test()
async def target_past_search_limit(dut):
    # six counts off is past the four-count limit, so the search itself must fail
    bench, problems = await run_to_failure(dut, beyond_band_0(load_parameters("tt"), 6), ENABLE | RATIO21)
    if LOCK_WAIT in bench.states:
        problems.append("the search passed a band six counts off")
    report(dut, "target_past_search_limit", problems, bench)


# ------------------------------------------------------------------ loss of lock

# The step is held until the loss is seen, and then removed.
STEP_BANDS = 4

@cocotb.test()
async def loss_of_lock(dut):
    bench = Bench(dut, load_parameters("tt"))
    await bench.start()
    problems = []
    if await lock_from_cold(bench) is None or not bench.locked:
        problems.append("no lock from cold start")
    else:
        await bench.run(30)
        bench.states.clear()
        bench.plant.band_offset = STEP_BANDS
        lost = await bench.run_until(lambda bench: not bench.locked, RELOCK_CYCLES)
        bench.plant.band_offset = 0
        if lost is None:
            problems.append(f"a step of {STEP_BANDS} bands was not seen as a loss of lock")
        else:
            dut._log.info(f"loss_of_lock: lost {lost * CLK_NS} ns after the step")
        cycles = await bench.run_until(Bench.settled, RELOCK_CYCLES)
        if cycles is None or not bench.locked:
            problems.append(f"no lock after the step (cal_fail {int(bench.failed)})")
        else:
            dut._log.info(f"loss_of_lock: locked again {cycles * CLK_NS} ns after the loss")
        if ALIGN not in bench.states:
            problems.append("the loss did not hold and align the loop from the stored band")
        count = await bench.read(LOSTCOUNT)
        if count != 1:
            problems.append(f"LOSTCOUNT reads {count}, not 1")
    report(dut, "loss_of_lock", problems, bench)


# ------------------------------------------------------------------ preset and restart

@cocotb.test()
async def preset_and_restart(dut):
    parameters = load_parameters("tt")
    bench = Bench(dut, parameters)
    await bench.start()
    problems = []
    band20 = nearest_band(parameters, 20 / parameters.tref)
    band21 = nearest_band(parameters, 21 / parameters.tref)
    await bench.write(BAND20, band20)
    await bench.write(BAND21, band21)

    # unlike entries for the two ratios, so that a lookup in the wrong table shows
    await bench.write(TRIM20 + band20, 5)
    await bench.write(TRIM21 + band21, 3)
    cycles = await lock_from_cold(bench, ENABLE | PRESET, RELOCK_CYCLES)
    if cycles is None or not bench.locked:
        problems.append("no lock from the preset registers")
    elif bench.states & {SETTLE, SEARCH20, SEARCH21}:
        problems.append("the preset start ran a search")
    else:
        await check_locked_at(bench, 20, problems)
        if bench.outputs().trim != 5:
            problems.append(f"trim {bench.outputs().trim} at ratio 20, TRIM20_{band20} holds 5")
        await relock(bench, 21, problems)
        if bench.outputs().trim != 3:
            problems.append(f"trim {bench.outputs().trim} at ratio 21, TRIM21_{band21} holds 3")

    bench.states.clear()
    await bench.write(CTRL, ENABLE | RESTART)
    if await bench.read(CTRL) & RESTART:
        problems.append("restart did not clear itself")
    cycles = await bench.run_until(Bench.settled, COLD_START_CYCLES)
    if cycles is None or not bench.locked:
        problems.append("no lock after restart")
    elif not {SETTLE, SEARCH20, SEARCH21} <= bench.states:
        problems.append("restart did not run the search")
    report(dut, "preset_and_restart", problems, bench)


# ------------------------------------------------------------------ register port

@cocotb.test()
async def register_writes(dut):
    bench = Bench(dut, load_parameters("tt"))
    await bench.start()
    problems = []

    async def expect(address, value, name):
        data = await bench.read(address)
        if data != value:
            problems.append(f"{name} reads {data:#04x}, expected {value:#04x}")

    # reset values
    for address, value, name in ((CTRL, 0, "CTRL"), (STATUS, IDLE, "STATUS"), (LOSTCOUNT, 0, "LOSTCOUNT"),
                                 (WINDOW, 48, "WINDOW"), (LOCKWIN, 24, "LOCKWIN")):
        await expect(address, value, name)

    # window clamps
    for written, stored in ((81, 80), (255, 80), (80, 80), (33, 33), (0, 1)):
        for address, name in ((WINDOW, "WINDOW"), (LOCKWIN, "LOCKWIN")):
            await bench.write(address, written)
            await expect(address, stored, f"{name} after writing {written}")

    # field widths
    await bench.write(BAND20, 0xFF)
    await expect(BAND20, 0x0F, "BAND20")
    await bench.write(BAND21, 0xA5)
    await expect(BAND21, 0x05, "BAND21")
    for address in (TRIM20 + 3, TRIM21 + 12):
        await bench.write(address, 0xFD)
        await expect(address, 0x05, f"TRIM at {address:#04x}")

    # read-only and reserved
    await bench.write(STATUS, 0xFF)
    await expect(STATUS, IDLE, "STATUS after a write")
    await bench.write(LOSTCOUNT, 0xFF)
    await expect(LOSTCOUNT, 0, "LOSTCOUNT after a write")
    for address in (*range(0x07, 0x10), *range(0x30, 0x40)):
        await bench.write(address, 0xFF)
        await expect(address, 0, f"reserved {address:#04x}")
    report(dut, "register_writes", problems, bench)
