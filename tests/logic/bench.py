"""Logic bench driver and checks"""
import bisect
import dataclasses
import re
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from plant import Plant, PS

ROOT = Path(__file__).resolve().parents[2]
OUTPUTS = ("band", "pump", "hold", "pdb", "div_rstb", "reg_rdata", "locked", "lol")
LOCK_CYCLES = 256
LOCK_BUDGET_US = 20.0
WINDOW_V = (0.40, 1.00)

# Cycles from a divided edge to the lock detector's verdict on it, with one to spare
DETECT_LATENCY = 5

# From a band change to the first divided edge that a search window counts
WAIT_CYCLES = 8

ADDR_BAND, ADDR_PUMP, ADDR_STATUS = 0x0, 0x1, 0x2


def pump_table():
    """{band: code} from the pump_table.svh that the RTL includes."""
    path = ROOT / "rtl" / "pump_table.svh"
    table = {int(band): int(code) for band, code in
             re.findall(r"4'd(\d+)\s*:\s*pump_for_band\s*=\s*4'd(\d+)\s*;", path.read_text())}
    if sorted(table) != list(range(16)):
        raise ValueError(f"{path.name} does not give a pump code for each of the 16 bands")
    return table


@dataclasses.dataclass
class Sample:
    """The outputs just after a reference rising edge (or where it would be, while stopped)."""
    t_ps: int
    locked: int
    lol: int
    hold: int
    band: int
    pump: int
    pdb: int
    div_rstb: int
    vctrl: float
    c1: float
    slip: int
    ref: bool


