"""sicring_ctrl against the loop model"""
import math

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge

from bench import ADDR_BAND, ADDR_PUMP, ADDR_STATUS, LOCK_BUDGET_US, WINDOW_V, Bench
from model import search
from plant import counts_at_vmid, ladder, load_case, nearest_bands, with_bands, with_settle

P50 = 20000
P625 = 16000
START_CYCLES = 64
WINDOW_CYCLES = 75
LOCK_TIMEOUT = 2048
RETRY_CYCLES = 65536
FORGET_CYCLES = 65536
SEARCH_CYCLES = 5 * WINDOW_CYCLES
FIRST_LOCK = START_CYCLES + SEARCH_CYCLES + 300
SETTLE_CYCLES = 128
ALIGN_CYCLES = 5
LOCK_CYCLES = 256
C1_TOLERANCE_V = 0.005
STATE = {"START": 0, "SEARCH": 1, "ALIGN": 2, "TRACK": 3, "LOCKED": 4}

PARAMS = load_case()


def mid_hz(band):
    return float(PARAMS.f_vco(band, PARAMS.vmid_v))


def target_hz(period_ps):
    return 16e12 / period_ps


async def locks(bench, max_cycles, what="lock"):
    """Wait for LOCKED; log and return the time from reset release in us."""
    sample = await bench.until(lambda s: s.locked, max_cycles)
    if sample is None:
        bench.fail(f"no {what} within {max_cycles} cycles")
        return None
    t_us = bench.us(sample.t_ps)
    bench.info(f"{what} at {t_us:.2f} us on band {sample.band}, pump {sample.pump}, VCTRL {sample.vctrl:.3f} V")
    return t_us


def check_settled(bench, cycles=200):
    """The loop holds its lock with VCTRL inside the control window."""
    last = bench.samples[-cycles:]
    bench.expect(all(s.locked for s in last), "LOCKED did not hold")
    bench.expect(not any(s.lol for s in last), "LOL high while locked")
    vctrl = last[-1].vctrl
    bench.expect(WINDOW_V[0] <= vctrl <= WINDOW_V[1], f"VCTRL {vctrl:.3f} V outside the window")


async def check_status(bench, **want):
    status = await bench.status()
    for key, value in want.items():
        bench.expect(status[key] == value, f"status {key} reads {status[key]}, expected {value}")
    return status


def close_bands(bench, after_ps=0):
    return [band for t, band in bench.closes_with_bands() if t > after_ps]


# Lock across the reference range


@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(period_ps=[20000, 18500, 17600, 16800, 16000])
async def lock_across_targets(dut, period_ps):
    """Lock from reset release at references from 50 to 62.5 MHz (0.8 to 1.0 GHz)."""
    bench = Bench(dut, PARAMS, period_ps, name=f"lock_{target_hz(period_ps) / 1e6:.0f}mhz")
    expected = nearest_bands(counts_at_vmid(PARAMS, period_ps))
    await bench.start()
    t_us = await locks(bench, FIRST_LOCK + 400)
    if t_us is not None:
        bench.expect(t_us < LOCK_BUDGET_US, f"lock took {t_us:.2f} us, over {LOCK_BUDGET_US} us")
        bench.expect(bench.samples[-1].band in expected, f"closed on band {bench.samples[-1].band}, "
                     f"the nearest count is band {sorted(expected)}")
        await bench.cycles(1000)
        check_settled(bench)
        await check_status(bench, locked=1, lol=0, searched=1, cal_fail=0, band=bench.samples[-1].band)
    bench.finish()


# Band search, DR-2


