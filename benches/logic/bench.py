# Logic bench cocotb test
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


async def close_loop(dut, plant, end, status):
    """Drive pll_ctrl from the plant's events up to `end` ps and hand the logic's outputs back.

    The bus address rests on the status register, whose word is appended to `status` at every Start."""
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

    now = 0
    while True:
        event = plant.pop()
        if event.time > end:
            break
        await Timer(event.time - now, "ps")
        now = event.time
        if event.stop:
            plant.mask_stop(int(stop_mask.value) if stop_mask is not None else 0)
        if event.pin in pins:
            pins[event.pin].value = event.level
        if event.word is not None:
            phase.value, turns_a.value, turns_b.value = event.word
        if event.cycle is not None and event.pin == "clk_ref" and event.level == 1:
            status.append(int(dut.bus_rdata.value))
        if event.take:
            await ReadOnly()
            plant.take(int(band.value), int(fine.value))


async def read_status(dut):
    """The status register (address 0xB) after the run."""
    dut.bus_addr.value = 0xB
    await Timer(1, "ps")
    return int(dut.bus_rdata.value)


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
    try:
        await close_loop(dut, plant, plant.to_ps(duration), status)
        error = None
    except FitError as stopped:
        error = str(stopped)
    wall, cpu = time.perf_counter() - wall, time.process_time() - cpu

    record = plant.record()
    if error is None:
        pins = {name: int(getattr(dut, name).value) for name in ("lock", "cal_error", "hold_out", "lol")
                if hasattr(dut, name)}
        pins["status"] = await read_status(dut)
        pins["status_by_cycle"] = status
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
    numpy.savez(trace, tin=record.tin, d=record.d, frequency=record.frequency, band=record.band, fine=record.fine,
                supply=record.supply, status=numpy.asarray(status, dtype=int))
    assert verdict.passed, verdict.reason
