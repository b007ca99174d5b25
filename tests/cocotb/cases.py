"""Cases of the control logic closing its loops around the behavioural ring and loop."""

import cocotb
from cocotb.triggers import FallingEdge, Timer

from harness import BAND, COUNT, CTRL, DIV, STATUS, Bench, now_s, ring_table
from model.startup import n_total, read_parameters, start_up

PARAMS = read_parameters()
LIMIT_US = 10.0
RUN = 0b101           # CTRL: run and relock_on_loss
RESTART = 0b111
RUN_ONLY = 0b001      # CTRL: run, relock_on_loss cleared
RESTART_ONLY = 0b011

# ring frequency at lock against N x f_ref
LOCK_ERROR = 1e-3


class Watch:
    """Notes which controls the logic asserted while a case ran."""

    def __init__(self, dut, names=("PRE_LOW", "PRE_HIGH", "LOCK")):
        self.dut, self.seen = dut, set()
        self.names = names
        cocotb.start_soon(self._run())

    async def _run(self):
        while True:
            for name in self.names:
                if str(getattr(self.dut, name).value) == "1":
                    self.seen.add(name)
            await Timer(10, unit="ns")


async def start(dut, corner="tt", n_sel=4, f_ref=100e6, **options):
    """Bench out of reset with n_sel set; returns the bench and the time the sequence began."""
    bench = Bench(dut, corner, f_ref, **options)
    await bench.start()
    if n_sel != 4:
        await bench.write(DIV, n_sel)
    return bench, now_s()


async def lock_from(bench, began, limit_us=LIMIT_US + 2):
    took = await bench.until_lock(limit_us)
    assert took is not None, f"no lock within {limit_us} us"
    return (now_s() - began) * 1e6


async def check_locked(bench, hold_us=3.0):
    assert await bench.lock_holds(hold_us), "LOCK fell"
    status = await bench.status()
    assert status["cal_fail"] == 0 and status["loss_sticky"] == 0, status
    assert abs(bench.ring_error()) < LOCK_ERROR, f"ring {bench.ring_error():+.3%} from N x f_ref"
    assert status["band"] == bench.plant.band, status
    return status


def corner_point(point):
    """Corner and n_sel of a case point such as ss_hot_n0."""
    corner, n_sel = point.rsplit("_n", 1)
    return corner, int(n_sel)


async def expect_cal_fail(bench, limit_us, poll_ns=200):
    """Wait for cal_fail with LOCK low all along; returns the status and the largest COUNT read on the way."""
    start, largest = now_s(), 0
    while (now_s() - start) * 1e6 < limit_us:
        assert not bench.lock(), f"LOCK rose at {bench.since_release_us():.2f} us"
        largest = max(largest, await bench.read(COUNT))
        status = await bench.status()
        if status["cal_fail"]:
            return status, largest
        await Timer(poll_ns, unit="ns")
    raise AssertionError(f"cal_fail not raised within {limit_us} us")


# normal start-up

@cocotb.test()
@cocotb.parametrize(n_sel=[0, 1, 2, 3, 4])
async def nominal_lock(dut, n_sel):
    """100 MHz reference at tt: lock within 10 us on a band that reaches N x 100 MHz."""
    bench, began = await start(dut, "tt", n_sel)
    lock_us = await lock_from(bench, began)
    assert lock_us <= LIMIT_US, f"lock after {lock_us:.2f} us"
    status = await check_locked(bench)
    assert status["band"] in bench.reachable_bands(), status


@cocotb.test()
@cocotb.parametrize(point=["ss_hot_n0", "ff_cold_n4"])
async def corner_lock(dut, point):
    """100 MHz reference with the ring of another corner, away from the end bands."""
    corner, n_sel = corner_point(point)
    bench, began = await start(dut, corner, n_sel)
    lock_us = await lock_from(bench, began)
    assert lock_us <= LIMIT_US, f"lock after {lock_us:.2f} us"
    await check_locked(bench)


@cocotb.test()
@cocotb.parametrize(point=["tt_n4", "ff_cold_n0"])
async def lock_time_matches_model(dut, point):
    """LOCK rises when the start-up model says, within 0.1 us."""
    corner, n_sel = corner_point(point)
    bench, began = await start(dut, corner, n_sel)
    lock_us = await lock_from(bench, began)
    model = start_up(ring_table(corner), n_sel, params=PARAMS)
    assert abs(lock_us - model.lock_us) < 0.1, f"logic {lock_us:.3f} us, model {model.lock_us:.3f} us"