@cocotb.test(timeout_time=200, timeout_unit="us")
async def target_on_band_count(dut):
    """The target exactly on band 4's count of 64: the search closes on band 4, not band 3."""
    scale = target_hz(P50) / mid_hz(4)
    bench = Bench(dut, PARAMS, P50, freq_scale=scale, name="on_band_count")
    counts = counts_at_vmid(PARAMS, P50, scale)
    bench.info(f"counts at VMID: band 3 {counts[3]:.2f}, band 4 {counts[4]:.2f}")
    await bench.start()
    t_us = await locks(bench, FIRST_LOCK + 400)
    if t_us is not None:
        bench.expect(bench.samples[-1].band == 4, f"closed on band {bench.samples[-1].band}, not band 4")
        bench.expect(t_us < LOCK_BUDGET_US, f"lock took {t_us:.2f} us")
        await bench.cycles(500)
        check_settled(bench)
    bench.finish()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def target_between_bands(dut):
    """The target midway between bands 3 and 4: either may be chosen, and the loop locks."""
    scale = target_hz(P50) / math.sqrt(mid_hz(3) * mid_hz(4))
    bench = Bench(dut, PARAMS, P50, freq_scale=scale, name="between_bands")
    counts = counts_at_vmid(PARAMS, P50, scale)
    bench.info(f"counts at VMID: band 3 {counts[3]:.2f}, band 4 {counts[4]:.2f}")
    await bench.start()
    t_us = await locks(bench, FIRST_LOCK + 400)
    if t_us is not None:
        bench.expect(bench.samples[-1].band in (3, 4), f"closed on band {bench.samples[-1].band}")
        bench.expect(t_us < LOCK_BUDGET_US, f"lock took {t_us:.2f} us")
        await bench.cycles(500)
        check_settled(bench)
    bench.finish()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def band_settles_slowly(dut):
    """The ring holds its old band's frequency for 7 cycles after each switch and has settled by
    the 8th. Band 0, where the ring starts, runs at half the target, band 7 counts 63.9 and
    band 8 66.0. A window opened early would find band 8 about 3 counts slow, keep its bit
    and end on band 8; the 8-cycle wait finds band 7, as the model's search does."""
    target = target_hz(P50)
    mids = [1.03125 * 1.0329 ** (band - 8) for band in range(16)]
    params = with_bands(PARAMS, ladder(target, mids, edits={0: (0.46, 0.50, 0.54)}))
    period_s = P50 * 1e-12
    params = with_settle(params, [0, 7 * period_s, 8 * period_s], [1.0, 1.0, 0.0])
    f_bands = [float(params.f_vco(band, params.vmid_v)) for band in range(16)]
    settled = search.band_search(f_bands, 1 / period_s, params.n_div)
    model = search.band_search(f_bands, 1 / period_s, params.n_div, settle=params.vco_settle)
    early = search.ring_cycles(f_bands[8], [(0.0, f_bands[0] - f_bands[8])], 1.5 * period_s, 65.5 * period_s,
                               params.vco_settle) / params.n_div
    bench = Bench(dut, params, P50, name="band_settles_slowly")
    bench.info(f"model: trials {model[2]}, band {model[0]} (settled ring: band {settled[0]}); band 8 counts "
               f"{early:.2f} in a window opened 1.5 cycles after the switch")
    bench.expect(model[0] == settled[0] == 7, f"the model's search ends on band {model[0]} ({settled[0]} settled), not 7")
    await bench.start()
    t_us = await locks(bench, FIRST_LOCK + 400)
    first_close = bench.closes[0] if bench.closes else bench.samples[-1].t_ps
    trials = [band for t, band in bench.band_changes if t < first_close]
    bench.info(f"bands driven in the search: {trials}")
    bench.expect(trials[:len(model[2])] == [band for band, _ in model[2]],
                 f"the search tried bands {trials}, the model {[band for band, _ in model[2]]}")
    if t_us is not None:
        bench.expect(bench.samples[-1].band == 7, f"closed on band {bench.samples[-1].band}, not band 7")
        bench.expect(t_us < LOCK_BUDGET_US, f"lock took {t_us:.2f} us")
        await bench.cycles(500)
        check_settled(bench)
    bench.finish()


# End bands and bands that can't reach, RP-3


@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(end=["top", "bottom"])
async def end_band_locks(dut, end):
    """An end band that reaches the target is closed and judged like any other: it locks, and
    cal_fail stays low."""
    if end == "top":
        period, band, share = P625, 15, 0.99
    else:
        period, band, share = P50, 0, 1.01
    scale = share * target_hz(period) / mid_hz(band)
    bench = Bench(dut, PARAMS, period, freq_scale=scale, name=f"end_band_{end}")
    await bench.start()
    t_us = await locks(bench, FIRST_LOCK + 400)
    if t_us is not None:
        bench.expect(bench.samples[-1].band == band, f"closed on band {bench.samples[-1].band}, not {band}")
        bench.expect(t_us < LOCK_BUDGET_US, f"lock took {t_us:.2f} us")
        await bench.cycles(500)
        check_settled(bench)
        await check_status(bench, locked=1, cal_fail=0, band=band)
    bench.finish()


def retry_story(bench, timeouts, expect_step, nearest=()):
    """Check the closes against the retry rules: the search twice, then one band toward the
    count from the band that failed second, each of the first `timeouts` closes given 2,048
    cycles. Where two bands are `nearest` to a tie, either search may pick either."""
    closes = bench.closes_with_bands()
    bands = [band for _, band in closes]
    if not bench.expect(len(closes) >= 3, f"only {len(closes)} closes, bands {bands}"):
        return
    allowed = set(nearest) | {bands[0]}
    bench.expect(bands[1] in allowed, f"the rerun search closed on band {bands[1]}, not {sorted(allowed)}")
    bench.expect(bands[2] == expect_step(bands[1]), f"the band stepped {bands[1]} -> {bands[2]}, "
                 f"expected {expect_step(bands[1])}")
    for close, _ in closes[:timeouts]:
        rises = hold_rises_after(bench, close)
        if bench.expect(rises, f"no retry after the close at {bench.us(close):.2f} us"):
            waited = (rises[0] - close) // bench.period
            bench.expect(abs(waited - LOCK_TIMEOUT) <= 1, f"retry {waited} cycles after the close, not {LOCK_TIMEOUT}")


def hold_rises_after(bench, after_ps):
    samples = bench.after_release()
    return [b.t_ps for a, b in zip(samples, samples[1:]) if b.hold and not a.hold and b.t_ps > after_ps]


