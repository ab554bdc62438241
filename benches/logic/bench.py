# Logic bench cocotb test
import heapq
import json
import os
import time

import cocotb
import numpy
from cocotb.triggers import ReadOnly, Timer

from model.params import FitError

from . import cases

CLOCK_PINS = ("clk_ref", "clk_sd", "div_clk", "rst_n")


STATUS_ADDRESS = 0xB


async def close_loop(dut, plant, end, status, script=None):
    """Drive pll_ctrl from the plant's events up to `end` ps and hand the logic's outputs back.

    The bus address rests on the status register, whose word is appended to `status` at every Start. A
    `BusScript` adds its bus writes, register reads and resets at their own times between the plant's events."""
    pins = {name: getattr(dut, name) for name in CLOCK_PINS}
    stop_mask = dut.stop_mask if hasattr(dut, "stop_mask") else None
    phase, turns_a, turns_b = dut.phase, dut.turns_a, dut.turns_b
    band, fine = dut.band, dut.fine

    # Idle the bus and hold reset with every clock low
    for pin in pins.values():
        pin.value = 0
    dut.bus_addr.value = STATUS_ADDRESS
    dut.bus_wdata.value = 0
    dut.bus_we.value = 0
    phase.value = 0
    turns_a.value = 0
    turns_b.value = 0
    dut.dcc_high.value = 0

    now = 0
    while True:
        event = plant.pop()
        if event.time > end:
            break
        if script is not None:
            now = await script.run_until(dut, event.time, now)
        if event.time > now:
            await Timer(event.time - now, "ps")
        now = event.time
        if event.stop:
            plant.mask_stop(int(stop_mask.value) if stop_mask is not None else 0)
        if event.pin in pins:
            pins[event.pin].value = event.level
        if event.word is not None:
            phase.value, turns_a.value, turns_b.value = event.word
        if event.cycle is not None and event.pin == "clk_ref" and event.level == 1:
            dut.dcc_high.value = plant.compare(event.cycle, int(dut.duty.value), int(dut.dcc_az.value))
            if script is None:
                status.append(int(dut.bus_rdata.value))
            else:
                script.rising(event.cycle, int(dut.bus_rdata.value))
        if event.take:
            await ReadOnly()
            plant.take(int(band.value), int(fine.value))


class BusScript:
    """Bus writes, per-cycle register reads and resets of a case, each at a fixed point of its reference cycle.

    A write is driven from a quarter period before the rising edge of its cycle to an eighth after it. The rising
    edge then reads the written register's old value, so that cycle's status is read a quarter period after the
    edge instead. Watched registers are read in the second half of the cycle before, after the falling edge, so
    the value kept for cycle k is what the status read at the rising edge of k also sees."""

    WATCH_SPAN = 0.2

    def __init__(self, case, plant, status, cycles):
        self.status = status
        self.writes = {}
        self.watch = {address: [None] * cycles for address in case.watch}
        self.resets = [list(window) for window in case.resets]
        self.queue = []
        self.sequence = 0
        period = plant.period
        for cycle, address, data in case.writes:
            record = {"cycle": cycle, "address": address, "data": data, "before": None, "after": None}
            self.writes[cycle] = record
            self._add(plant.to_ps((cycle - 0.25) * period), self._drive, address, data, 1)
            self._add(plant.to_ps((cycle + 0.125) * period), self._drive, address, 0, 0)
            self._add(plant.to_ps((cycle + 0.1875) * period), self._read_after, record)
            self._add(plant.to_ps((cycle + 0.25) * period), self._read_status, cycle)

        # Fit the watched reads between the falling edge and 0.3 periods before the rising edge
        slot = self.WATCH_SPAN / (len(case.watch) + 1)
        for cycle in range(cycles if case.watch else 0):
            time = cycle - 0.5 + slot
            for address in case.watch:
                self._add(plant.to_ps(time * period), self._drive, address, 0, 0)
                time += slot
                self._add(plant.to_ps(time * period), self._read_watch, address, cycle)
            self._add(plant.to_ps(time * period), self._drive, STATUS_ADDRESS, 0, 0)
        for assert_cycle, release_cycle in case.resets:
            self._add(plant.to_ps((assert_cycle + 0.25) * period), self._reset, 0)
            self._add(plant.to_ps((release_cycle + 0.25) * period), self._reset, 1)

    def _add(self, time, action, *arguments):
        self.sequence += 1
        heapq.heappush(self.queue, (time, self.sequence, action, arguments))

    async def run_until(self, dut, time, now):
        """Carry out every action due at or before `time` ps and return the simulator time reached."""
        while self.queue and self.queue[0][0] <= time:
            when, _, action, arguments = heapq.heappop(self.queue)
            if when > now:
                await Timer(when - now, "ps")
                now = when
            action(dut, *arguments)
        return now

    def rising(self, cycle, value):
        if cycle in self.writes:
            self.writes[cycle]["before"] = value
            self.status.append(None)
        else:
            self.status.append(value)

    # Actions

    def _drive(self, dut, address, data, write):
        dut.bus_addr.value = address
        dut.bus_wdata.value = data
        dut.bus_we.value = write

    def _read_after(self, dut, record):
        record["after"] = int(dut.bus_rdata.value)
        dut.bus_addr.value = STATUS_ADDRESS

    def _read_status(self, dut, cycle):
        if cycle < len(self.status) and self.status[cycle] is None:
            self.status[cycle] = int(dut.bus_rdata.value)

    def _read_watch(self, dut, address, cycle):
        self.watch[address][cycle] = int(dut.bus_rdata.value)

    def _reset(self, dut, level):
        dut.rst_n.value = level

    def results(self):
        return {"writes": [self.writes[cycle] for cycle in sorted(self.writes)],
                "watch": {address: values for address, values in self.watch.items()},
                "resets": self.resets}


