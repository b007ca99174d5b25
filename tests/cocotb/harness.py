"""Testbench around blq_logic: REF_CLK, PCLK, APB and the behavioural loop that makes FB and RCK."""

import math
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, Timer
from cocotb.utils import get_sim_time

from model.startup import LoopValues, Plant, RingTable, n_total, read_parameters

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "tests" / "cases" / "ring"

CTRL, DIV, BAND, STATUS, COUNT = range(5)
PCLK_NS = 20

# The plant is brought up to date at least this often, so the logic's controls reach it within a step.
PLANT_STEP_PS = 2000

RATIO_CYCLES = read_parameters()["RATIO_CYCLES"]


def ring_table(corner):
    return RingTable.from_csv(TABLES / f"{corner}.csv")


def now_s():
    return get_sim_time("ps") * 1e-12


class Bench:
    def __init__(self, dut, corner="tt", f_ref=100e6, reference=True, **plant_options):
        self.dut = dut
        self.ring = ring_table(corner)
        self.plant = Plant(self.ring, LoopValues(), **plant_options)
        self.f_ref = f_ref
        self.reference = Event()
        if reference:
            self.reference.set()
        self.missing_pulses = 0
        self.extra_pulses = 0
        self.released_at = None

    # set-up

    async def start(self):
        dut = self.dut
        for name in ("PSEL", "PENABLE", "PWRITE", "PADDR", "PWDATA", "FB", "RCK", "REF_CLK"):
            getattr(dut, name).value = 0
        dut.PRESETN.value = 0
        cocotb.start_soon(Clock(dut.PCLK, PCLK_NS, unit="ns").start())
        cocotb.start_soon(self._reference())
        cocotb.start_soon(self._loop())
        await Timer(100, unit="ns")
        await FallingEdge(dut.PCLK)
        dut.PRESETN.value = 1
        self.released_at = now_s()

    def since_release_us(self):
        return (now_s() - self.released_at) * 1e6

    def stop_reference(self):
        self.reference.clear()

    def start_reference(self, f_ref=None):
        if f_ref is not None:
            self.f_ref = f_ref
        self.reference.set()

    def drop_reference_pulses(self, count=1):
        """The next count REF_CLK pulses stay away, and the edges after them keep their places."""
        self.missing_pulses += count

    def add_reference_pulse(self):
        """One extra REF_CLK pulse, a quarter period wide, in the middle of the next low phase."""
        self.extra_pulses += 1

    async def _reference(self):
        dut, plant = self.dut, self.plant
        while True:
            if not self.reference.is_set():
                dut.REF_CLK.value = 0
                await self.reference.wait()
            half = max(1, round(0.5e12 / self.f_ref))
            if self.missing_pulses:
                self.missing_pulses -= 1
                await Timer(2 * half, unit="ps")
                continue
            plant.advance(now_s())
            plant.ref_rise()
            dut.REF_CLK.value = 1
            await Timer(half, unit="ps")
            dut.REF_CLK.value = 0
            if self.extra_pulses:
                self.extra_pulses -= 1
                await Timer(half // 4, unit="ps")
                plant.advance(now_s())
                plant.ref_rise()
                dut.REF_CLK.value = 1
                await Timer(half // 2, unit="ps")
                dut.REF_CLK.value = 0
                await Timer(half - half // 4 - half // 2, unit="ps")
                continue
            await Timer(half, unit="ps")

    def _controls(self):
        dut, loop = self.dut, self.plant.loop

        def bit(name):
            text = str(getattr(dut, name).value)
            return 1 if text == "1" else 0

        band = bit("B0") | bit("B1") << 1 | bit("B2") << 2
        n_sel = min(bit("N0") | bit("N1") << 1 | bit("N2") << 2, 4)
        level = loop.v_low if bit("PRE_LOW") else loop.v_high if bit("PRE_HIGH") else loop.vmid
        self.plant.set_controls(band=band, n_sel=n_sel, pump_enable=bool(bit("CP_EN")), preset=bool(bit("PRE")),
                                preset_level=level, powered=not bit("PD"))

    async def _loop(self):
        plant = self.plant
        read_at = -1.0
        while True:
            moment = now_s()
            plant.advance(moment)
            if moment - read_at >= PLANT_STEP_PS * 1e-12:
                self._controls()
                read_at = moment
            edge = plant.next_toggle()
            if edge <= moment + 0.5e-12:
                self.dut.FB.value = plant.toggle()
                continue
            ratio_edge = plant.next_ratio_toggle(RATIO_CYCLES)
            if ratio_edge <= moment + 0.5e-12:
                self.dut.RCK.value = plant.ratio_toggle(RATIO_CYCLES)
                continue
            edge = min(edge, ratio_edge)
            wait = PLANT_STEP_PS if math.isinf(edge) else min(PLANT_STEP_PS, max(1, round((edge - moment) * 1e12)))
            await Timer(wait, unit="ps")

    # APB

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.PCLK)
        dut.PSEL.value, dut.PWRITE.value, dut.PADDR.value, dut.PWDATA.value = 1, 1, address, data
        await FallingEdge(dut.PCLK)
        dut.PENABLE.value = 1
        await FallingEdge(dut.PCLK)
        dut.PSEL.value, dut.PENABLE.value, dut.PWRITE.value = 0, 0, 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.PCLK)
        dut.PSEL.value, dut.PWRITE.value, dut.PADDR.value = 1, 0, address
        await FallingEdge(dut.PCLK)
        dut.PENABLE.value = 1
        await Timer(PCLK_NS // 4, unit="ns")
        value = int(dut.PRDATA.value)
        await FallingEdge(dut.PCLK)
        dut.PSEL.value, dut.PENABLE.value = 0, 0
        return value

    async def status(self):
        value = await self.read(STATUS)
        return {"locked": value & 1, "loss_sticky": value >> 1 & 1, "cal_fail": value >> 2 & 1,
                "ref_lost": value >> 3 & 1, "band": value >> 4 & 7}

    # waiting

    def lock(self):
        return str(self.dut.LOCK.value) == "1"

    async def until(self, condition, limit_us, step_ns=50):
        """Time in us from now until condition() holds, or None when limit_us passes first."""
        start = now_s()
        while (now_s() - start) * 1e6 < limit_us:
            if condition():
                return (now_s() - start) * 1e6
            await Timer(step_ns, unit="ns")
        return None

    async def until_lock(self, limit_us):
        return await self.until(self.lock, limit_us)

    async def lock_holds(self, duration_us, step_ns=50):
        """True when LOCK stays high for duration_us."""
        start = now_s()
        while (now_s() - start) * 1e6 < duration_us:
            if not self.lock():
                return False
            await Timer(step_ns, unit="ns")
        return True

    def ring_error(self):
        """Relative error of the ring against N x f_ref, at the ring's present control voltage."""
        target = n_total(self.plant.n_sel) * self.f_ref
        return self.plant.ring_hz() / target - 1

    def reachable_bands(self, f_ref=None, n_sel=None):
        target = n_total(self.plant.n_sel if n_sel is None else n_sel) * (f_ref or self.f_ref)
        return [band for band in range(8) if self.ring.reach(band)[0] <= target <= self.ring.reach(band)[1]]