@cocotb.test(timeout_time=600, timeout_unit="us")
async def band_cannot_reach(dut):
    """No band reaches the target (reach 1.5 % against a step of 10 %): the search reruns, the
    band steps toward the count, then cal_fail rises and the retries slow to 65,536 cycles."""
    target = target_hz(P50)
    mids = [0.96 * 1.10 ** (band - 3) for band in range(16)]
    params = with_bands(PARAMS, ladder(target, mids, low=0.985, high=1.015))
    counts = counts_at_vmid(params, P50)
    nearest = nearest_bands(counts)
    bench = Bench(dut, params, P50, name="band_cannot_reach")
    await bench.start()
    sample = await bench.until(lambda s: s.lol or s.locked or cal_fail_seen(dut), 4 * (LOCK_TIMEOUT + 500))
    bench.expect(sample is not None and not sample.locked, "the loop locked on a band that can't reach")
    closes = [band for t, band in bench.closes_with_bands()]
    bench.info(f"closes on bands {closes}, cal_fail at {bench.us(bench.samples[-1].t_ps):.2f} us; "
               f"counts at VMID: band 3 {counts[3]:.2f}, band 4 {counts[4]:.2f}")
    # Bands 3 and 4 count 61.4 and 67.6, a tie once counted in whole edges: the first close
    # may be either, and the step goes toward the count from the band that failed second
    bench.expect(closes[:1] and closes[0] in nearest, f"the first close was on band {closes[:1]}, not {sorted(nearest)}")
    retry_story(bench, 3, lambda band: band + 1 if counts[band] < 64 else band - 1, nearest)

    # After cal_fail the loop stays closed for 65,536 cycles before the next search
    await bench.until(lambda s: not s.hold, SEARCH_CYCLES + 50)
    close = bench.closes[-1]
    await bench.cycles(2 * LOCK_TIMEOUT)
    bench.expect(not hold_rises_after(bench, close), "a search ran within 4,096 cycles of the close after cal_fail")
    bench.expect(not any(s.locked for s in bench.after_release()), "LOCKED rose")
    await check_status(bench, locked=0, cal_fail=1)
    bench.finish()


def cal_fail_seen(dut):
    return int(dut.sequencer.cal_fail.value) == 1


@cocotb.test(timeout_time=2000, timeout_unit="us")
async def target_beyond_every_band(dut):
    """Every band is too slow: the search ends on band 15, the retries can't step past it, and
    cal_fail rises with LOCKED low. The retry 65,536 cycles later, once the ring is fast enough
    again, locks and clears cal_fail."""
    bench = Bench(dut, PARAMS, P50, freq_scale=0.5, name="beyond_every_band")
    await bench.start()
    await bench.until(lambda s: cal_fail_seen(dut), 4 * (LOCK_TIMEOUT + 500))
    closes = [band for t, band in bench.closes_with_bands()]
    bench.expect(cal_fail_seen(dut), "cal_fail did not rise")
    bench.info(f"closes on bands {closes}; cal_fail at {bench.us(bench.samples[-1].t_ps):.2f} us")
    bench.expect(closes[:3] == [15, 15, 15], f"closes on {closes[:3]}, expected band 15 three times")
    await check_status(bench, locked=0, cal_fail=1, band=15)
    bench.expect(not any(s.locked for s in bench.after_release()), "LOCKED rose")

    # The next search comes 65,536 cycles after the close; the ring is back by then
    await bench.until(lambda s: not s.hold, SEARCH_CYCLES + 50)
    close = bench.closes[-1]
    await bench.cycles(RETRY_CYCLES - 1000)
    bench.expect(not hold_rises_after(bench, close), "a search ran before 65,536 cycles")
    bench.plant.loop.freq_scale = 1.0
    bench.info("ring scale back to 1 before the retry")
    retry = await bench.until(lambda s: s.hold, 2000)
    if bench.expect(retry is not None, "no retry search"):
        waited = (retry.t_ps - close) // bench.period
        bench.expect(abs(waited - RETRY_CYCLES) <= 1, f"retry {waited} cycles after the close, not {RETRY_CYCLES}")
        t_us = await locks(bench, FIRST_LOCK + 400, "lock after the retry")
        if t_us is not None:
            await bench.cycles(300)
            check_settled(bench)
            await check_status(bench, locked=1, cal_fail=0)
    bench.finish()


# Lock detection, DR-5


def edge_ladder(target, top_share):
    """Band 3 counts 62.4 at VMID but reaches only top_share of the target; band 4 reaches it."""
    step = 1.087
    mids = [0.975 * step ** (band - 3) for band in range(16)]
    return ladder(target, mids, edits={3: (0.975 * 0.92, 0.975, top_share)})


