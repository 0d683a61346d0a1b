# ----------------------------------------------------------------------------
# decim_bench.py    cocotb cases of olats_decim against olats.decimation
# ----------------------------------------------------------------------------

import random

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from olats import decimation

PERIOD_NS = 976.5625
DRIVE_NS = 5
HOLDOFF_MIN = 14
WINDOW = decimation.WINDOW

# pd_n levels a cycle: low, high, or a 200 ns low pulse in the second half
LOW, HIGH, PULSE = 0, 1, 2


# ----------------------------------------------------------------------------
# Expected outputs
# ----------------------------------------------------------------------------

def transitions(power):
    """Cycles in which pd_n rises and in which it falls."""
    rises, falls = [], []
    before = LOW
    for cycle, level in enumerate(power):
        if level == PULSE:
            if before != LOW:
                falls.append(cycle)
            rises.append(cycle)
            level = HIGH
        elif level != before:
            (rises if level == HIGH else falls).append(cycle)
        before = level
    return rises, falls


def expected(bits, power, holdoff):
    """valid and result after the rising edge that ends each cycle.

    pd_n rising in cycle k releases the reset at the edge that ends cycle
    k + 1. The holdoff then drops max(holdoff, 14) bits, so the first window
    starts with the bit of cycle k + hold + 2. A fall of pd_n resets the
    outputs before the edge that ends its cycle.
    """
    hold = max(holdoff, HOLDOFF_MIN)
    cycles = len(bits)
    valid = np.zeros(cycles, dtype=int)
    result = np.zeros(cycles, dtype=int)
    rises, falls = transitions(power)
    for rise in rises:
        fall = min([cycle for cycle in falls if cycle > rise], default=cycles)
        start = rise + hold + 2
        complete = max(fall - start, 0) // WINDOW
        if complete == 0:
            continue
        results = decimation.sinc2(bits[start : start + complete * WINDOW])
        for window, value in enumerate(results):
            end = start + (window + 1) * WINDOW - 1
            valid[end] = 1
            result[end:fall] = value
    return valid, result


# ----------------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------------

def read(dut, cycle, unknown):
    """valid and result now, noting any X or Z."""
    valid, result = dut.valid.value, dut.result.value
    if not (valid.is_resolvable and result.is_resolvable):
        unknown.append(f"cycle {cycle}: valid {valid}, result {result}")
        return -1, -1
    return int(valid), result.to_unsigned()


async def run(dut, bits, power, holdoff):
    """Drive one bit and one pd_n level a cycle and return what the outputs showed.

    bs changes DRIVE_NS after each rising clk edge, as the decision register
    of olats_ctrl would, and pd_n changes at the falling edge.
    """
    dut.holdoff.value = holdoff
    cycles = len(bits)
    valid = np.zeros(cycles, dtype=int)
    result = np.zeros(cycles, dtype=int)
    unknown, not_cleared = [], []

    for cycle in range(cycles):
        dut.bs.value = int(bits[cycle])

        await FallingEdge(dut.clk)
        if power[cycle] == PULSE:
            await Timer(100, unit="ns")
            dut.pd_n.value = 0
            await Timer(200, unit="ns")
            dut.pd_n.value = 1
        else:
            dropped = power[cycle] == LOW and int(dut.pd_n.value) == 1
            dut.pd_n.value = power[cycle]
            if dropped:
                await Timer(1, unit="ns")
                await ReadOnly()
                if read(dut, cycle, unknown) != (0, 0):
                    not_cleared.append(cycle)

        await RisingEdge(dut.clk)
        await ReadOnly()
        valid[cycle], result[cycle] = read(dut, cycle, unknown)
        await Timer(DRIVE_NS, unit="ns")

    assert not unknown, f"unknown outputs: {'; '.join(unknown[:5])}"
    assert not not_cleared, f"outputs not cleared when pd_n fell in cycles {not_cleared}"
    return valid, result


