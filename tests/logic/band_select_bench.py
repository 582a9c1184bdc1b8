import json
import os
import pathlib
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from mystank.model import SEARCH_TUNE
from mystank.search import PRESCALE, REFERENCE_WAIT_CYCLES, WINDOW_S, search, target_count
from views import generate

REFERENCE_PS = 25_000
BIAS_CYCLES = REFERENCE_WAIT_CYCLES
SETTLE_CYCLES = 8
WINDOW_CYCLES = 128
TIMEOUT_CYCLES = 32
SEARCH_CYCLES = 5 * (SETTLE_CYCLES + WINDOW_CYCLES + TIMEOUT_CYCLES + 4)
COUNT_TOLERANCE = 2
JITTER = 0.003
CHIP_SPREAD = 0.06
BAND_TARGETS_GHZ = (2.400, 2.4205, 2.441, 2.4625, 2.4835)

CASES_FILE = pathlib.Path(__file__).resolve().parents[1] / "cases" / "typical_frequencies.json"
TYPICAL_HZ = [frequency * 1e9 for frequency in json.loads(CASES_FILE.read_text())["frequencies_ghz"]]
VIEW_FILE = pathlib.Path(__file__).resolve().parents[2] / "views" / "mystank_vco.sv"


def view_frequencies():
    """Each corner's frequency per code at the search's vtune, from the SystemVerilog view's tables."""
    point = int(abs(generate.TUNES - SEARCH_TUNE).argmin())
    if abs(generate.TUNES[point] - SEARCH_TUNE) > 1e-9:
        raise ValueError(f"the views hold no vtune point at {SEARCH_TUNE} V")
    return {corner: [float(value) for value in frequency[point]]
            for corner, (frequency, _, _) in generate.parse_sv_view(VIEW_FILE).items()}


def scaled(factor):
    return [frequency * factor for frequency in TYPICAL_HZ]


def ideal_count(frequency_hz):
    return frequency_hz / PRESCALE * WINDOW_S


def now_ps():
    return get_sim_time("ps")


class Tally:
    def __init__(self, log):
        self.log = log
        self.checks = 0
        self.cases = 0
        self.failures = []

    def check(self, case, passed, what):
        self.checks += 1
        if not passed:
            self.failures.append(f"{case}: {what}")
            self.log.error("FAIL %s: %s", case, what)
        return passed


