"""Generator and checker on synthetic receivers."""

import cocotb
import numpy as np

from byte_bench import CTRL, DQ_COUNT, PRBS15, ByteBench
from model.prbs import prbs


class Loopback:
    """Returns the bits sent a fixed number of UI late, with every n-th decision flipped."""

    def __init__(self, delay, flip_every=0):
        self.pending = np.zeros(delay, dtype=np.uint8)
        self.latency = delay
        self.flip_every = flip_every
        self.count = 0
        self.sent = []

    def push(self, bits, amp, phase, vref, dqs_sel, dqs_dly):
        self.sent.append(np.array(bits, dtype=np.uint8))
        stream = np.concatenate([self.pending, np.asarray(bits, dtype=np.uint8)])
        self.pending = stream[len(bits):]
        decisions = stream[:len(bits)].copy()
        if self.flip_every:
            numbers = self.count + np.arange(len(bits))
            decisions[numbers % self.flip_every == 0] ^= 1
        self.count += len(bits)
        return decisions


class NoModel:
    """Stands in for the lane model where nothing asks it for a decision."""

    def byte_receiver(self, seeds):
        return Loopback(0)

    def zq_compare(self, step, swap, pu_code, pd_code, rzq_ohm, rng):
        return 0


def in_sequence(stream, order):
    """True when stream is a contiguous piece of the PRBS of that order."""
    reference = prbs(order, 2 ** order - 1 + len(stream), 1)
    for start in range(2 ** order - 1):
        if np.array_equal(reference[start:start + len(stream)], stream):
            return True
    return False


def every_bit_wrong(errors, bits):
    # BITS is read three words after ERRORS, so it has counted 48 more bits
    for count, total in zip(errors, bits):
        assert total > 1000 and total - 64 <= count <= total


async def checked(dut, receivers, words=96):
    bench = ByteBench(dut, NoModel(), 240.0)
    await bench.reset()
    bench.receivers = receivers
    return bench, *(await bench.check(words))


@cocotb.test()
async def generator_follows_prbs7_and_prbs15(dut):
    receivers = [Loopback(0) for _ in range(DQ_COUNT)]
    bench = ByteBench(dut, NoModel(), 240.0)
    await bench.reset()
    bench.receivers = receivers
    await bench.wait_words(20)
    for receiver in receivers:
        assert in_sequence(np.concatenate(receiver.sent[4:20]), 7)
    await bench.write(CTRL, PRBS15)
    for receiver in receivers:
        receiver.sent.clear()
    await bench.wait_words(20)
    # The words from the fifth on: the first ones still carry PRBS7 while the write passes the
    # bus register and the generators reload (four words before the bus was registered)
    for receiver in receivers:
        stream = np.concatenate(receiver.sent[5:20])
        assert not in_sequence(stream, 7)
        taps = stream[15:] ^ stream[:-15] ^ stream[1:-14]
        assert not taps.any()


@cocotb.test()
async def clean_loopback_has_no_error(dut):
    _, errors, bits = await checked(dut, [Loopback(6) for _ in range(DQ_COUNT)])
    assert errors == [0] * DQ_COUNT
    assert min(bits) >= 16 * 90


@cocotb.test()
async def flipped_bits_are_counted(dut):
    _, errors, bits = await checked(dut, [Loopback(6, flip_every=37) for _ in range(DQ_COUNT)], words=300)
    for count, total in zip(errors, bits):
        # up to two words may pass before the checker locks, each counted as 16 errors
        assert total / 37 - 3 <= count <= total / 37 + 35


@cocotb.test()
async def odd_latency_never_locks(dut):
    _, errors, bits = await checked(dut, [Loopback(7) for _ in range(DQ_COUNT)])
    every_bit_wrong(errors, bits)


@cocotb.test()
async def latency_outside_the_window_never_locks(dut):
    _, errors, bits = await checked(dut, [Loopback(40) for _ in range(DQ_COUNT)])
    every_bit_wrong(errors, bits)