def compare(observed, wanted):
    valid, result = observed
    valid_wanted, result_wanted = wanted
    for name, seen, want in (("valid", valid, valid_wanted), ("result", result, result_wanted)):
        wrong = np.flatnonzero(seen != want)
        assert wrong.size == 0, (
            f"{name} differs in {wrong.size} cycles, first in cycle {wrong[0]}: "
            f"{seen[wrong[0]]} against {want[wrong[0]]}")


async def start(dut):
    dut.pd_n.value = 0
    dut.bs.value = 0
    dut.holdoff.value = 0
    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    await RisingEdge(dut.clk)
    await Timer(DRIVE_NS, unit="ns")


async def check(dut, bits, power, holdoff):
    bits = np.asarray(bits, dtype=int)
    power = list(power)
    observed = await run(dut, bits, power, holdoff)
    wanted = expected(bits, power, holdoff)
    compare(observed, wanted)
    return observed


def awake(cycles, asleep=2):
    return [LOW] * asleep + [HIGH] * (cycles - asleep)


def span(windows, holdoff=HOLDOFF_MIN, asleep=2):
    """Cycles for a number of windows after the release, and two more."""
    return asleep + max(holdoff, HOLDOFF_MIN) + 2 + windows * WINDOW + 2


def bernoulli(seed, density, cycles):
    generator = np.random.default_rng(seed)
    return (generator.random(cycles) < density).astype(int)


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

@cocotb.test()
async def reset_outputs_known(dut):
    """Outputs are 0, never X or Z, in power-down and through a whole conversion."""
    dut.pd_n.value = 0
    dut.bs.value = 0
    dut.holdoff.value = 0
    await Timer(10, unit="ns")
    await ReadOnly()
    unknown = []
    assert read(dut, -1, unknown) == (0, 0), f"outputs before the first clk edge: {unknown}"

    await Timer(10, unit="ns")
    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    await RisingEdge(dut.clk)
    await Timer(DRIVE_NS, unit="ns")
    cycles = span(1, asleep=8)
    valid, result = await check(dut, bernoulli(11, 0.35, cycles), awake(cycles, asleep=8), 0)
    assert not valid[:8].any() and not result[:8].any(), "outputs not 0 in power-down"


# ----------------------------------------------------------------------------
# Edge streams
# ----------------------------------------------------------------------------