@cocotb.test(timeout_time=600, timeout_unit="us")
async def slipping_loop(dut):
    """Band 3 tops out 0.2 % below the target: the loop slips a cycle every 500. The slip is never
    taken for lock for long, and the logic moves to band 4, which locks."""
    params = with_bands(PARAMS, edge_ladder(target_hz(P50), 0.998))
    bench = Bench(dut, params, P50, name="slipping_0p2pct")
    await bench.start()
    final = await bench.until(lambda s: s.locked and s.band == 4, 6 * (LOCK_TIMEOUT + 500))
    closes = [band for t, band in bench.closes_with_bands()]
    bench.info(f"closes on bands {closes}, LOL rose {len(bench.lol_rises())} times, "
               f"{len(bench.searches())} searches")
    bench.expect(closes[:1] == [3], f"the first close was on band {closes[:1]}, not 3")
    if bench.expect(final is not None, "never locked on band 4"):
        bench.info(f"locked on band 4 at {bench.us(final.t_ps):.2f} us")
        await bench.cycles(500)
        check_settled(bench)
        await check_status(bench, locked=1, cal_fail=0, lol=0, band=4)
    bench.finish()


@cocotb.test(timeout_time=600, timeout_unit="us")
async def stalled_at_window_edge(dut):
    """Band 3 tops out 1.5 % below the target, so the loop stalls at the window edge and counts
    about 63 a window. LOCKED never rises on it; the search reruns 2,048 cycles after the close,
    then the band steps up, and band 4 locks."""
    params = with_bands(PARAMS, edge_ladder(target_hz(P50), 0.985))
    bench = Bench(dut, params, P50, name="stalled_1p5pct")
    await bench.start()
    final = await bench.until(lambda s: s.locked, 3 * (LOCK_TIMEOUT + 500))
    closes = [band for t, band in bench.closes_with_bands()]
    bench.info(f"closes on bands {closes}")
    bench.expect(closes == [3, 3, 4], f"closes on bands {closes}, expected 3, 3, 4")
    retry_story(bench, 2, lambda band: band + 1)
    bench.expect(len(bench.searches()) == 2, f"{len(bench.searches())} searches, expected 2 (the step is no search)")
    if bench.expect(final is not None and final.band == 4, "no lock on band 4"):
        bench.info(f"locked on band 4 at {bench.us(final.t_ps):.2f} us")
        await bench.cycles(300)
        check_settled(bench)
        await check_status(bench, locked=1, cal_fail=0, lol=0)
    bench.finish()


@cocotb.test(timeout_time=800, timeout_unit="us")
async def band_step_on_second_loss(dut):
    """The ring slows after lock so that band 3 tops out 0.1 % short: the first loss reruns the
    search, which finds band 3 again; the second loss on band 3 steps to band 4 with no search."""
    target = target_hz(P50)
    params = with_bands(PARAMS, edge_ladder(target, 1.0035))
    bench = Bench(dut, params, P50, name="step_on_second_loss")
    await bench.start()
    await locks(bench, FIRST_LOCK + 400, "first lock")
    await bench.cycles(300)
    bench.plant.loop.freq_scale = 0.999 / 1.0035
    bench.info("ring slowed by 0.45 %: band 3 now tops out 0.1 % below the target")
    final = await bench.until(lambda s: s.locked and s.band == 4, 8000)
    bench.info(f"LOL rose at {[round(bench.us(s.t_ps), 2) for s in bench.lol_rises()]} us; "
               f"closes on {close_bands(bench)}")
    losses = bench.lol_rises()
    bench.expect(len(losses) == 2, f"LOL rose {len(losses)} times, expected 2")
    bench.expect(close_bands(bench) == [3, 3, 4], f"closes on {close_bands(bench)}, expected 3, 3, 4")
    bench.expect(len(bench.searches()) == 2, f"{len(bench.searches())} searches, expected 2")
    if bench.expect(final is not None, "no lock on band 4"):
        await bench.cycles(300)
        check_settled(bench)
        await check_status(bench, locked=1, lol=0, cal_fail=0, band=4)
    bench.finish()


@cocotb.test(timeout_time=2000, timeout_unit="us")
async def loss_record_forgotten(dut):
    """A loss after 65,536 locked cycles counts as a first loss again (search); a second loss
    within them steps the band."""
    scale = 0.93
    expected = nearest_bands(counts_at_vmid(PARAMS, P50, scale))
    bench = Bench(dut, PARAMS, P50, freq_scale=scale, name="loss_forgotten")
    await bench.start()
    await locks(bench, FIRST_LOCK + 400, "first lock")
    band = bench.samples[-1].band
    bench.expect(band in expected, f"first lock on band {band}, the nearest count is band {sorted(expected)}")

    # A first loss, then a long hold, then another: both searches
    for round_ in ("first", "second"):
        bench.drop_divided_edges(3)
        bench.info(f"{round_} loss: three divided edges missed")
        await bench.until(lambda s: s.lol, 20)
        await locks(bench, SEARCH_CYCLES + 800, f"lock after the {round_} loss")
        if round_ == "first":
            bench.info(f"holding lock for {FORGET_CYCLES} cycles")
            await bench.cycles(FORGET_CYCLES + 100)
            bench.expect(not bench.lol_rises()[1:], "LOL rose while holding")
    bench.expect(len(bench.searches()) == 3, f"{len(bench.searches())} searches, expected 3")

    # A third loss soon after: the same band's second, so a step up (edges were missed)
    bench.drop_divided_edges(3)
    bench.info("third loss, soon after the second")
    await bench.until(lambda s: s.lol, 20)
    final = await bench.until(lambda s: s.locked, 800)
    bench.expect(len(bench.searches()) == 3, "the third loss ran a search instead of stepping")
    if bench.expect(final is not None, "no lock after the step"):
        bench.info(f"locked on band {final.band} at {bench.us(final.t_ps):.2f} us after the step")
        bench.expect(final.band == band + 1, f"stepped to band {final.band}, expected {band + 1}")
    bench.finish()