# end bands (DR-7)

END_LEVELS = {"PRE_LOW": "0.30 V", "PRE_HIGH": "0.80 V"}


async def end_band_lock(dut, corner, n_sel, preset, band):
    watch = Watch(dut)
    bench, began = await start(dut, corner, n_sel)
    lock_us = await lock_from(bench, began)
    assert preset in watch.seen, f"no end-band check at {END_LEVELS[preset]}"
    assert bench.plant.band == band
    assert lock_us <= LIMIT_US, f"lock after {lock_us:.2f} us"
    await check_locked(bench)


async def end_band_out_of_reach(dut, n_sel, target_hz, preset, band):
    watch = Watch(dut)
    bench, _ = await start(dut, "tt", n_sel, f_ref=target_hz / n_total(n_sel))
    status, _ = await expect_cal_fail(bench, 15)
    assert preset in watch.seen and status["band"] == band, status


@cocotb.test()
async def end_band_low(dut):
    """ff_cold, N = 24: band 0 counts fast at VMID, passes at 0.30 V and locks."""
    await end_band_lock(dut, "ff_cold", 0, "PRE_LOW", 0)


@cocotb.test()
async def end_band_high(dut):
    """ss_hot, N = 32: band 7 counts slow at VMID, passes at 0.80 V and locks."""
    await end_band_lock(dut, "ss_hot", 4, "PRE_HIGH", 7)


@cocotb.test()
async def end_band_low_out_of_reach(dut):
    """tt, n_sel 2, target 3% under band 0 at 0.30 V: cal_fail after the end-band check."""
    await end_band_out_of_reach(dut, 2, 0.97 * ring_table("tt").reach(0)[0], "PRE_LOW", 0)


@cocotb.test()
async def end_band_high_out_of_reach(dut):
    """tt, n_sel 4, target 3% over band 7 at 0.80 V: cal_fail after the end-band check."""
    await end_band_out_of_reach(dut, 4, 1.03 * ring_table("tt").reach(7)[1], "PRE_HIGH", 7)


# count resolution and lock detect (DR-8)

@cocotb.test()
async def target_between_bands(dut):
    """tt, n_sel 2, target midway between bands 3 and 4 at VMID: either band, and lock."""
    ring = ring_table("tt")
    target = (ring.f_mid(3) * ring.f_mid(4)) ** 0.5
    bench, began = await start(dut, "tt", 2, f_ref=target / n_total(2))
    await lock_from(bench, began)
    status = await check_locked(bench)
    assert status["band"] in (3, 4) and status["band"] in bench.reachable_bands(), status


@cocotb.test()
@cocotb.parametrize(short_pct=[0.7, 2.0])
async def railed_loop(dut, short_pct):
    """Band 3 forced with the target short_pct above its top: VCTRL rails and LOCK never rises."""
    ring = ring_table("tt")
    bench, _ = await start(dut, "tt", 4, f_ref=ring.reach(3)[1] * (1 + short_pct / 100) / n_total(4))
    await bench.write(BAND, 0b1000 | 3)
    highest = 0.0
    for _ in range(160):
        assert not bench.lock(), f"LOCK rose at {bench.since_release_us():.2f} us"
        highest = max(highest, bench.plant.vctrl)
        await Timer(100, unit="ns")
    assert highest > 0.80, f"VCTRL reached only {highest:.3f} V"
    status = await bench.status()
    assert status["cal_fail"] == 1, status


# reference and feedback lost (DR-9, R2-5)

