# Control logic in closed loop with the phase-domain plant, one reference period a step

from collections import deque
from dataclasses import dataclass

from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from tb.out_speed import ratio_in_force

PERIOD_PS = 4000
FREF = 250e6

CTRL, NDIV, BAND, ICP, STATUS, OUTCTRL, OUTSTAT = range(7)
LOCKED, CAL_FAIL, SEARCHING, TRACKED, N_ERR, LOST, TIMEOUT, BAND_END = (1 << bit for bit in range(8))

OUTPUTS = ("bias_en", "preset", "band", "icp", "p", "s", "locked", "cal_fail", "out_div", "out_sel", "out_en")


@dataclass
class Record:
    cycle: int
    time: float          # seconds, end of the period
    bias_en: int
    preset: int
    band: int
    icp: int
    n: int
    locked: int
    cal_fail: int
    status: int
    f_osc: float
    vctrl: float
    vlow: bool
    vhigh: bool
    fb_edges: int
    out_div: int         # the logic's outputs at the edge that starts the period
    out_sel: int
    out_en: int
    ratio: int           # outdiv and clkmux in this period, from the edge before
    running: int
    bypass: int
    droop: int           # the droop pin in this period


class Loop:
    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.records = []
        self.cycle = 0
        self.writes = deque()
        self.fb_running = True
        self.pending_falls = []
        self.last_rise = None
        self.vlow = False
        self.vhigh = False
        self.bus_addr = STATUS
        self.registers = {}
        self.status = 0
        self.unknown = None
        self.release = False
        self.release_time = None
        self.write_log = []
        self.hook = None
        self.window = None
        self.droop = 0
        self.stage = (1, 0, 0, 0)     # ratio, doubled, running, bypass of outdiv and clkmux

    async def start(self):
        """Inputs idle, rst_n asserted, the reference running"""
        dut = self.dut
        for name, value in (("rst_n", 0), ("fb", 0), ("vlow", 0), ("vhigh", 0), ("reg_we", 0),
                            ("reg_addr", STATUS), ("reg_wdata", 0), ("droop", 0), ("out_ack", 0)):
            getattr(dut, name).value = value
        Clock(dut.ref_clk, PERIOD_PS, unit="ps").start(start_high=False)
        await RisingEdge(dut.ref_clk)

    async def reset(self, plant, cycles=4, fb_running=True):
        """Asserts rst_n for some cycles with the plant stepping, releases it just after an edge and returns
        that time in seconds."""
        self.plant = plant
        self.records = []
        self.writes.clear()
        self.write_log = []
        self.fb_running = fb_running
        self.vlow = self.vhigh = False
        self.window = None
        self.unknown = None
        self.registers = {}
        self.status = 0
        self.droop = 0
        self.stage = (1, 0, 0, 0)
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.records = []
        self.release = True
        await self.step()
        return self.release_time

    def write(self, addr, data):
        self.writes.append((addr, data))

    def read(self, addr):
        self.writes.append((addr, None))

    def _sample(self):
        values = {}
        for name in OUTPUTS + ("reg_rdata",):
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                if self.unknown is None:
                    self.unknown = f"{name} unknown ({value}) at cycle {self.cycle}"
                values[name] = 0
            else:
                values[name] = int(value)
        return values

    def _fb_events(self, rises):
        """fb edges of this period: each rise with a fall halfway to the next, or 2 ns on, whichever is first."""
        events = []
        falls = self.pending_falls
        self.pending_falls = []
        for rise in rises:
            if falls:
                fall = falls.pop()
                if fall >= rise:
                    fall = (self.last_rise + rise) // 2
                events.append((fall, 0))
            events.append((rise, 1))
            falls = [rise + PERIOD_PS // 2]
            self.last_rise = rise
        events.extend((fall, 0) for fall in falls)
        return events

    async def step(self):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        edge = get_sim_time("ps")
        await ReadOnly()
        out = self._sample()
        if self.bus_addr == STATUS:
            self.status = out["reg_rdata"]
        self.registers[self.bus_addr] = out["reg_rdata"]
        await Timer(1, "ps")

        if self.release:
            dut.rst_n.value = 1
            self.release = False
            self.release_time = get_sim_time("ps") * 1e-12

        # comparator decision taken at this edge, held for the period
        dut.vlow.value = int(self.vlow)
        dut.vhigh.value = int(self.vhigh)

        # Outdiv and clkmux take the logic's levels and the droop pin one period late: the ratio, the gate and
        # the mux of this period come from the edge before, and ack is high while the doubled ratio is in force.
        ratio, doubled, running, bypass = self.stage
        dut.out_ack.value = doubled
        dut.droop.value = self.droop
        double = bool(out["out_div"] >> 2) or bool(self.droop)
        self.stage = (ratio_in_force(out["out_div"] & 3, double), int(double), out["out_en"], out["out_sel"])

        # register bus: one access a period, STATUS on the bus otherwise
        if self.writes:
            addr, data = self.writes.popleft()
            dut.reg_addr.value = addr
            dut.reg_we.value = int(data is not None)
            dut.reg_wdata.value = 0 if data is None else data
            self.bus_addr = addr
            if data is not None:
                self.write_log.append((addr, data, (edge + PERIOD_PS) * 1e-12))
        else:
            dut.reg_addr.value = STATUS
            dut.reg_we.value = 0
            self.bus_addr = STATUS

        if self.hook is not None:
            self.hook(self.cycle)
        n = 4 * out["p"] + out["s"]
        cycle = self.plant.step(en=out["bias_en"], preset=out["preset"], band=out["band"], icp=out["icp"], n=n)
        self.vlow, self.vhigh = bool(cycle.vlow), bool(cycle.vhigh)

        # a case may hold the comparators' decision, as if vctrl were held outside the window
        if self.window is not None:
            self.vlow, self.vhigh = self.window

        # A dead divider leaves the PFD with reference edges alone, so the pump rails vctrl high.
        if not self.fb_running and out["bias_en"] and not out["preset"]:
            self.vlow, self.vhigh = False, True

        # Rises are kept 2 ps inside the period so that rounding cannot move one into the next.
        end = edge + PERIOD_PS
        rises = []
        if self.fb_running:
            rises = [min(end - 2, max(edge + 2, edge + round(t * 1e12))) for t in cycle.fb_edges]
        events = self._fb_events(rises)

        for time, value in sorted(events):
            if time >= end:
                self.pending_falls.append(time)
                continue
            wait = time - get_sim_time("ps")
            if wait > 0:
                await Timer(wait, "ps")
            dut.fb.value = value

        self.records.append(Record(self.cycle, end * 1e-12, out["bias_en"], out["preset"], out["band"],
                                   out["icp"], n, out["locked"], out["cal_fail"], self.status,
                                   float(cycle.f_osc), float(cycle.vctrl), self.vlow, self.vhigh, len(rises),
                                   out["out_div"], out["out_sel"], out["out_en"], ratio, running, bypass,
                                   self.droop))
        self.cycle += 1
        return self.records[-1]

    async def run(self, cycles, until=None):
        """Steps at most `cycles` periods, stopping early once until(record) holds; returns the last record."""
        record = None
        for _ in range(cycles):
            record = await self.step()
            if until is not None and until(record):
                break
        return record
