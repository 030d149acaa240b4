"""Self-checking cocotb bench of the calibration SAR, tusmix_cal, around the model."""

import json
import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from tusmix.model import CODES, linear_law, target_gain_db

PERIOD_NS = 20
WAIT = 64
STEPS = 5
SEARCH_EDGES = STEPS * WAIT
RESET_CODE = 16
START_HOLD = 3

# comparator and detector pair
COMPARATOR_DELAY_NS = 2
ATTACK_NS = 20.0
DECAY_NS = 50.0

# targets of the searches
STEP_DB = 0.25
PREVIOUS_CODES = (0, 15, 16, 31)
CROSSINGS = [code + 0.01 for code in CODES] + [code + 0.5 for code in range(-1, len(CODES))]
OLD_CODE = 11
NEW_CROSSING = 19.5
NEW_CODE = 19

RESET_ORDERS = ("en_low", "start_low", "start_high", "clock_first", "clock_last")
RESET_ORDER = os.environ.get("SAR_RESET_ORDER")
MAIN = RESET_ORDER is None
MESSAGES = 20


def law(crossing):
    """Linear gain law whose calibration tone reads exactly REF at code `crossing`.

    A crossing at a whole code is a tie that no comparator resolves, so the
    bench places a target at code c at c + 0.01, where code c reads 0.04 mV below REF.
    """
    return linear_law(target_gain_db() - STEP_DB * crossing, STEP_DB)


class Comparator:
    """The detector pair and the clocked comparator, driven from the model.

    Only the IF detector moves with the code, because the REF tone is fixed, so
    the bench keeps one level, PDI less PDR, which follows the model's
    difference at the driven code with a first-order lag. The comparator
    decides on every rising clk edge while EN is high and drives CMP a short
    delay later. EN low holds it in reset, where its output latch keeps CMP.
    """

    def __init__(self, dut, model):
        self.dut = dut
        self.time = get_sim_time("ns")
        self.level = 0.0
        self.code = None
        self.decisions = 0
        self.targets = self.differences(model)
        value = dut.cmp.value
        self.output = int(value) if value.is_resolvable else 0
        dut.cmp.value = self.output

    @staticmethod
    def differences(model):
        return [model.detector.difference_mv(model.if_mv(code)) for code in CODES]

    def use(self, model):
        self.advance()
        self.targets = self.differences(model)

    def advance(self):
        now = get_sim_time("ns")
        if self.code is not None:
            target = self.targets[self.code]
            tau = ATTACK_NS if target > self.level else DECAY_NS
            self.level = target + (self.level - target) * math.exp(-(now - self.time) / tau)
        self.time = now

    def follow(self):
        self.advance()
        value = self.dut.code.value
        self.code = value.to_unsigned() if value.is_resolvable else None

    async def watch_code(self):
        self.follow()
        while True:
            await self.dut.code.value_change
            self.follow()

    async def run(self):
        edge = self.dut.clk.rising_edge
        while True:
            await edge
            if str(self.dut.en.value) != "1":
                continue
            self.advance()
            self.decisions += 1
            decision = int(self.level > 0)
            if decision != self.output:
                self.output = decision
                await Timer(COMPARATOR_DELAY_NS, "ns")
                self.dut.cmp.value = decision

    def start(self):
        cocotb.start_soon(self.watch_code())
        cocotb.start_soon(self.run())