@cocotb.test()
async def reference_stopped_while_locked(dut):
    """REF_CLK stops for 3 us while locked: LOCK falls, the loop opens, and it relocks when REF_CLK returns."""
    bench, began = await start(dut, "tt", 4)
    await lock_from(bench, began)
    bench.stop_reference()
    fell = await bench.until(lambda: not bench.lock(), 2.0, step_ns=20)
    assert fell is not None, "LOCK still high 2 us after REF_CLK stopped"
    await Timer(3, unit="us")
    status = await bench.status()
    assert status["ref_lost"] == 1 and status["loss_sticky"] == 1, status
    assert str(dut.CP_EN.value) == "0" and str(dut.PRE.value) == "1", "loop not opened"
    assert str(dut.PRE_LOW.value) == "0" and str(dut.PRE_HIGH.value) == "0", "preset not at VMID"

    bench.start_reference()
    restarted = now_s()
    await lock_from(bench, restarted)
    status = await bench.status()
    assert status["ref_lost"] == 0 and status["cal_fail"] == 0, status
    await bench.write(STATUS, 0b10)
    status = await bench.status()
    assert status["loss_sticky"] == 0, "loss_sticky not cleared by writing 1"
    assert abs(bench.ring_error()) < LOCK_ERROR


@cocotb.test()
async def feedback_stopped_after_lock(dut):
    """FB stops after lock: the next window counts 0, LOCK falls, and the search that follows raises cal_fail."""
    bench, began = await start(dut, "tt", 4)
    await lock_from(bench, began)
    bench.plant.fb_dead = True
    window_us = 2 * (PARAMS["WINDOW_CYCLES"] + PARAMS["READ_CYCLES"]) / 100e6 * 1e6 + 0.2
    fell = await bench.until(lambda: not bench.lock(), window_us, step_ns=20)
    assert fell is not None, f"LOCK still high {window_us:.2f} us after FB stopped"
    status = await bench.status()
    assert status["loss_sticky"] == 1, status
    status, _ = await expect_cal_fail(bench, 10)


# references out of range and absent (DR-10, R2-3)

@cocotb.test()
@cocotb.parametrize(f_ref=[20e6, 50e6, 150e6], n_sel=[0, 1, 2, 3, 4])
async def reference_out_of_range(dut, f_ref, n_sel):
    """The search fails and raises cal_fail; at 20 MHz the counter saturates at 255 instead of wrapping."""
    bench, _ = await start(dut, "tt", n_sel, f_ref=f_ref)
    status, largest = await expect_cal_fail(bench, 15 * max(1.0, 100e6 / f_ref))
    if f_ref == 20e6:
        assert largest == PARAMS["COUNT_MAX"], f"largest count {largest}"


@cocotb.test()
@cocotb.parametrize(n_sel=[0, 1, 2, 3, 4])
async def reference_absent(dut, n_sel):
    """No REF_CLK at all: ref_lost and cal_fail, LOCK low."""
    bench = Bench(dut, "tt", reference=False)
    await bench.start()
    if n_sel != 4:
        await bench.write(DIV, n_sel)
    status, _ = await expect_cal_fail(bench, 5)
    assert status["ref_lost"] == 1, status


# divider above its range during the search (RL-13)

@cocotb.test()
@cocotb.parametrize(behaviour=["stop", "erratic"])
async def divider_fails_in_search(dut, behaviour):
    """tt, N = 32, divide-by-2 failing above 3.3 GHz: bands 6 and 7 count wrong, yet the search closes the loop on
    band 5. The loop must then lock there or raise cal_fail, and never report lock on another band."""
    bench, began = await start(dut, "tt", 4, divider_max_hz=3.3e9, divider_above=behaviour)
    closed_on = None
    while (now_s() - began) * 1e6 < 20:
        if closed_on is None and str(dut.CP_EN.value) == "1":
            closed_on = bench.plant.band
        if bench.lock():
            status = await check_locked(bench)
            assert status["band"] == 5, status
            dut._log.info("outcome: lock on band 5")
            break
        status = await bench.status()
        if status["cal_fail"]:
            dut._log.info(f"outcome: cal_fail at {bench.since_release_us():.2f} us, VCTRL {bench.plant.vctrl:.3f} V")
            break
        await Timer(100, unit="ns")
    else:
        raise AssertionError("neither lock nor cal_fail within 20 us")
    assert closed_on == 5, f"loop closed on band {closed_on}"


# register writes while running

@cocotb.test()
async def div_written_while_running(dut):
    """DIV written while locked restarts the sequence, which locks at the new N."""
    bench, began = await start(dut, "tt", 4)
    await lock_from(bench, began)
    await bench.write(DIV, 0)
    written = now_s()
    assert await bench.until(lambda: not bench.lock(), 0.2, step_ns=10) is not None, "LOCK stayed high"
    lock_us = await lock_from(bench, written)
    assert lock_us <= LIMIT_US
    status = await check_locked(bench)
    assert bench.plant.n_sel == 0 and status["band"] in bench.reachable_bands(), status