async def second_loss_after(dut, locked_cycles, name):
    """Lock, lose lock once (a search), hold the new lock for `locked_cycles`, then lose it
    again; returns the bench, the band and the sample of the lock that follows."""
    scale = 0.93
    expected = nearest_bands(counts_at_vmid(PARAMS, P50, scale))
    bench = Bench(dut, PARAMS, P50, freq_scale=scale, name=name)
    await bench.start()
    await locks(bench, FIRST_LOCK + 400, "first lock")
    band = bench.samples[-1].band
    bench.expect(band in expected, f"first lock on band {band}, the nearest count is band {sorted(expected)}")

    bench.drop_divided_edges(3)
    bench.info("first loss: three divided edges missed")
    await bench.until(lambda s: s.lol, 20)
    if await locks(bench, SEARCH_CYCLES + 800, "lock after the first loss") is None:
        return bench, band, None
    relock = bench.samples[-1]
    bench.expect(relock.band == band, f"the search after the first loss closed on band {relock.band}, not {band}")
    bench.expect(len(bench.searches()) == 2, f"{len(bench.searches())} searches, expected 2")

    bench.info(f"holding lock for {locked_cycles} cycles")
    await bench.cycles(locked_cycles)
    held = [s for s in bench.samples if s.t_ps >= relock.t_ps]
    bench.expect(all(s.locked for s in held), "LOCKED fell while holding")
    bench.info(f"second loss {(bench.samples[-1].t_ps - relock.t_ps) // bench.period} cycles after LOCKED rose")
    lost = bench.samples[-1].t_ps
    bench.drop_divided_edges(3)
    await bench.until(lambda s: s.lol, 20)
    final = await bench.until(lambda s: s.locked and s.t_ps > lost, SEARCH_CYCLES + 800)
    return bench, band, final


@cocotb.test(timeout_time=2000, timeout_unit="us")
async def second_loss_within_forget_window(dut):
    """A second loss on the same band 60,000 locked cycles after the first loss's relock steps
    the band one code toward the count (up, as edges were missed), with no search."""
    bench, band, final = await second_loss_after(dut, 60000, "second_loss_at_60000")
    bench.expect(len(bench.searches()) == 2, f"{len(bench.searches())} searches, expected 2 (the step is no search)")
    if bench.expect(final is not None, "no lock after the second loss"):
        bench.info(f"locked on band {final.band} at {bench.us(final.t_ps):.2f} us")
        bench.expect(final.band == band + 1, f"locked on band {final.band}, expected the step to {band + 1}")
        await bench.cycles(300)
        check_settled(bench)
    bench.finish()


@cocotb.test(timeout_time=2000, timeout_unit="us")
async def second_loss_after_forget_window(dut):
    """A second loss 65,600 locked cycles after the first loss's relock comes after the record
    is forgotten: a full search runs and finds the band nearest the count again."""
    bench, band, final = await second_loss_after(dut, 65600, "second_loss_at_65600")
    bench.expect(len(bench.searches()) == 3, f"{len(bench.searches())} searches, expected 3")
    if bench.expect(final is not None, "no lock after the second loss"):
        bench.info(f"locked on band {final.band} at {bench.us(final.t_ps):.2f} us")
        bench.expect(final.band == band, f"locked on band {final.band}, expected the search to find {band} again")
        await bench.cycles(300)
        check_settled(bench)
    bench.finish()


# Reference stop, DR-6