class Vco:
    """div16 as a clock of period 16/f(band), with a seeded start phase and period jitter."""

    def __init__(self, dut, frequencies_hz, seed, jitter=JITTER, phase=None):
        self.dut = dut
        self.frequencies = frequencies_hz
        self.rng = random.Random(seed)
        self.jitter = jitter
        self.phase = phase
        self.alive = frequencies_hz is not None
        self.task = None

    def period_ps(self):
        band = self.dut.band.value
        code = int(band) if band.is_resolvable else 0
        return 1e12 * PRESCALE / self.frequencies[code] * (1.0 + self.jitter * self.rng.gauss(0.0, 1.0))

    async def wait_until(self, time_ps):
        await Timer(max(1, round(time_ps) - now_ps()), "ps")

    async def run(self):
        self.dut.div16.value = 0
        while not self.alive:
            await Timer(1, "us")
        period = self.period_ps()
        # a phase of 0 puts the rising edges on the reference's rising edges
        if self.phase is None:
            edge = now_ps() + self.rng.random() * period
        else:
            edge = (now_ps() // REFERENCE_PS + 1) * REFERENCE_PS + self.phase * period
        while self.alive:
            await self.wait_until(edge)
            self.dut.div16.value = 1
            period = self.period_ps()
            await self.wait_until(edge + period / 2)
            self.dut.div16.value = 0
            edge += period

    def start(self):
        self.task = cocotb.start_soon(self.run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None
        self.dut.div16.value = 0


class Monitor:
    """Windows, latched counts and band changes, as the RTL makes them."""

    def __init__(self, dut):
        self.dut = dut
        self.windows = []
        self.counts = []
        self.band_changes = [0]
        self.busy_falls = 0
        self.on_count = None
        for watch in (self.watch_windows, self.watch_counts, self.watch_band, self.watch_busy):
            cocotb.start_soon(watch())

    def clear(self):
        self.windows.clear()
        self.counts.clear()
        self.busy_falls = 0

    async def watch_windows(self):
        while True:
            await RisingEdge(self.dut.window_enable)
            opened = now_ps()
            await FallingEdge(self.dut.window_enable)
            self.windows.append((opened, now_ps()))

    async def watch_counts(self):
        while True:
            await RisingEdge(self.dut.count_valid)
            await ReadOnly()
            self.counts.append((int(self.dut.band.value), int(self.dut.measured.value)))
            if self.on_count is not None:
                self.on_count(len(self.counts))

    async def watch_band(self):
        while True:
            await ValueChange(self.dut.band)
            self.band_changes.append(now_ps())

    async def watch_busy(self):
        while True:
            await FallingEdge(self.dut.busy)
            self.busy_falls += 1


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.tally = Tally(dut._log)
        self.monitor = Monitor(dut)
        self.vco = None
        self.released_ps = 0

    def outputs(self):
        return {name: getattr(self.dut, name).value for name in ("band", "busy", "done", "error")}

    def known(self, value):
        return value.is_resolvable

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    async def reset(self, case, frequencies_hz, seed, jitter=JITTER, phase=None, start_held=False, release_edges=2):
        if self.vco is not None:
            self.vco.stop()
        self.dut.start.value = 1 if start_held else 0
        await Timer(3_100, "ps")
        self.dut.rst_n.value = 0
        await Timer(1, "ns")
        for name, value in self.outputs().items():
            self.tally.check(case, self.known(value) and int(value) == 0, f"{name} is {value} in reset, expected 0")
        self.vco = Vco(self.dut, frequencies_hz, seed, jitter, phase)
        self.vco.start()
        await Timer(97_300, "ps")
        self.dut.rst_n.value = 1
        self.released_ps = now_ps()
        self.monitor.clear()
        await self.cycles(release_edges)

    async def pulse_start(self):
        await FallingEdge(self.dut.clk)
        self.dut.start.value = 1
        await FallingEdge(self.dut.clk)
        self.dut.start.value = 0

    async def wait_end(self, case, limit):
        for _ in range(limit):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            if self.dut.done.value == 1 and self.dut.busy.value == 0:
                await RisingEdge(self.dut.clk)
                return True
        self.tally.check(case, False, f"no end within {limit} reference cycles")
        return False

    def check_windows(self, case, frequencies_hz):
        """Window length, settling, and each latched count against the frequency of its code."""
        for index, (opened, closed) in enumerate(self.monitor.windows):
            self.tally.check(case, closed - opened == WINDOW_CYCLES * REFERENCE_PS,
                             f"window {index} lasts {(closed - opened) / REFERENCE_PS} cycles")
            last_change = max(change for change in self.monitor.band_changes if change <= opened)
            self.tally.check(case, opened - last_change >= SETTLE_CYCLES * REFERENCE_PS,
                             f"window {index} opens {(opened - last_change) / REFERENCE_PS} cycles after a band change")
            changed_inside = [change for change in self.monitor.band_changes if opened < change <= closed]
            self.tally.check(case, not changed_inside, f"band changes inside window {index}")
        if self.monitor.windows:
            first = self.monitor.windows[0][0]
            self.tally.check(case, first - self.released_ps >= BIAS_CYCLES * REFERENCE_PS,
                             f"first window opens {(first - self.released_ps) / REFERENCE_PS} cycles after reset")
        for index, (code, count) in enumerate(self.monitor.counts):
            ideal = ideal_count(frequencies_hz[code])
            self.tally.check(case, abs(count - ideal) <= COUNT_TOLERANCE,
                             f"window {index} at code {code} latched {count}, ideal {ideal:.2f}")

    def reference(self, case, target):
        """The Python search fed the latched counts in order, with the code of each window held to the one it asks for."""
        counts = iter(enumerate(self.monitor.counts))
        short = []

        def measure(code):
            index, (measured_code, count) = next(counts, (None, (None, None)))
            if index is None:
                short.append(code)
                return target
            self.tally.check(case, measured_code == code, f"window {index} at code {measured_code}, reference asks for {code}")
            return count

        chosen = search(measure, target)
        return chosen, short

    async def search_case(self, case, frequencies_hz, target_hz=None, target=None, hold_done=True):
        self.tally.cases += 1
        target = target_count(target_hz) if target is None else target
        self.dut.target.value = target
        self.monitor.clear()
        await self.pulse_start()
        await ReadOnly()
        self.tally.check(case, self.dut.busy.value == 1 and self.dut.done.value == 0,
                         f"busy {self.dut.busy.value} and done {self.dut.done.value} after start")
        ended = await self.wait_end(case, BIAS_CYCLES + SEARCH_CYCLES)
        await self.finish(case, frequencies_hz, target, ended, hold_done)

    async def finish(self, case, frequencies_hz, target, ended, hold_done=True, dead_after=None):
        self.check_windows(case, frequencies_hz)
        chosen, short = self.reference(case, target)
        outputs = self.outputs()
        if dead_after is None:
            self.tally.check(case, not short, f"the RTL ended after {len(self.monitor.counts)} windows, the reference asks for more")
            self.tally.check(case, len(self.monitor.counts) == len(self.monitor.windows),
                             f"{len(self.monitor.windows)} windows, {len(self.monitor.counts)} counts")
            self.tally.check(case, ended and self.known(outputs["band"]) and int(outputs["band"]) == chosen,
                             f"band {outputs['band']}, reference {chosen}")
            self.tally.check(case, outputs["error"] == 0, f"error {outputs['error']}")
        else:
            self.tally.check(case, len(self.monitor.counts) == dead_after,
                             f"{len(self.monitor.counts)} counts latched, the VCO stopped after {dead_after}")
            self.tally.check(case, bool(short), "the RTL ended on a search that the reference completes")
            self.tally.check(case, outputs["error"] == 1, f"error {outputs['error']} with a dead VCO")
        self.tally.check(case, outputs["done"] == 1 and outputs["busy"] == 0,
                         f"done {outputs['done']} busy {outputs['busy']} at the end")
        self.tally.check(case, self.monitor.busy_falls == 1, f"busy fell {self.monitor.busy_falls} times")
        if hold_done:
            band = outputs["band"]
            await self.cycles(16)
            after = self.outputs()
            self.tally.check(case, after["done"] == 1 and after["band"] == band, "done or band did not hold")
        self.dut._log.info("%s: windows %s, band %s, reference %s", case, self.monitor.counts, outputs["band"], chosen)


@cocotb.test()
async def band_select_cases(dut):
    bench = Bench(dut)
    tally = bench.tally
    dut.rst_n.value = 1
    dut.start.value = 0
    dut.div16.value = 0
    dut.target.value = 0
    Clock(dut.clk, REFERENCE_PS, unit="ps").start()

    # targets across the band at typical, fast and slow chips
    seed = 1000
    for chip, factor in (("typical", 1.0), ("fast", 1.0 + CHIP_SPREAD), ("slow", 1.0 - CHIP_SPREAD)):
        frequencies = scaled(factor)
        seed += 1
        await bench.reset(chip, frequencies, seed)
        for target_ghz in BAND_TARGETS_GHZ:
            await bench.search_case(f"{chip} {target_ghz} GHz", frequencies, target_ghz * 1e9)

    # midway between codes 3 and 4, then targets below code 7 and above code 0
    frequencies = scaled(1.0)
    await bench.reset("typical edges", frequencies, 1011)
    middle = (TYPICAL_HZ[3] + TYPICAL_HZ[4]) / 2
    await bench.search_case("typical midway between codes 3 and 4", frequencies, middle)
    await bench.search_case("typical below code 7", frequencies, TYPICAL_HZ[7] - 50e6)
    await bench.search_case("typical above code 0", frequencies, TYPICAL_HZ[0] + 50e6)
    await bench.search_case("typical target count 0", frequencies, target=0)
    await bench.search_case("typical target count 1023", frequencies, target=1023)

    # Every code on the 5 MHz grid of one count and no jitter, so each count is exact and the final pair
    # of windows ties on these targets.
    frequencies = [round(frequency / 5e6) * 5e6 for frequency in TYPICAL_HZ]
    counts = [round(ideal_count(frequency)) for frequency in frequencies]
    await bench.reset("exact counts", frequencies, 1012, jitter=0.0)
    for upper in (2, 3):
        target = (counts[upper] + counts[upper + 1]) // 2
        case = f"exact tie of codes {upper} and {upper + 1}"
        await bench.search_case(case, frequencies, target=target)
        final = bench.monitor.counts[-2:]
        tally.check(case, len(final) == 2 and abs(final[0][1] - target) == abs(final[1][1] - target),
                    f"final windows {final} do not tie on {target}")

    # one code at exactly 2.56 GHz, so div16 is four times the reference
    for code, phase, seed in ((1, 0.0, 1021), (0, None, 1022)):
        frequencies = scaled(2.56e9 / TYPICAL_HZ[code])
        case = f"code {code} at 2.56 GHz"
        await bench.reset(case, frequencies, seed, jitter=0.0, phase=phase)
        await bench.search_case(f"{case}, 2.56 GHz target", frequencies, 2.56e9)
        await bench.search_case(f"{case}, 2.4835 GHz target", frequencies, 2.4835e9)

    # dead VCO from reset
    case = "dead VCO"
    tally.cases += 1
    await bench.reset(case, None, 1031)
    dut.target.value = target_count(2.44e9)
    await bench.pulse_start()
    ended = await bench.wait_end(case, BIAS_CYCLES + SEARCH_CYCLES)
    await bench.finish(case, scaled(1.0), target_count(2.44e9), ended, dead_after=0)

    # VCO that stops after two windows
    case = "VCO stops after two windows"
    tally.cases += 1
    frequencies = scaled(1.0)
    await bench.reset(case, frequencies, 1032)

    def stop_vco(windows):
        if windows == 2:
            bench.vco.alive = False

    bench.monitor.on_count = stop_vco
    dut.target.value = target_count(2.44e9)
    await bench.pulse_start()
    ended = await bench.wait_end(case, BIAS_CYCLES + SEARCH_CYCLES)
    bench.monitor.on_count = None
    await bench.finish(case, frequencies, target_count(2.44e9), ended, dead_after=2)

    # reset in mid-search, then a whole search
    case = "reset in mid-search"
    tally.cases += 1
    frequencies = scaled(1.0)
    await bench.reset(case, frequencies, 1041)
    dut.target.value = target_count(2.44e9)
    await bench.pulse_start()
    for _ in range(BIAS_CYCLES + SEARCH_CYCLES):
        await RisingEdge(dut.clk)
        if len(bench.monitor.counts) >= 2:
            break
    await bench.cycles(50)
    tally.check(case, len(bench.monitor.counts) == 2 and dut.window_enable.value == 1, "reset not in the third window")
    await bench.reset(case, frequencies, 1042)
    await bench.cycles(BIAS_CYCLES + 16)
    tally.check(case, not bench.monitor.windows and dut.busy.value == 0 and dut.done.value == 0,
                "a window or a busy search after reset without a start")
    await bench.search_case(f"{case}, search after", frequencies, 2.44e9)

    # start while busy is ignored and the search runs on
    case = "start while busy"
    frequencies = scaled(1.0 - CHIP_SPREAD / 2)
    await bench.reset(case, frequencies, 1051)

    def second_start(windows):
        if windows == 2:
            cocotb.start_soon(bench.pulse_start())

    bench.monitor.on_count = second_start
    await bench.search_case(case, frequencies, 2.45e9)
    bench.monitor.on_count = None

    # The logic leaves reset on the second clock edge after rst_n rises, so a start pulse on the first
    # edge is not seen and one on the third waits out the bias settling.
    case = "start on the first edge after reset"
    tally.cases += 1
    frequencies = scaled(1.0)
    await bench.reset(case, frequencies, 1062, release_edges=0)
    await bench.pulse_start()
    await bench.cycles(BIAS_CYCLES + SEARCH_CYCLES)
    tally.check(case, not bench.monitor.windows and dut.busy.value == 0 and dut.done.value == 0,
                f"{len(bench.monitor.windows)} windows, busy {dut.busy.value}, done {dut.done.value}")

    case = "start right after reset"
    frequencies = scaled(1.0 + CHIP_SPREAD / 2)
    await bench.reset(case, frequencies, 1061)
    await bench.search_case(case, frequencies, 2.43e9)
    first = bench.monitor.windows[0][0] if bench.monitor.windows else 0
    tally.check(case, first - bench.released_ps <= (BIAS_CYCLES + SETTLE_CYCLES + 4) * REFERENCE_PS,
                f"first window opens {(first - bench.released_ps) / REFERENCE_PS} cycles after reset")

    # start held high through reset runs one search only
    case = "start held through reset"
    tally.cases += 1
    frequencies = scaled(1.0)
    dut.target.value = target_count(2.47e9)
    await bench.reset(case, frequencies, 1071, start_held=True)
    ended = await bench.wait_end(case, BIAS_CYCLES + SEARCH_CYCLES)
    await bench.finish(case, frequencies, target_count(2.47e9), ended)
    windows = len(bench.monitor.windows)
    await bench.cycles(SEARCH_CYCLES)
    tally.check(case, len(bench.monitor.windows) == windows and dut.done.value == 1, "a held start ran a second search")
    dut.start.value = 0

    # targets across the band on each corner's table from the views, at the search's vtune
    for index, (corner, frequencies) in enumerate(view_frequencies().items()):
        await bench.reset(f"{corner} view", frequencies, 1100 + index)
        for target_ghz in BAND_TARGETS_GHZ:
            await bench.search_case(f"{corner} view {target_ghz} GHz", frequencies, target_ghz * 1e9)

    summary = {
        "complete": True,
        "cases": tally.cases,
        "checks": tally.checks,
        "failures": len(tally.failures),
        "failed": tally.failures,
    }
    pathlib.Path(os.environ["LOGIC_SUMMARY"]).write_text(json.dumps(summary, indent=2) + "\n")