@cocotb.test()
async def band_written_while_running(dut):
    """BAND written while locked restarts on the forced band; clearing override_en searches again."""
    bench, began = await start(dut, "tt", 4)
    await lock_from(bench, began)
    await bench.write(BAND, 0b1000 | 4)
    written = now_s()
    assert await bench.until(lambda: not bench.lock(), 0.2, step_ns=10) is not None, "LOCK stayed high"
    await lock_from(bench, written)
    status = await check_locked(bench)
    assert status["band"] == 4, status

    await bench.write(BAND, 0)
    written = now_s()
    await lock_from(bench, written)
    status = await check_locked(bench)
    assert status["band"] == 5, status


@cocotb.test()
async def restart_bit(dut):
    """CTRL.restart relocks from bias settle and reads back 0."""
    bench, began = await start(dut, "tt", 4)
    await lock_from(bench, began)
    await bench.write(CTRL, RESTART)
    written = now_s()
    assert await bench.until(lambda: not bench.lock(), 0.2, step_ns=10) is not None, "LOCK stayed high"
    assert await bench.read(CTRL) == RUN
    await lock_from(bench, written)
    await check_locked(bench)


# power-down (RL-9)

@cocotb.test()
async def power_down_while_locked(dut):
    """run = 0 while locked: PD, pump off, preset, LOCK low; run = 1 relocks."""
    bench, began = await start(dut, "tt", 4)
    await lock_from(bench, began)
    await bench.write(CTRL, RUN & ~1)
    await Timer(100, unit="ns")
    assert str(dut.PD.value) == "1" and str(dut.CP_EN.value) == "0" and str(dut.PRE.value) == "1"
    assert not bench.lock()
    assert bench.plant.ring_hz() == 0
    await Timer(2, unit="us")
    assert str(dut.FB.value) in ("0", "1") and not bench.lock()

    await bench.write(CTRL, RUN)
    written = now_s()
    lock_us = await lock_from(bench, written)
    assert lock_us <= LIMIT_US
    await check_locked(bench)


# missing reference pulse while locked (RR-6)

async def at_window_cycle(dut, cycle):
    """Return on the falling REF_CLK edge after which the running window is at the given cycle."""
    while True:
        await FallingEdge(dut.REF_CLK)
        if int(dut.windows.phase.value) == cycle:
            return


async def loss_reported(bench, limit_us):
    fell = await bench.until(lambda: not bench.lock(), limit_us, step_ns=10)
    assert fell is not None, f"LOCK still high {limit_us} us after the loss"
    status = await bench.status()
    assert status["loss_sticky"] == 1, status
    return fell


@cocotb.test()
@cocotb.parametrize(point=["tt_n4", "ss_hot_n0", "ff_cold_n2"], cycle=[0, 1, 33, 62])
async def missing_reference_pulse(dut, point, cycle):
    """One REF_CLK pulse missing while locked, at a given cycle of the lock window: LOCK falls within 0.5 us and
    loss_sticky is set, then the loop searches again and relocks."""
    corner, n_sel = corner_point(point)
    bench, began = await start(dut, corner, n_sel)
    await lock_from(bench, began)
    assert await bench.lock_holds(1.0), "LOCK fell before the pulse went missing"
    await at_window_cycle(dut, cycle)
    bench.drop_reference_pulses(1)
    dropped = now_s()
    fell = await loss_reported(bench, 0.5)
    dut._log.info(f"LOCK fell {fell * 1e3:.0f} ns after the pulse went missing")

    await lock_from(bench, dropped)
    await bench.write(STATUS, 0b10)
    await check_locked(bench)


# no lock again without a restart (RR-7)

async def lose_lock(bench, cause):
    """Disturb a locked loop in one of three ways, each of which the loop recovers from by itself: a missing REF_CLK
    pulse, an extra one, or FB still for 300 ns."""
    if cause == "no_pulse":
        bench.drop_reference_pulses(1)
    elif cause == "glitch":
        bench.add_reference_pulse()
    elif cause == "fb_gap":
        bench.plant.fb_dead = True
        await Timer(300, unit="ns")
        bench.plant.fb_dead = False
    else:
        raise ValueError(cause)