@cocotb.test(timeout_time=300, timeout_unit="us")
async def reference_stops(dut):
    """The reference stops for 2 us while locked: the watchdog drops LOCKED, raises LOL and holds
    VCTRL within eight divided cycles; once the reference is back the loop locks again."""
    bench = Bench(dut, PARAMS, P50, name="reference_stops")
    await bench.start()
    await locks(bench, FIRST_LOCK + 400)
    await bench.cycles(200)
    band = bench.samples[-1].band
    stop = bench.samples[-1].t_ps
    bench.stop_reference()
    bench.info("reference stopped")
    await bench.cycles(100)
    stopped = [s for s in bench.samples if s.t_ps > stop]
    dropped = next((s for s in stopped if not s.locked and s.lol and s.hold), None)
    if bench.expect(dropped is not None, "LOCKED, LOL and HOLD did not follow the stop"):
        # The flag rises on the eighth or ninth divided edge after the last reference edge, as
        # that edge falls just after a divided edge or just before one. The bench samples the
        # outputs once a reference period, so it sees the flag within a period of it.
        divided = [t for t in bench.div_rises if t > stop]
        cycles = sum(1 for t in divided if t <= dropped.t_ps)
        bench.info(f"LOCKED low, LOL and HOLD high after {cycles} divided cycles with no reference edge")
        if bench.expect(len(divided) >= 9, "fewer than nine divided edges after the stop"):
            eighth, ninth = divided[7], divided[8]
            bench.expect(eighth <= dropped.t_ps < ninth + bench.period,
                         f"the watchdog acted {(dropped.t_ps - eighth) / bench.period:+.2f} periods from the eighth "
                         "divided edge")
        held = [s for s in stopped if s.t_ps > dropped.t_ps]
        bench.expect(not any(s.locked or not s.lol or not s.hold for s in held),
                     "LOCKED, LOL or HOLD changed while the reference was stopped")
        low = min(s.vctrl for s in stopped)
        settled = [s.vctrl for s in held[-50:]]
        bench.info(f"VCTRL fell to {low:.3f} V before HOLD, then {min(settled):.3f} to {max(settled):.3f} V")
        bench.expect(all(abs(v - PARAMS.vmid_v) < 0.03 for v in settled), "HOLD did not keep VCTRL at VMID")

    bench.restart_reference()
    back = bench.samples[-1].t_ps
    bench.info("reference back")
    t_us = await locks(bench, FIRST_LOCK + 400, "lock after the stop")
    if t_us is not None:
        relock = (bench.samples[-1].t_ps - back) * 1e-6
        waiting = [s for s in bench.samples if dropped and dropped.t_ps <= s.t_ps < bench.samples[-1].t_ps]
        bench.expect(all(s.lol for s in waiting), "LOL fell before the loop locked again")
        bench.info(f"locked again {relock:.2f} us after the reference came back")
        bench.expect(relock < LOCK_BUDGET_US, f"relock took {relock:.2f} us")
        expected = nearest_bands(counts_at_vmid(PARAMS, P50))
        bench.expect(bench.samples[-1].band in expected | {band},
                     f"relocked on band {bench.samples[-1].band}, the nearest count is band {sorted(expected)}")
        await bench.cycles(300)
        check_settled(bench)
        await check_status(bench, locked=1, lol=0, cal_fail=0)
    bench.finish()


# LOCKED not rising after the close (second review, case 3)


@cocotb.test(timeout_time=300, timeout_unit="us")
async def lock_not_rising(dut):
    """Three divided edges are missed 100 cycles after the close, so LOCKED can't rise; 2,048
    cycles after the close the search reruns with the difference cleared, and the loop locks."""
    bench = Bench(dut, PARAMS, P50, name="lock_not_rising")
    await bench.start()
    await bench.until(lambda s: not s.hold and s.t_ps > bench.release_ps + START_CYCLES * bench.period, FIRST_LOCK)
    close = bench.closes[-1]
    await bench.cycles(100)
    bench.drop_divided_edges(3)
    bench.info("three divided edges missed")
    retry = await bench.until(lambda s: s.hold, LOCK_TIMEOUT + 100)
    bench.expect(not any(s.locked for s in bench.after_release()), "LOCKED rose after the missed edges")
    if bench.expect(retry is not None, "no rerun"):
        waited = (retry.t_ps - close) // bench.period
        bench.info(f"search reran {waited} cycles after the close")
        bench.expect(abs(waited - LOCK_TIMEOUT) <= 1, f"rerun after {waited} cycles, not {LOCK_TIMEOUT}")
        t_us = await locks(bench, SEARCH_CYCLES + 600, "lock after the rerun")
        if t_us is not None:
            bench.expect(len(bench.searches()) == 2, f"{len(bench.searches())} searches, expected 2")
            await bench.cycles(300)
            check_settled(bench)
            await check_status(bench, locked=1, lol=0, cal_fail=0)
    bench.finish()


# Registers


async def write_override(bench, code, enable=True):
    """Write the band override; returns the time of the reference edge that took it."""
    taken = await bench.write(ADDR_BAND, (0x80 if enable else 0x00) | code)
    bench.info(f"band override {'set to' if enable else 'cleared, code'} {code} at {bench.us(taken):.2f} us")
    return taken


