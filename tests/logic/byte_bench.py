"""Byte logic around the lane model."""

import numpy as np
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer

DQ_COUNT = 8
WORD_NS = 8

# Register map
CTRL, STATUS, ZQ, TIMEOUT, STROBE, CENTRE, CHECK_DQ, ERRORS, BITS = range(9)
EQ, VREF, WINDOW, EVEN, ODD, OFFSET = range(6)

START, PRBS15, ZQ_ON, SEARCH_ON, CENTRE_ON, VREF_ON = (1 << k for k in range(6))
ALL_LOOPS = ZQ_ON | SEARCH_ON | CENTRE_ON | VREF_ON

CAUSES = {
    0: "none",
    1: "pull-up code rails",
    2: "pull-down code rails",
    3: "pull-up time-out",
    4: "pull-down time-out",
    5: "no equaliser code opens the channel",
    6: "search time-out",
    7: "no strobe span",
    8: "centring time-out",
    9: "VREF window lost",
    10: "VREF time-out",
    11: "reset time-out",
}
NO_EQUALISER = 5

# Words sent with the next push, the current one included, before the receiver's own latency. The
# receiver remembers 40 UI, so older bits cannot change a decision, and dropping whole words keeps
# each bit on its own slicer.
HELD_WORDS = 4

STEPS = ["idle", "reset", "zq pull-up", "zq pull-down", "search", "centring", "vref", "done"]


def lane(base, dq):
    return 0x10 + 8 * dq + base


def signed8(value):
    return value - 256 if value & 0x80 else value


def window(value):
    """(low, high) of a window register, or None when it is empty."""
    if value & 0x8000:
        return None
    return value & 0x3F, (value >> 8) & 0x3F


class Stuck:
    """A receiver whose slicers never move."""

    def __init__(self, level):
        self.level = level

    def push(self, bits, amp, phase, vref, dqs_sel, dqs_dly):
        return np.full(len(bits), self.level, dtype=np.uint8)


class Blanked:
    """A receiver that reads the opposite of every decision inside a band of fine strobe codes."""

    def __init__(self, receiver, band):
        self.receiver = receiver
        self.band = band

    def push(self, bits, amp, phase, vref, dqs_sel, dqs_dly, wanted=None):
        decisions = self.receiver.push(bits, amp, phase, vref, dqs_sel, dqs_dly, wanted=wanted)
        if self.band[0] <= dqs_dly <= self.band[1]:
            decisions = 1 - decisions
        return decisions.astype(np.uint8)


class Shifted:
    """A receiver whose decisions arrive a given number of UI late."""

    def __init__(self, receiver, shift):
        self.receiver = receiver
        self.pending = np.zeros(shift, dtype=np.uint8)

    def push(self, bits, amp, phase, vref, dqs_sel, dqs_dly):
        decisions = self.receiver.push(bits, amp, phase, vref, dqs_sel, dqs_dly)
        stream = np.concatenate([self.pending, decisions])
        self.pending = stream[len(decisions):]
        return stream[:len(decisions)].astype(np.uint8)