class Bench:
    """Drives clk_ref and clk_div around the plant, samples the outputs once a reference period,
    and gives the cases the register port and the checks that hold in every case."""

    def __init__(self, dut, params, period_ps, freq_scale=1.0, name="case"):
        self.dut = dut
        self.name = name
        self.plant = Plant(params, period_ps, freq_scale)
        self.period = period_ps
        self.ref_running = True
        self.samples = []
        self.unknown = set()
        self.t0 = 0
        self.release_ps = None
        self.closes = []
        self.div_rises = []
        self.ref_rises = []
        self.table = pump_table()
        self.pump_writes = []
        self.problems = []
        self.band_changes = []
        self.window_opens = []
        self.div_counts = []
        self.band_moved_closed = None

    def info(self, text):
        self.dut._log.info(f"{self.name}: {text}")

    def fail(self, text):
        self.problems.append(text)
        self.dut._log.warning(f"{self.name}: {text}")

    def expect(self, condition, text):
        if not condition:
            self.fail(text)
        return bool(condition)

    # clocks and plant

    def read(self):
        out = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if value.is_resolvable:
                out[name] = int(value)
            else:
                if self.release_ps is not None:
                    self.unknown.add(name)
                out[name] = 0
        return out

    def slip(self, t_ps):
        """Divided edges less reference edges since the loop last closed, each divided edge
        counted against its nearest reference edge."""
        if not self.closes:
            return 0
        close, half = self.closes[-1], self.period // 2
        div = bisect.bisect_right(self.div_rises, t_ps - half) - bisect.bisect_right(self.div_rises, close - half)
        ref = bisect.bisect_right(self.ref_rises, t_ps) - bisect.bisect_right(self.ref_rises, close)
        return div - ref

    async def drive(self):
        """The reference and the plant, half a period at a time."""
        dut, half = self.dut, self.period // 2
        self.t0 = t = int(get_sim_time("ps"))
        due, rising, last_hold = [], True, 1
        while True:
            # Reference edge, with any divided edge due at the same time
            if self.ref_running:
                dut.clk_ref.value = int(rising)
            for _, level in due:
                dut.clk_div.value = level
            due = []
            await ReadOnly()
            out = self.read()
            local = t - self.t0
            if rising and self.ref_running:
                self.plant.loop.ref_edge(local * PS)
                self.ref_rises.append(t)
            if rising:
                if last_hold and not out["hold"]:
                    self.closes.append(t)
                last_hold = out["hold"]
                self.samples.append(Sample(t, out["locked"], out["lol"], out["hold"], out["band"], out["pump"],
                                           out["pdb"], out["div_rstb"], self.plant.loop.vctrl,
                                           float(self.plant.loop.x[0]), self.slip(t), self.ref_running))
            events = self.plant.apply(local, out) + self.plant.advance(local + half)

            # Divided edges inside this half period; one that falls on the next reference edge
            # goes out with it
            for when, level in events:
                when = max(when + self.t0, t + 1)
                if level:
                    self.div_rises.append(min(when, t + half))
                if when >= t + half:
                    due.append((when, level))
                    continue
                now = int(get_sim_time("ps"))
                if when > now:
                    await Timer(when - now, unit="ps")
                dut.clk_div.value = level
            t += half
            await Timer(t - int(get_sim_time("ps")), unit="ps")
            rising = not rising

    async def watch_band(self):
        """Note every band change as it happens, and any that comes while HOLD is low."""
        dut = self.dut
        while True:
            await dut.band.value_change
            await ReadOnly()
            if self.release_ps is None or not dut.band.value.is_resolvable:
                continue
            t = int(get_sim_time("ps"))
            self.band_changes.append((t, int(dut.band.value)))
            if self.band_moved_closed is None and dut.hold.value.is_resolvable and not int(dut.hold.value):
                self.band_moved_closed = (t, int(dut.band.value))

    async def watch_count(self):
        """Note the divided clock's count after each of its edges, and each search window's
        opening value of the count as the search takes it."""
        dut = self.dut
        counter, search = dut.div_counter, dut.search

        async def divided():
            while True:
                await RisingEdge(dut.clk_div)
                await ReadOnly()
                if counter.binary.value.is_resolvable:
                    self.div_counts.append((int(get_sim_time("ps")), int(counter.binary.value)))

        cocotb.start_soon(divided())
        while True:
            await FallingEdge(dut.clk_ref)
            await ReadOnly()
            if self.release_ps is not None and search.window_open.value.is_resolvable and int(search.window_open.value):
                self.window_opens.append((int(get_sim_time("ps")) + self.period // 2, int(dut.div_count.value)))

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_ref.value = 0
        dut.clk_div.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        await Timer(1, unit="ps")
        cocotb.start_soon(self.drive())
        cocotb.start_soon(self.watch_band())
        cocotb.start_soon(self.watch_count())
        await self.cycles(reset_cycles)
        await FallingEdge(dut.clk_ref)
        dut.rst_n.value = 1
        self.release_ps = int(get_sim_time("ps"))
        self.info(f"reset released; reference {1e6 / self.period:.3f} MHz, target {16e6 / self.period:.1f} MHz")

    async def cycles(self, count):
        await Timer(count * self.period, unit="ps")

    async def until(self, condition, max_cycles):
        """Wait until condition(latest sample) holds; return the sample, or None."""
        for _ in range(max_cycles):
            await Timer(self.period, unit="ps")
            if self.samples and condition(self.samples[-1]):
                return self.samples[-1]
        return None

    def drop_divided_edges(self, count):
        self.plant.drop += count

    def stop_reference(self):
        self.ref_running = False

    def restart_reference(self):
        self.ref_running = True

    # register port

    async def write(self, address, data):
        """Write a register; returns the time of the reference edge that took the write."""
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_we.value = 1
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        await RisingEdge(dut.clk_ref)
        taken = int(get_sim_time("ps"))
        if address == ADDR_PUMP:
            self.pump_writes.append((taken, bool(data & 0x80), data & 0xF))
        await FallingEdge(dut.clk_ref)
        dut.reg_we.value = 0
        return taken

    async def read_register(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = address
        await RisingEdge(dut.clk_ref)
        await FallingEdge(dut.clk_ref)
        return int(dut.reg_rdata.value)

    async def status(self):
        value = await self.read_register(ADDR_STATUS)
        return dict(locked=value >> 7 & 1, lol=value >> 6 & 1, searched=value >> 5 & 1, cal_fail=value >> 4 & 1,
                    band=value & 0xF)

    # what the samples show

    def us(self, t_ps):
        return (t_ps - self.release_ps) * 1e-6

    def after_release(self):
        return [s for s in self.samples if s.t_ps > self.release_ps]

    def rises(self, field):
        """Samples at which an output rose."""
        samples = self.after_release()
        return [b for a, b in zip(samples, samples[1:]) if not getattr(a, field) and getattr(b, field)]

    def lock_time_us(self, after_ps=None):
        after = self.release_ps if after_ps is None else after_ps
        rise = next((s for s in self.rises("locked") if s.t_ps > after), None)
        return None if rise is None else (rise.t_ps - after) * 1e-6

    def searches(self):
        """Samples at which a band search began: HOLD high, the first trial (band 8) applied, and
        the second trial (4 or 12) the next band driven."""
        samples = self.after_release()
        found = []
        for i in range(1, len(samples)):
            a, b = samples[i - 1], samples[i]
            if b.hold and b.band == 8 and a.band != 8:
                after = next((s for s in samples[i + 1:] if s.band != 8), None)
                if after is not None and after.hold and after.band in (4, 12):
                    found.append(b)
        return found

    def first_counted_edges(self):
        """For each search window: (band change, first divided edge that the window counts), ps."""
        out = []
        rises = [t for t, _ in self.div_counts]
        for opened, value in self.window_opens:
            change = max((t for t, _ in self.band_changes if t < opened), default=None)
            if change is None:
                continue
            start = bisect.bisect_right(rises, change)
            first = next((t for t, count in self.div_counts[start:] if count == (value + 1) % 256), None)
            out.append((change, first))
        return out

    def lol_rises(self):
        return self.rises("lol")

    # checks that hold in every case

    def check_always(self):
        samples = self.after_release()
        self.expect(not self.unknown, f"outputs unknown after reset release: {sorted(self.unknown)}")

        # Pump code from the table unless overridden; it follows the band one cycle later, once
        # the reset has left the reference domain
        for a, b in zip(samples[3:], samples[4:]):
            writes = [w for w in self.pump_writes if w[0] <= a.t_ps]
            expected = writes[-1][2] if writes and writes[-1][1] else self.table[a.band]
            if b.pump != expected:
                self.fail(f"pump {b.pump} at {self.us(b.t_ps):.2f} us, expected {expected} (band {a.band})")
                break

        # The band moves only while HOLD is high, and LOCKED only while it is low
        if self.band_moved_closed is not None:
            t, band = self.band_moved_closed
            self.fail(f"band moved to {band} with HOLD low at {self.us(t):.3f} us")
        for a, b in zip(samples, samples[1:]):
            if b.band != a.band and not b.hold:
                self.fail(f"band moved {a.band} -> {b.band} with the loop closed at {self.us(b.t_ps):.2f} us")
                break
        for s in samples:
            if s.locked and s.hold:
                self.fail(f"LOCKED with HOLD high at {self.us(s.t_ps):.2f} us")
                break

        # Each search window counts from WAIT_CYCLES after its band change on
        for change, first in self.first_counted_edges():
            if first is None:
                self.fail(f"the search window after the band change at {self.us(change):.3f} us counted no edge")
                break
            if first - change < WAIT_CYCLES * self.period:
                self.fail(f"a search window counted a divided edge {(first - change) / self.period:.2f} cycles "
                          f"after the band change at {self.us(change):.3f} us, under {WAIT_CYCLES}")
                break

        # LOCKED only after 256 cycles within one edge, and dropped once the loop has slipped two
        index = {id(s): i for i, s in enumerate(samples)}
        for rise in self.rises("locked"):
            i = index[id(rise)]
            before = samples[max(0, i - LOCK_CYCLES):max(0, i - DETECT_LATENCY)]
            close = max((c for c in self.closes if c <= rise.t_ps), default=None)
            if close is None or (rise.t_ps - close) // self.period < LOCK_CYCLES:
                self.fail(f"LOCKED rose {self.us(rise.t_ps):.2f} us, under {LOCK_CYCLES} cycles after the close")
            if any(abs(s.slip) > 1 for s in before if s.t_ps > close):
                self.fail(f"LOCKED rose at {self.us(rise.t_ps):.2f} us though the loop slipped "
                          f"{max(abs(s.slip) for s in before)} in the cycles before")
            base = samples[i - DETECT_LATENCY].slip
            j = i
            while j < len(samples) and samples[j].locked:
                j += 1
            held = [s for s in samples[i - DETECT_LATENCY:max(i - DETECT_LATENCY, j - DETECT_LATENCY)]
                    if s.ref]
            worst = max((abs(s.slip - base) for s in held), default=0)
            if worst > 1:
                self.fail(f"LOCKED stayed high from {self.us(rise.t_ps):.2f} us while the loop slipped {worst} "
                          "from its value at lock")

    def finish(self):
        self.check_always()
        waits = [(first - change) / self.period for change, first in self.first_counted_edges() if first]
        if waits:
            self.info(f"{len(waits)} search windows: first counted edge {min(waits):.2f} to {max(waits):.2f} "
                      "cycles after the band change")
        assert not self.problems, f"{self.name}: {len(self.problems)} checks failed: {self.problems[0]}"
        self.info("passed")

    # summaries for the log

    def closes_with_bands(self):
        out = []
        for close in self.closes:
            sample = next((s for s in self.samples if s.t_ps == close), None)
            if sample is not None and close > self.release_ps:
                out.append((close, sample.band))
        return out