async def read_registers(dut, addresses):
    """Registers read one after another after the run."""
    values = {}
    for address in addresses:
        dut.bus_addr.value = address
        await Timer(1, "ps")
        values[address] = int(dut.bus_rdata.value)
    return values


@cocotb.test()
async def logic_case(dut):
    name = os.environ["LOGIC_CASE"]
    setup = cases.set_up(cases.CASES[name])
    duration = float(os.environ.get("LOGIC_DURATION") or setup.case.duration)
    plant = setup.plant()
    dut._log.info("case %s: %.2f us of closed loop", name, duration * 1e6)

    # Run the loop, and fail the case if the plant leaves its range
    wall, cpu = time.perf_counter(), time.process_time()
    status = []
    script = None
    if setup.case.writes or setup.case.watch or setup.case.resets:
        script = BusScript(setup.case, plant, status, int(duration / setup.corner.reference_period) + 2)
    try:
        await close_loop(dut, plant, plant.to_ps(duration), status, script)
        error = None
    except FitError as stopped:
        error = str(stopped)
    wall, cpu = time.perf_counter() - wall, time.process_time() - cpu

    record = plant.record()
    if error is None:
        pins = {name: int(getattr(dut, name).value) for name in ("lock", "cal_error", "hold_out", "lol")
                if hasattr(dut, name)}
        pins["status"] = (await read_registers(dut, [STATUS_ADDRESS]))[STATUS_ADDRESS]
        pins["status_by_cycle"] = status
        if script is not None:
            pins["bus"] = script.results()
        if setup.case.final_reads:
            pins["registers"] = await read_registers(dut, setup.case.final_reads)
        verdict = cases.check(setup, record, int(dut.ratio.value), pins)
    else:
        verdict = cases.Verdict(False, f"plant stopped at cycle {plant.cycles}: {error}", {})
    figures = dict(verdict.figures, cycles=len(record.tin), events=plant.events, microseconds=duration * 1e6,
                   wall_seconds=wall, cpu_seconds=cpu)
    result = {"case": name, "passed": verdict.passed, "reason": verdict.reason, "figures": figures}
    with open(os.environ["LOGIC_RESULT"], "w") as file:
        json.dump(result, file, indent=2)

    # Keep the cycles beside the result for plots and diagnosis
    trace = os.path.splitext(os.environ["LOGIC_RESULT"])[0] + ".npz"
    watched = script.results()["watch"] if script is not None else {}
    numpy.savez(trace, tin=record.tin, d=record.d, masked=record.masked, frequency=record.frequency, band=record.band, fine=record.fine,
                supply=record.supply, duty=record.duty, dcc_high=record.dcc_high, status=words(status),
                **{f"watch_{address:x}": words(values) for address, values in watched.items()})
    assert verdict.passed, verdict.reason


def words(values):
    """Register words as integers, with -1 where a read is missing."""
    return numpy.asarray([-1 if value is None else value for value in values], dtype=int)