@cocotb.test()
@cocotb.parametrize(cause=["no_pulse", "glitch", "fb_gap"], point=["tt_n4", "ss_hot_n2"])
async def no_relock_without_restart(dut, cause, point):
    """relock_on_loss cleared from power-up: the first acquisition raises LOCK. After a loss LOCK stays low for
    10 us with the loop closed, although the windows count exactly 64 again, and only CTRL.restart raises it."""
    corner, n_sel = corner_point(point)
    bench, _ = await start(dut, corner, n_sel)
    await bench.write(CTRL, RUN_ONLY)
    began = now_s()
    await lock_from(bench, began)
    assert await bench.lock_holds(1.0), "LOCK fell before the loss"

    await lose_lock(bench, cause)
    await loss_reported(bench, 2.0)
    for _ in range(100):
        assert not bench.lock(), f"LOCK rose again at {bench.since_release_us():.2f} us without a restart"
        assert str(dut.CP_EN.value) == "1" and str(dut.PRE.value) == "0", "the loop was opened"
        await Timer(100, unit="ns")
    assert await bench.read(COUNT) == PARAMS["WINDOW_CYCLES"], "the loop had not settled again"
    assert abs(bench.ring_error()) < LOCK_ERROR

    await bench.write(CTRL, RESTART_ONLY)
    written = now_s()
    await lock_from(bench, written)
    await bench.write(STATUS, 0b10)
    await check_locked(bench)
    assert await bench.read(CTRL) == RUN_ONLY


# feedback at twice its rate (RR-8)

@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss_hot", "ff_cold"], n_sel=[0, 1, 2, 3, 4])
async def double_rate_feedback(dut, corner, n_sel):
    """FB at twice its rate from power-up, as from a TSPC that skips: cal_fail and LOCK never rises. At n_sel 0 to 2
    the search ends on band 0 and the end-band check at 0.30 V fails it, and at n_sel 3 and 4 band 0 lies outside
    the band window."""
    watch = Watch(dut)
    bench, _ = await start(dut, corner, n_sel, feedback_rate=2.0)
    status, _ = await expect_cal_fail(bench, 15)
    assert status["band"] == 0, status
    assert ("PRE_LOW" in watch.seen) is (n_sel <= 2), f"end-band check {'PRE_LOW' in watch.seen}"


# the ratio check outside the TSPC (RR-8, RR-14)

@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss_hot", "ff_cold"], n_sel=[0, 1, 2, 3, 4],
                    scale=[0.97, 0.98, 0.99, 1.01, 1.02, 1.03])
async def double_rate_scaled_ring(dut, corner, n_sel, scale):
    """FB at twice its rate with the ring scale times its table: cal_fail and LOCK never rises. Where a band reaches
    the halved target with tuning to spare, the end-band check passes and the ratio check must fail the lock windows."""
    bench, _ = await start(dut, corner, n_sel, feedback_rate=2.0)
    bench.plant.drift = scale
    await expect_cal_fail(bench, 15)


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss_hot", "ff_cold"], scale=[0.99, 1.03])
async def ratio_check_quiet(dut, corner, scale):
    """A sound divider chain with the ring 1% under or 3% over its table locks at every n_sel without cal_fail, so
    the ratio check holds its fire where the ratio is the programmed one. From 2% under, the ss_hot table can need
    band 7 at n_sel 2, outside that n_sel's band window (band_window_margin)."""
    bench, began = await start(dut, corner, 0)
    bench.plant.drift = scale
    for n_sel in range(5):
        if n_sel:
            await bench.write(DIV, n_sel)
            began = now_s()
        await lock_from(bench, began)
        await check_locked(bench, hold_us=1.0)


@cocotb.test()
@cocotb.parametrize(point=["tt_n4", "ss_hot_n2"])
async def feedback_doubles_while_locked(dut, point):
    """Locked, then FB runs at twice its rate: LOCK falls, loss_sticky is set, and the new search raises cal_fail."""
    corner, n_sel = corner_point(point)
    bench, began = await start(dut, corner, n_sel)
    await lock_from(bench, began)
    bench.plant.feedback_rate = 2.0
    await loss_reported(bench, 2.0)
    await expect_cal_fail(bench, 15)