async def check_override(bench, taken, code):
    """The override rule after a write taken at `taken`: one cycle later HOLD is high, the band
    is the code and no search runs; C1 is back at VMID in the last cycle before the loop closes;
    the loop locks on that band, which it never leaves (HOLD low or high)."""
    await bench.cycles(2)
    acted = next((s for s in bench.samples if s.t_ps == taken + bench.period), None)
    if not bench.expect(acted is not None, "no sample one cycle after the write"):
        return None
    bench.expect(acted.hold and acted.band == code,
                 f"one cycle after the write HOLD is {acted.hold} and the band {acted.band}, expected 1 and {code}")
    bench.expect(int(bench.dut.search.busy.value) == 0, "the search still runs after the write")
    close = await bench.until(lambda s: not s.hold and s.t_ps > taken, SETTLE_CYCLES + ALIGN_CYCLES + 20)
    if not bench.expect(close is not None, "the loop did not close after the write"):
        return None
    held = next(s for s in reversed(bench.samples) if s.t_ps < close.t_ps)
    bench.info(f"closed {(close.t_ps - taken) // bench.period} cycles after the write, C1 {held.c1:.4f} V")
    bench.expect(abs(held.c1 - PARAMS.vmid_v) < C1_TOLERANCE_V,
                 f"C1 at {held.c1:.4f} V when the loop closed, not VMID {PARAMS.vmid_v:.4f} V")
    lock = await bench.until(lambda s: s.locked, LOCK_CYCLES + 600)
    if bench.expect(lock is not None, f"no lock on band {code} after the write"):
        bench.info(f"locked on band {lock.band} {(lock.t_ps - taken) // bench.period} cycles after the write, "
                   f"VCTRL {lock.vctrl:.3f} V")
    moved = {s.band for s in bench.samples if s.t_ps > taken}
    bench.expect(moved == {code}, f"bands {sorted(moved)} driven after the write, expected only {code}")
    return lock


async def search_begins(bench, max_cycles=FIRST_LOCK):
    """The time of the band change that starts the next search (its first trial, band 8)."""
    after = bench.samples[-1].t_ps
    sample = await bench.until(lambda s: s.hold and s.band == 8 and s.t_ps > after, max_cycles)
    if sample is None:
        return None
    return max(t for t, band in bench.band_changes if band == 8 and t <= sample.t_ps)


async def until_state(bench, state, max_cycles):
    """Wait for the sequencer's state just after a reference edge; False if it never comes."""
    dut = bench.dut
    for _ in range(max_cycles):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if int(dut.sequencer.state.value) == state:
            return True
    return False


@cocotb.test(timeout_time=200, timeout_unit="us")
async def band_override(dut):
    """Band override written during start-up: the loop closes on band 2 with no search and locks.
    Clearing the override moves nothing; the next search, after a loss of lock, finds the band
    nearest the count."""
    bench = Bench(dut, PARAMS, P50, name="band_override")
    await bench.start()
    await bench.cycles(4)
    taken = await write_override(bench, 2)
    bench.expect(int(dut.sequencer.state.value) == STATE["START"], "the write did not land in START")
    lock = await check_override(bench, taken, 2)
    if lock is not None:
        t_us = bench.us(lock.t_ps)
        bench.expect(t_us < LOCK_BUDGET_US, f"lock took {t_us:.2f} us")
        bench.expect(not bench.searches(), "a search ran with the band overridden")
        await bench.cycles(300)
        check_settled(bench)
        bench.expect(await bench.read_register(ADDR_BAND) == 0x82, "band override reads back wrong")
        await check_status(bench, locked=1, searched=0, cal_fail=0)

    # Clear it: nothing moves
    cleared = await write_override(bench, 2, enable=False)
    await bench.cycles(1000)
    still = [s for s in bench.samples if s.t_ps > cleared]
    bench.expect(all(s.locked and not s.hold and s.band == 2 for s in still),
                 "the loop moved after the override was cleared")
    await check_status(bench, locked=1, searched=0)

    # The next search comes with a loss of lock and finds the band nearest the count
    expected = nearest_bands(counts_at_vmid(PARAMS, P50))
    bench.drop_divided_edges(3)
    bench.info("three divided edges missed")
    lost = bench.samples[-1].t_ps
    sample = await bench.until(lambda s: s.locked and s.t_ps > lost + 300 * bench.period, SEARCH_CYCLES + 800)
    if bench.expect(sample is not None, "no lock after the loss"):
        bench.expect(len(bench.searches()) == 1, f"{len(bench.searches())} searches after the loss, expected 1")
        bench.expect(sample.band in expected, f"locked on band {sample.band}, the nearest count is band {sorted(expected)}")
        await check_status(bench, locked=1, searched=1, band=sample.band)
    bench.finish()


# The override in each state, RS-4 and RN-5