class ByteBench:
    def __init__(self, dut, model, rzq_ohm, seed=1):
        self.dut = dut
        self.model = model
        self.rzq_ohm = rzq_ohm
        self.rng = np.random.default_rng(seed)
        self.receivers = model.byte_receiver([seed * 100 + dq for dq in range(DQ_COUNT)])
        self.held_words = HELD_WORDS + self.receivers.latency // 16
        self.pending = []
        self.pushes = 0
        self.words = 0
        self.error = None
        self.stopped = Event()
        self.trace = []
        self.traced = None

    # Reset and start the word loop
    async def reset(self):
        self.dut.rst_n.value = 0
        self.dut.reg_we.value = 0
        self.dut.rx_in.value = 0
        self.dut.zq_cmp.value = 0
        await Timer(50, "ns")
        self.dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(self.dut.clk_word)
        from cocotb import start_soon
        start_soon(self.word_loop())
        start_soon(self.zq_loop())

    def codes(self):
        value = self.dut.codes.value.to_unsigned()

        def field(width):
            nonlocal value
            result = value & ((1 << width) - 1)
            value >>= width
            return result

        amp = [field(3) for _ in range(DQ_COUNT)]
        phase = [field(2) for _ in range(DQ_COUNT)]
        vref = [field(6) for _ in range(DQ_COUNT)]
        dqs_sel, dqs_dly, pu, pd, step = field(2), field(7), field(6), field(6), field(3)
        return dict(amp=amp, phase=phase, vref=vref, dqs_sel=dqs_sel, dqs_dly=dqs_dly,
                    pu=pu, pd=pd, step=step)

    # Trade words with the model. Bits that the checker will not take are held back and sent with the
    # next push, because a push of 16 bits costs as much as one of about a hundred.
    async def word_loop(self):
        try:
            await self.trade_words()
        except Exception as error:
            self.error = error
            self.stopped.set()

    async def trade_words(self):
        clock = FallingEdge(self.dut.clk_word)
        while True:
            await clock
            sent = self.dut.tx_word.value.to_unsigned().to_bytes(16, "little")
            bits = np.unpackbits(np.frombuffer(sent, dtype=np.uint8), bitorder="little").reshape(DQ_COUNT, 16)
            self.pending = self.pending[-self.held_words + 1:] + [bits]
            codes = self.codes()
            if int(self.dut.checker_load.value):
                stream = np.concatenate(self.pending, axis=1)
                self.pending = []
                received = self.receive(stream, codes)
                packed = np.packbits(received.reshape(-1), bitorder="little").tobytes()
                self.dut.rx_in.value = int.from_bytes(packed, "little")
                self.pushes += 1
            self.record(codes)
            self.words += 1

    def receive(self, stream, codes):
        """The last word of decisions on every DQ: the byte's receivers decide side by side, a list
        of receivers (a case's stand-ins) one DQ at a time."""
        if isinstance(self.receivers, list):
            return np.array([receiver.push(stream[dq], codes["amp"][dq], codes["phase"][dq], codes["vref"][dq],
                                           codes["dqs_sel"], codes["dqs_dly"])[-16:]
                             for dq, receiver in enumerate(self.receivers)], dtype=np.uint8)
        return self.receivers.push(stream, codes["amp"], codes["phase"], codes["vref"], codes["dqs_sel"],
                                   codes["dqs_dly"], wanted=16)[:, -16:]

    def healthy(self):
        if self.error is not None:
            raise RuntimeError(f"the bench stopped trading words: {self.error}") from self.error

    # Keep a row whenever a code other than a VREF scan step changes
    def record(self, codes):
        key = (codes["step"], codes["pu"], codes["pd"], codes["dqs_sel"], codes["dqs_dly"],
               tuple(codes["amp"]), tuple(codes["phase"]))
        if codes["step"] == 6 or codes["step"] == 7:
            key += (tuple(codes["vref"]),)
        if key != self.traced:
            self.traced = key
            row = dict(codes)
            row["word"] = self.words
            row["step"] = STEPS[codes["step"]]
            self.trace.append(row)

    # Answer each spare-slicer strobe with the model's compare
    async def zq_loop(self):
        while True:
            await RisingEdge(self.dut.zq_clk)
            await Timer(1, "ns")
            codes = self.codes()
            self.dut.zq_cmp.value = int(self.model.zq_compare(
                int(self.dut.zq_step.value), int(self.dut.zq_swap.value),
                codes["pu"], codes["pd"], self.rzq_ohm, self.rng))

    async def write(self, address, data):
        await RisingEdge(self.dut.clk_word)
        await Timer(1, "ns")
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        await RisingEdge(self.dut.clk_word)
        await Timer(1, "ns")
        self.dut.reg_we.value = 0

    # A read returns on the third word edge after the address
    async def read(self, address):
        await RisingEdge(self.dut.clk_word)
        await Timer(1, "ns")
        self.dut.reg_addr.value = address
        for _ in range(3):
            await RisingEdge(self.dut.clk_word)
        await Timer(1, "ns")
        return self.dut.reg_rdata.value.to_unsigned()

    async def wait_words(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_word)
        self.healthy()

    # Start the sequence and wait for done or fail
    async def run(self, ctrl=ALL_LOOPS, limit_us=3000):
        await self.write(CTRL, ctrl | START)
        await self.wait_words(4)
        finished = First(RisingEdge(self.dut.done), RisingEdge(self.dut.fail), Timer(limit_us, "us"),
                         self.stopped.wait())
        if not (int(self.dut.done.value) or int(self.dut.fail.value)):
            await finished
        self.healthy()
        return await self.status()

    async def status(self):
        value = await self.read(STATUS)
        return dict(done=value & 1, fail=(value >> 1) & 1, busy=(value >> 2) & 1, clipped=(value >> 3) & 1,
                    cause=(value >> 4) & 0xF, step=(value >> 8) & 7, pass_map=(value >> 11) & 0xF)

    async def result(self):
        """Every code and window that training left in the registers."""
        zq = await self.read(ZQ)
        strobe = await self.read(STROBE)
        result = dict(pu=zq & 0x3F, pd=(zq >> 8) & 0x3F, dqs_sel=strobe & 3, dqs_dly=(strobe >> 2) & 0x7F,
                      span=(strobe >> 9) & 0x7F, amp=[], phase=[], vref=[], window=[], even=[], odd=[],
                      offset_even=[], offset_odd=[])
        for dq in range(DQ_COUNT):
            eq = await self.read(lane(EQ, dq))
            result["amp"].append(eq & 7)
            result["phase"].append((eq >> 4) & 3)
            result["vref"].append((await self.read(lane(VREF, dq))) & 0x3F)
            result["window"].append(window(await self.read(lane(WINDOW, dq))))
            result["even"].append(window(await self.read(lane(EVEN, dq))))
            result["odd"].append(window(await self.read(lane(ODD, dq))))
            offset = await self.read(lane(OFFSET, dq))
            result["offset_even"].append(signed8(offset & 0xFF))
            result["offset_odd"].append(signed8(offset >> 8))
        return result

    # Run the continuous PRBS check for a number of words on each DQ in turn; writing CHECK_DQ
    # restarts the byte's counter on that DQ
    async def check(self, words):
        errors, bits = [], []
        for dq in range(DQ_COUNT):
            await self.write(CHECK_DQ, dq)
            await self.wait_words(words)
            errors.append(await self.read(ERRORS))
            bits.append(await self.read(BITS))
        return errors, bits