class Bench:
    """Clock, stimulus and tallies of one test."""

    def __init__(self, dut, model, sample_ns=None):
        self.dut = dut
        self.log = dut._log
        self.checks = 0
        self.failures = 0
        self.unknown = 0
        self.searches = 0
        self.sampled_ns = None
        self.changes = 0
        self.clock = Clock(dut.clk, PERIOD_NS, "ns", impl="gpi")
        self.comparator = Comparator(dut, model)
        self.comparator.start()
        cocotb.start_soon(self.count_searches())
        cocotb.start_soon(self.watch_unknown())
        if sample_ns:
            cocotb.start_soon(self.sample_unknown(sample_ns))

    # tallies
    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failures += 1
            if self.failures <= MESSAGES:
                self.log.error("at %.0f ns: %s", get_sim_time("ns"), message)
        return condition

    def sample(self):
        """Count X or Z on CODE and CAL once a time step, in its read-only phase."""
        now = get_sim_time("ns")
        if now == self.sampled_ns:
            return
        self.sampled_ns = now
        for signal in (self.dut.code, self.dut.cal):
            if not signal.value.is_resolvable:
                self.unknown += 1
                if self.unknown <= MESSAGES:
                    self.log.error("at %.0f ns: %s reads %s", get_sim_time("ns"), signal._name, signal.value)

    async def watch_unknown(self):
        while True:
            await First(self.dut.code.value_change, self.dut.cal.value_change)
            await ReadOnly()
            self.changes += 1
            self.sample()

    async def sample_unknown(self, interval_ns):
        while True:
            await ReadOnly()
            self.sample()
            await Timer(interval_ns, "ns")

    async def count_searches(self):
        while True:
            await RisingEdge(self.dut.cal)
            self.searches += 1

    def finish(self, name):
        record = {"test": name, "checks": self.checks, "failures": self.failures,
                  "unknown_outputs": self.unknown, "searches": self.searches,
                  "decisions": self.comparator.decisions}
        path = os.environ.get("SAR_RESULTS")
        if path:
            with open(path, "a") as results:
                results.write(json.dumps(record) + "\n")
        self.log.info("%s: %d checks, %d failures, %d unknown outputs, %d searches",
                      name, self.checks, self.failures, self.unknown, self.searches)
        assert self.failures == 0 and self.unknown == 0, f"{name}: {self.failures} failures, {self.unknown} unknown outputs"

    # outputs
    def code(self):
        value = self.dut.code.value
        return value.to_unsigned() if value.is_resolvable else None

    def cal(self):
        value = self.dut.cal.value
        return int(value) if value.is_resolvable else None

    def use(self, model):
        self.comparator.use(model)

    # Inputs change only a quarter period from either clk edge, and CLK rests
    # low between calls, so a stopped clock is a call not made.
    async def cycles(self, count):
        if count <= 0:
            return
        await Timer(PERIOD_NS // 4, "ns")
        self.clock.start(start_high=True)
        await Timer((count - 1) * PERIOD_NS + 3 * PERIOD_NS // 4, "ns")
        self.clock.stop()

    async def pause(self, time_ns):
        await Timer(time_ns, "ns")

    async def settled(self):
        """Outputs in the same time step as the last input change, then 1 ns on."""
        await ReadOnly()
        code, cal = self.code(), self.cal()
        await Timer(1, "ns")
        return code, cal

    async def power_up(self, en=1, start=0):
        self.dut.rst_n.value = 0
        self.dut.en.value = en
        self.dut.start.value = start
        self.dut.clk.value = 0
        await self.pause(50)
        self.dut.rst_n.value = 1
        await self.pause(50)
        await self.cycles(4)

    async def hold(self, count, expected, what):
        """Run count cycles with no request; CAL must stay low and CODE at expected."""
        before = (self.code(), self.cal(), self.changes)
        await self.cycles(count)
        after = (self.code(), self.cal(), self.changes)
        self.check(before[:2] == after[:2] == (expected, 0) and after[2] == before[2],
                   f"{what}: code {before[0]} then {after[0]}, cal {before[1]} then {after[1]} over {count} cycles "
                   f"with {after[2] - before[2]} changes, expected code {expected} and cal 0 throughout")

    # searches
    async def begin(self):
        """Raise start and run to the edge that takes the request; start falls after START_HOLD edges."""
        self.dut.start.value = 1
        for edge in range(1, START_HOLD + 2):
            await self.cycles(1)
            if edge == START_HOLD:
                self.dut.start.value = 0
            if self.cal() == 1:
                return True
        self.dut.start.value = 0
        self.check(False, f"no search within {START_HOLD + 1} edges of start rising")
        return False

    async def finish_search(self, edges=0, release=None):
        """Run from `edges` edges after the request to the end of the search; returns the code left on CODE.

        A start held high during the search falls after edge `release`.
        """
        if release is not None and release < SEARCH_EDGES:
            await self.cycles(release - edges)
            self.dut.start.value = 0
            edges = release
        await self.cycles(SEARCH_EDGES - 1 - edges)
        running = self.cal()
        await self.cycles(1)
        ended = self.cal()
        if release is not None:
            self.dut.start.value = 0
        self.check(running == 1 and ended == 0,
                   f"CAL reads {running} on edge {SEARCH_EDGES - 1} and {ended} on edge {SEARCH_EDGES} of the search")
        return self.code()

    async def search(self):
        if not await self.begin():
            return None
        return await self.finish_search()

    async def settle_at(self, previous):
        """Commit `previous` with a search, unless it is the code already."""
        if self.cal() == 0 and self.code() == previous:
            return
        self.use(law(previous + 0.01))
        result = await self.search()
        self.check(result == previous, f"setting previous code {previous}: search ended at {result}")


async def started(dut, model):
    bench = Bench(dut, model)
    await bench.power_up()
    bench.check(bench.code() == RESET_CODE and bench.cal() == 0,
                f"after reset: code {bench.code()}, cal {bench.cal()}")
    return bench


@cocotb.test(skip=not MAIN)
async def targets(dut):
    bench = await started(dut, law(RESET_CODE + 0.01))
    for previous in PREVIOUS_CODES:
        for crossing in CROSSINGS:
            await bench.settle_at(previous)
            model = law(crossing)
            bench.use(model)
            result = await bench.search()
            bench.check(result == model.target_code(),
                        f"from {previous}, crossing at {crossing:g}: code {result}, model {model.target_code()}")
    bench.finish("targets")


@cocotb.test(skip=not MAIN)
async def abort(dut):
    bench = await started(dut, law(OLD_CODE + 0.5))
    for step in range(1, STEPS + 1):
        for count in (0, 1, WAIT - 2, WAIT - 1):
            for trailing in (0, 1, 2):
                case = f"EN low at step {step}, count {count}, {trailing} trailing edges"
                await bench.settle_at(OLD_CODE)
                bench.use(law(NEW_CROSSING))
                if not await bench.begin():
                    continue
                await bench.cycles(WAIT * (step - 1) + count)
                bench.check(bench.cal() == 1, f"{case}: search not running before EN fell")
                bench.dut.en.value = 0
                code, cal = await bench.settled()
                bench.check(code == OLD_CODE and cal == 0, f"{case}: at once code {code}, cal {cal}")

                # a trailing edge may still commit a search whose last decision was made
                await bench.cycles(trailing)
                allowed = (OLD_CODE, NEW_CODE) if (step == STEPS and count == WAIT - 1 and trailing) else (OLD_CODE,)
                code = bench.code()
                bench.check(code in allowed and bench.cal() == 0,
                            f"{case}: after trailing edges code {code}, cal {bench.cal()}, expected one of {allowed}")
                await bench.pause(200)
                bench.dut.en.value = 1
                await bench.hold(100, code, f"{case}, EN high again")
    bench.finish("abort")


@cocotb.test(skip=not MAIN)
async def enable_toggle(dut):
    bench = await started(dut, law(OLD_CODE + 0.5))
    await bench.settle_at(OLD_CODE)
    bench.use(law(NEW_CROSSING))

    # idle, then inside step 3
    for phase, edges in (("idle", None), ("step 3, count 1", 2 * WAIT + 1)):
        if edges is not None and await bench.begin():
            await bench.cycles(edges)
        for level in (0, 1, 0):
            await bench.pause(100)
            bench.dut.en.value = level
            code, cal = await bench.settled()
            bench.check(code == OLD_CODE and cal == 0, f"{phase}: EN to {level} with CLK stopped: code {code}, cal {cal}")
        await bench.pause(100)
        bench.dut.en.value = 1
        await bench.hold(100, OLD_CODE, f"{phase}: EN low, high, low with CLK stopped, then high")

    result = await bench.search()
    bench.check(result == NEW_CODE, f"fresh request after the toggles: code {result}")
    bench.finish("enable_toggle")


@cocotb.test(skip=not MAIN)
async def start_level(dut):
    bench = await started(dut, law(OLD_CODE + 0.5))
    await bench.settle_at(OLD_CODE)
    bench.use(law(NEW_CROSSING))

    # EN rising with start already high
    bench.dut.en.value = 0
    await bench.pause(100)
    bench.dut.start.value = 1
    await bench.pause(100)
    bench.dut.en.value = 1
    await bench.hold(100, OLD_CODE, "EN rising with start high")
    bench.dut.start.value = 0
    await bench.cycles(START_HOLD)
    result = await bench.search()
    bench.check(result == NEW_CODE, f"fresh request after EN rose with start high: code {result}")

    # start held high across an abort and EN rising
    await bench.settle_at(OLD_CODE)
    bench.use(law(NEW_CROSSING))
    if await bench.begin():
        bench.dut.start.value = 1
        await bench.cycles(2 * WAIT + 1)
        bench.dut.en.value = 0
        await bench.pause(200)
        bench.dut.en.value = 1
        await bench.hold(100, OLD_CODE, "start held across an abort and EN rising")
        bench.dut.start.value = 0
        await bench.cycles(START_HOLD)
        result = await bench.search()
        bench.check(result == NEW_CODE, f"fresh request after the held start: code {result}")
    bench.finish("start_level")


@cocotb.test(skip=not MAIN)
async def request_during_search(dut):
    bench = await started(dut, law(OLD_CODE + 0.5))
    for step, count in ((2, 30), (STEPS, WAIT - 4), (STEPS, WAIT - 3)):
        await bench.settle_at(OLD_CODE)
        bench.use(law(NEW_CROSSING))
        before = bench.searches
        if not await bench.begin():
            continue
        edges = WAIT * (step - 1) + count
        await bench.cycles(edges)

        # a second request, START_HOLD periods long
        bench.dut.start.value = 1
        result = await bench.finish_search(edges, release=edges + START_HOLD)
        case = f"second request at step {step}, count {count}"
        bench.check(result == NEW_CODE, f"{case}: code {result}")
        await bench.hold(50, NEW_CODE, f"{case}, after the search")
        bench.check(bench.searches - before == 1, f"{case}: {bench.searches - before} searches")
    bench.finish("request_during_search")


@cocotb.test(skip=not MAIN)
async def start_held(dut):
    bench = await started(dut, law(OLD_CODE + 0.5))
    await bench.settle_at(OLD_CODE)
    bench.use(law(NEW_CROSSING))
    before = bench.searches
    bench.dut.start.value = 1
    await bench.cycles(START_HOLD + SEARCH_EDGES)
    await bench.hold(2000 - START_HOLD - SEARCH_EDGES, NEW_CODE, "start held high after the search")
    bench.dut.start.value = 0
    bench.check(bench.searches - before == 1, f"start held for 2000 cycles: {bench.searches - before} searches")
    await bench.hold(20, NEW_CODE, "start falling after 2000 cycles")
    bench.finish("start_held")


@cocotb.test(skip=not MAIN)
async def power_down(dut):
    bench = await started(dut, law(OLD_CODE + 0.5))
    result = await bench.search()
    bench.check(result == OLD_CODE, f"first search from reset: code {result}")
    for trailing in (0, 2):
        await bench.settle_at(OLD_CODE)
        bench.use(law(NEW_CROSSING))
        result = await bench.search()
        bench.check(result == NEW_CODE, f"search before power-down: code {result}")
        await bench.cycles(5)
        bench.dut.en.value = 0
        code, cal = await bench.settled()
        bench.check(code == NEW_CODE and cal == 0, f"EN falling after a search: code {code}, cal {cal}")
        await bench.cycles(trailing)
        await bench.pause(10000)
        bench.check(bench.code() == NEW_CODE and bench.cal() == 0,
                    f"power-down with {trailing} trailing edges: code {bench.code()}, cal {bench.cal()}")
        bench.dut.en.value = 1
        await bench.hold(100, NEW_CODE, f"power-up after a search, {trailing} trailing edges")
    bench.finish("power_down")


@cocotb.test(skip=MAIN)
async def reset(dut):
    """One power-up order from time 0, picked by SAR_RESET_ORDER."""
    order = RESET_ORDER
    assert order in RESET_ORDERS, f"unknown reset order {order}"
    en = 0 if order in ("en_low", "clock_last") else 1
    start = 1 if order == "start_high" else 0
    dut.rst_n.value = 0
    dut.en.value = en
    dut.start.value = start
    dut.clk.value = 0
    bench = Bench(dut, law(NEW_CROSSING), sample_ns=PERIOD_NS // 4)

    if order == "clock_first":
        await bench.cycles(10)
        dut.rst_n.value = 1
    elif order == "clock_last":
        await bench.pause(100)
        dut.rst_n.value = 1
        dut.en.value = 1
        await bench.pause(1000)
    else:
        await bench.pause(100)
        dut.rst_n.value = 1
        await bench.pause(50)
    if order == "en_low":
        await bench.cycles(10)
        dut.en.value = 1

    await bench.hold(100, RESET_CODE, f"{order}: after reset")
    dut.start.value = 0
    await bench.cycles(START_HOLD)
    result = await bench.search()
    bench.check(result == NEW_CODE, f"{order}: first search: code {result}")
    bench.check(bench.searches == 1, f"{order}: {bench.searches} searches")
    bench.finish(f"reset_{order}")