@cocotb.test(timeout_time=100, timeout_unit="us")
@cocotb.parametrize(window=[0, 1, 2, 3, 4])
async def override_in_search(dut, window):
    """Band override written halfway through one of the first search's five windows: the search
    ends there, and the loop closes on the code and locks. The code differs from the trial band
    of that window; in the first it is band 0, as in the review's case."""
    code = {0: 0, 1: 6, 2: 5, 3: 1, 4: 6}[window]
    bench = Bench(dut, PARAMS, P50, name=f"override_in_window_{window}")
    await bench.start()
    began = await search_begins(bench)
    if bench.expect(began is not None, "no search"):
        due = began + (window * WINDOW_CYCLES + WINDOW_CYCLES // 2) * bench.period
        await bench.cycles((due - bench.samples[-1].t_ps) // bench.period)
        trial = bench.samples[-1].band
        bench.info(f"window {window} of the search, trial band {trial}")
        taken = await write_override(bench, code)
        bench.expect(trial != code, f"the trial band is already {code}")
        bench.expect(int(dut.sequencer.state.value) == STATE["SEARCH"], "the write did not land in the search")
        lock = await check_override(bench, taken, code)
        if lock is not None:
            await bench.cycles(300)
            check_settled(bench)
            await check_status(bench, locked=1, searched=0, cal_fail=0)
    bench.finish()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def override_in_align(dut):
    """Band override written in the few cycles between the search's end and the close: the
    close waits for C1 to reach VMID and comes on the code."""
    bench = Bench(dut, PARAMS, P50, name="override_in_align")
    await bench.start()
    if bench.expect(await until_state(bench, STATE["ALIGN"], FIRST_LOCK), "no ALIGN state"):
        found = bench.samples[-1].band
        code = 6 if found != 6 else 1
        seen = bench.samples[-1].t_ps
        taken = await write_override(bench, code)
        bench.expect(not [c for c in bench.closes if seen < c <= taken + bench.period],
                     "the loop closed before the write acted")
        lock = await check_override(bench, taken, code)
        if lock is not None:
            await bench.cycles(300)
            check_settled(bench)
    bench.finish()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def override_in_track(dut):
    """Band override written 100 cycles after the close, before LOCKED: HOLD rises, the band
    takes the code, and the loop closes again and locks on it."""
    bench = Bench(dut, PARAMS, P50, name="override_in_track")
    await bench.start()
    close = await bench.until(lambda s: not s.hold and s.t_ps > bench.release_ps + START_CYCLES * bench.period,
                              FIRST_LOCK)
    if bench.expect(close is not None, "no close"):
        await bench.cycles(100)
        bench.expect(not bench.samples[-1].locked, "LOCKED already high")
        code = 5 if close.band != 5 else 2
        taken = await write_override(bench, code)
        bench.expect(int(dut.sequencer.state.value) == STATE["TRACK"], "the write did not land in TRACK")
        lock = await check_override(bench, taken, code)
        if lock is not None:
            await bench.cycles(300)
            check_settled(bench)
    bench.finish()


@cocotb.test(timeout_time=150, timeout_unit="us")
async def override_while_locked(dut):
    """Band override written while locked: the loop moves to the code and locks there; a new
    code while set moves it again; the same value written again moves nothing."""
    bench = Bench(dut, PARAMS, P50, name="override_while_locked")
    await bench.start()
    if await locks(bench, FIRST_LOCK + 400) is not None:
        for code in (2, 6):
            await bench.cycles(200)
            taken = await write_override(bench, code)
            bench.expect(int(dut.sequencer.state.value) == STATE["LOCKED"], "the write did not land in LOCKED")
            if await check_override(bench, taken, code) is None:
                break
        await bench.cycles(200)
        again = await write_override(bench, 6)
        await bench.cycles(500)
        still = [s for s in bench.samples if s.t_ps > again]
        bench.expect(all(s.locked and not s.hold and s.band == 6 for s in still),
                     "writing the same override again moved the loop")
        check_settled(bench)
        await check_status(bench, locked=1, searched=0, cal_fail=0)
    bench.finish()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def pump_override(dut):
    """Pump override sets the code at once and the loop stays locked; cleared, the table's code
    returns."""
    bench = Bench(dut, PARAMS, P50, name="pump_override")
    await bench.start()
    await locks(bench, FIRST_LOCK + 400)
    band = bench.samples[-1].band
    await bench.write(ADDR_PUMP, 0x89)
    await bench.cycles(3)
    bench.expect(bench.samples[-1].pump == 9, f"pump {bench.samples[-1].pump} with the override at 9")
    bench.expect(await bench.read_register(ADDR_PUMP) == 0x89, "pump override reads back wrong")
    await bench.cycles(1000)
    check_settled(bench, 1000)
    await bench.write(ADDR_PUMP, 0x00)
    await bench.cycles(3)
    bench.expect(bench.samples[-1].pump == bench.table[band], f"pump {bench.samples[-1].pump} after the override, "
                 f"table gives {bench.table[band]}")
    await bench.cycles(500)
    check_settled(bench, 500)
    bench.finish()


@cocotb.test(timeout_time=200, timeout_unit="us")
async def unknown_register_address(dut):
    """Writes to unknown addresses and to the status change nothing; unknown addresses read 0."""
    bench = Bench(dut, PARAMS, P50, name="unknown_address")
    await bench.start()
    await locks(bench, FIRST_LOCK + 400)
    before = await bench.status()
    for address in [ADDR_STATUS] + list(range(3, 16)):
        await bench.write(address, 0xFF)
    for address in range(3, 16):
        value = await bench.read_register(address)
        bench.expect(value == 0, f"address {address:#x} reads {value:#04x}")
    bench.expect(await bench.read_register(ADDR_BAND) == 0, "band override changed")
    bench.expect(await bench.read_register(ADDR_PUMP) == 0, "pump override changed")
    after = await bench.status()
    bench.expect(after == before, f"status {after} changed from {before}")
    bench.expect(len(bench.searches()) == 1, "a write to an unknown address restarted the search")
    await bench.cycles(200)
    check_settled(bench)
    bench.finish()