@cocotb.test()
async def constant_streams(dut):
    """All zeros, all ones and both alternating streams give their exact values."""
    await start(dut)
    cycles = span(2)
    streams = {
        "zeros": (np.zeros(cycles, dtype=int), 0),
        "ones": (np.ones(cycles, dtype=int), decimation.FULL_SCALE),
        "alternating": (np.arange(cycles) % 2, decimation.FULL_SCALE // 2),
        "alternating, other phase": ((np.arange(cycles) + 1) % 2, decimation.FULL_SCALE // 2),
    }
    for name, (bits, value) in streams.items():
        valid, result = await check(dut, bits, awake(cycles), 0)
        ends = np.flatnonzero(valid)
        assert len(ends) == 2, f"{name}: {len(ends)} results in two windows"
        assert all(result[end] == value for end in ends), f"{name}: {result[ends]} against {value}"
        await check(dut, np.zeros(4, dtype=int), [LOW] * 4, 0)


@cocotb.test()
async def step_response(dut):
    """A step from 0 to 1 within a window gives the sum of the triangular weights after it."""
    await start(dut)
    cycles = span(1)
    first = 2 + HOLDOFF_MIN + 2
    for offset in (1, 300, 512, 700, 1023):
        bits = np.zeros(cycles, dtype=int)
        bits[first + offset :] = 1
        valid, result = await check(dut, bits, awake(cycles), HOLDOFF_MIN)
        wanted = int(decimation.WEIGHTS[offset:].sum())
        assert result[valid == 1].tolist() == [wanted], f"step at bit {offset}: {result[valid == 1]} against {wanted}"
        await check(dut, np.zeros(4, dtype=int), [LOW] * 4, 0)


# ----------------------------------------------------------------------------
# Random streams
# ----------------------------------------------------------------------------

@cocotb.test()
async def random_streams(dut):
    """Bernoulli streams over the modulator's density range, three windows each."""
    await start(dut)
    cycles = span(3, 20)
    for seed, density in ((1, 0.27), (2, 0.35), (3, 0.43), (4, 0.5), (5, 0.9)):
        bits = bernoulli(seed, density, cycles)
        valid, _ = await check(dut, bits, awake(cycles), 20)
        assert valid.sum() == 3, f"seed {seed}: {valid.sum()} results in three windows"
        await check(dut, np.zeros(4, dtype=int), [LOW] * 4, 0)


@cocotb.test()
async def valid_pulse_and_hold(dut):
    """valid is high for one cycle a window, and result holds until the next one."""
    await start(dut)
    cycles = span(3)
    valid, result = await check(dut, bernoulli(6, 0.4, cycles), awake(cycles), 0)
    ends = np.flatnonzero(valid)
    assert np.all(np.diff(ends) == WINDOW), f"results at cycles {ends}"
    for end, after in zip(ends, list(ends[1:]) + [cycles]):
        assert np.all(result[end:after] == result[end]), f"result moved between cycles {end} and {after}"


# ----------------------------------------------------------------------------
# Holdoff
# ----------------------------------------------------------------------------

@cocotb.test()
async def holdoff_settings(dut):
    """Settings 0 and 13 count 14 cycles, 14, 15 and 63 count themselves."""
    await start(dut)
    for setting in (0, 13, 14, 15, 63):
        hold = max(setting, HOLDOFF_MIN)
        cycles = span(1, setting)
        bits = bernoulli(100 + setting, 0.35, cycles)
        valid, _ = await check(dut, bits, awake(cycles), setting)
        first = np.flatnonzero(valid)
        assert first.tolist() == [2 + hold + 2 + WINDOW - 1], f"holdoff {setting}: results at cycles {first}"
        await check(dut, np.zeros(4, dtype=int), [LOW] * 4, 0)


# ----------------------------------------------------------------------------
# Power-down and wake
# ----------------------------------------------------------------------------

@cocotb.test()
async def power_down_mid_conversion(dut):
    """pd_n falls within the first window and the second, and each wake gets a new holdoff."""
    await start(dut)
    first = span(1)
    second = span(2)
    power = awake(600) + [LOW] * 10 + awake(first, 0) + [LOW] * 5 + awake(second + 300, 0)
    cycles = len(power)
    valid, _ = await check(dut, bernoulli(7, 0.33, cycles), power, 0)
    assert valid.sum() == 1 + 2, f"{valid.sum()} results where three windows completed"


@cocotb.test()
async def second_reading_after_wake(dut):
    """Two readings, pd_n low in between with clk running, each with its own holdoff."""
    await start(dut)
    reading = span(1, 0, asleep=0)
    power = awake(reading + 2) + [LOW] * 40 + awake(reading, 0)
    bits = np.ones(len(power), dtype=int)
    bits[len(power) - reading :] = bernoulli(8, 0.41, reading)
    valid, result = await check(dut, bits, power, 0)
    values = result[valid == 1]
    assert len(values) == 2 and values[0] == decimation.FULL_SCALE, f"readings {values}"


@cocotb.test()
async def short_power_down_pulse(dut):
    """A 200 ns low pulse on pd_n resets the window, which restarts after a full holdoff."""
    await start(dut)
    power = awake(900) + [PULSE] + [HIGH] * (span(1, asleep=0) + 10)
    valid, _ = await check(dut, bernoulli(9, 0.3, len(power)), power, 14)
    assert valid.sum() == 1, f"{valid.sum()} results after the pulse"
