# ==============================================================================
# logic_cases.py   cocotb cases of the lane logic around the model
# ==============================================================================

import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import ModelError, cphy, lane, params    # noqa: E402
from model import channel as channel_module   # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

WORD_NS       = 6.4
SKEW_LIMIT_PS = 30.0
TRAIN_LIMIT   = 4096
WAKE_LIMIT    = 32
LATENCY       = 8                 # slots between a transmit slot and its receive slot
PIPELINE      = 12                # slots from a sequencer state to tx_data
DONE_CLOCKS   = 12000             # longest wait for a start to reach data
DATA_WORDS    = 40                # words checked after sync

TRIM_RANGE    = 15                # steps each way

SEQ = {"reset": 0, "cal": 1, "train": 2, "sync": 3, "data": 4, "idle": 5, "wake": 6, "trim": 7}
ADDR = {"control": 0x0, "status": 0x1, "ac_code": 0x2, "b_code": 0x3, "zq_p": 0x4,
        "zq_n": 0x5, "errors": 0x6, "train_clocks": 0x7, "settle": 0x8, "wake_clocks": 0x9,
        "trim": 0xA, "word_errors": 0xB, "code_errors": 0xC}
WORD_MODE  = 1 << 11           # control bit
STATE_CODE = {"+x": 0b000, "+y": 0b001, "+z": 0b010, "-x": 0b100, "-y": 0b101, "-z": 0b110}

# The logic reads no receive word before the sync state, and the model's
# receive costs about half a millisecond a slot, so slots sent in reset,
# calibration, the trim and training get the comparator bits of their wire
# states unless LOGIC_EVERY_SLOT is set.
IDEAL_STATES = (SEQ["reset"], SEQ["cal"], SEQ["trim"], SEQ["train"])
EVERY_SLOT   = bool(os.environ.get("LOGIC_EVERY_SLOT"))

# Wire state of each 6-bit slot {a_d1, a_d2, b_d1, b_d2, c_d1, c_d2}
LEVEL_OF_BITS = {(0, 0): 0, (1, 0): 1, (1, 1): 2}
STATE_OF_LEVELS = {levels: state for state, levels in cphy.LEVELS.items()}
ALL_MID = 0x0F0F0F               # d1 set and d2 clear on every wire and slot


def slot_states(data):
    states = []
    for slot in range(4):
        levels = []
        for wire in range(3):
            d1 = (data >> ((wire * 2) * 4 + slot)) & 1
            d2 = (data >> ((wire * 2 + 1) * 4 + slot)) & 1
            levels.append(LEVEL_OF_BITS.get((d1, d2)))
        states.append(STATE_OF_LEVELS.get(tuple(levels)))
    return states


TEST = {"name": None}           # cocotb test that the records belong to


# A corner's own channel responses, comparator offsets and trim step, where
# the runner gives them
RESPONSES = os.environ.get("LOGIC_RESPONSES")
COMPARATOR_OFFSETS = tuple(float(value) for value in
                           os.environ.get("LOGIC_COMPARATOR_OFFSET_MV", "0,0,0").split(","))
TRIM_STEP_MV = float(os.environ.get("LOGIC_TRIM_STEP_MV", repr(lane.TRIM_STEP_MV)))


def new_model(figures, channel="matched", **settings):
    if RESPONSES and channel in channel_module.NAMED:
        settings["responses"] = channel_module.load(channel, RESPONSES)
    settings.setdefault("comparator_offset_mv", COMPARATOR_OFFSETS)
    settings.setdefault("trim_step_mv", TRIM_STEP_MV)
    return lane.LaneModel(figures, channel=channel, **settings)


def load_params():
    path = os.environ.get("LOGIC_PARAMS", str(ROOT / "tests" / "cases" / "model_nominal.json"))
    return params.load(path)


def record(name, passed, **figures):
    """One case result, appended to the report file of the runner."""
    path = os.environ.get("LOGIC_RESULTS")
    line = {"case": name, "test": TEST["name"], "passed": bool(passed)}
    line.update(figures)
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps(line) + "\n")
    cocotb.log.info("case %s: %s %s", name, "pass" if passed else "FAIL",
                    " ".join(f"{key}={value}" for key, value in figures.items()))
    return bool(passed)


# ------------------------------------------------------------------------------
# Analog side
# ------------------------------------------------------------------------------

class Injector:
    """Symbols of the stream after a sync word replaced on the way to the wires or the flops.

    Symbols are counted from the first one after the last sync word sent. A
    replaced group goes to the wires as other states, and the states after it
    follow from those with the symbols sent, so that only the group changes.
    A sample that is no state (000) costs the symbols into and out of it.
    Nothing is changed until a case plans it.
    """

    def __init__(self):
        self.sent = None          # last state of the transmitter
        self.wire = None          # last state put on the wires
        self.recent = []
        self.armed = False
        self.position = None      # of the next symbol after the sync word
        self.groups = {}          # group index: the symbols sent in its place
        self.blanks = set()       # positions whose sample is no state

    def arm(self):
        self.armed = True

    def group_ahead(self, ahead):
        """Index of the group that starts ahead groups after the present one."""
        if self.position is None:
            raise RuntimeError("no sync word has been sent")
        return self.position // cphy.GROUP_SYMBOLS + ahead

    def replace_group(self, ahead, symbols):
        group = self.group_ahead(ahead)
        self.groups[group] = list(symbols)
        return group

    def blank_sample(self, ahead, symbol):
        group = self.group_ahead(ahead)
        self.blanks.add(group * cphy.GROUP_SYMBOLS + symbol)
        return group

    def wires(self, states):
        """States for the wires, and the position after the sync word of each, or None."""
        wires, positions = [], []
        for state in states:
            position = None
            if self.sent is None or state == self.sent:
                wire = state if self.sent is None else self.wire
            else:
                symbol = cphy.symbol_between(self.sent, state)
                self.recent = (self.recent + [symbol])[-len(cphy.SYNC_WORD):]
                position = self.position
                if self.position is not None:
                    self.position += 1
                if self.armed and tuple(self.recent) == cphy.SYNC_WORD:
                    self.armed, self.position = False, 0
                    self.groups, self.blanks = {}, set()
                if position is not None:
                    group, index = divmod(position, cphy.GROUP_SYMBOLS)
                    symbol = self.groups.get(group, [symbol] * cphy.GROUP_SYMBOLS)[index]
                wire = cphy.next_state(self.wire, symbol)
            self.sent, self.wire = state, wire
            wires.append(wire)
            positions.append(position)
        return wires, positions

    def samples(self, bits, positions):
        return [(0, 0, 0) if sample is not None and position in self.blanks else sample
                for sample, position in zip(bits, positions)]


class Analog:
    """Plays the serializers, wires, comparators, deserializer, arbiters and zq_cal.

    The comparator outputs reach cmp_raw as well. While every wire is at mid
    each is high when its offset less its trim is below zero
    (LaneModel.mid_outputs), otherwise they are the comparator bits of the
    last slot's wire state.
    """

    def __init__(self, dut):
        self.dut = dut
        self.model = None
        self.phase = 0
        self.queue = []
        self.stream = []          # transmitted states, one entry a slot
        self.marks = []           # (slot index, sequencer state) at each state change
        self.controls = 0
        self.state = 0
        self.rx_was = False
        self.arbiter_key = None
        self.zq_key = None
        self.trims = None
        self.injector = Injector()

    def prefill(self):
        self.queue = [None] * (LATENCY + self.phase)

    def start(self):
        self.prefill()
        cocotb.start_soon(self.transmit())
        cocotb.start_soon(self.deliver())

    def use(self, model, phase=0):
        """A new model and divider phase, with the records cleared."""
        self.model = model
        self.phase = phase
        self.stream, self.marks = [], []
        self.arbiter_key = self.zq_key = self.trims = None
        self.injector = Injector()
        self.prefill()

    async def transmit(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk312)
            try:
                data = int(dut.tx_data.value)
                controls = int(dut.controls.value)
                trims = int(dut.trims.value)
            except ValueError:
                self.stream.extend([None] * 4)
                continue
            b_code = controls & 31
            ac_code = (controls >> 5) & 31
            zq_n = (controls >> 10) & 7
            zq_p = (controls >> 13) & 7
            round_down = (controls >> 16) & 1
            round_up = (controls >> 17) & 1
            chop = (controls >> 18) & 1
            zq_sel = (controls >> 19) & 1
            zq_en = (controls >> 20) & 1
            half = (controls >> 21) & 1
            rx_en = (controls >> 22) & 1
            tx_en = (controls >> 23) & 1
            state = (controls >> 24) & 7
            if state != self.state or not self.marks:
                self.marks.append((len(self.stream), state))
                if state == SEQ["sync"]:
                    self.injector.arm()
            self.state = state
            self.controls = controls

            states = slot_states(data)
            self.stream.extend(states)
            if self.model is None:
                continue

            # Comparator trims, and the outputs that the synchronisers take
            trims = (trims & 31, (trims >> 5) & 31, (trims >> 10) & 31)
            if trims != self.trims:
                self.trims = trims
                self.model.set_trims(trims)
            if not (tx_en and rx_en):
                dut.cmp_raw.value = 0
            elif data == ALL_MID:
                ab, bc, ca = self.model.mid_outputs()
                dut.cmp_raw.value = ab | (bc << 1) | (ca << 2)
            elif states[-1] is not None:
                ab, bc, ca = cphy.COMPARATORS[states[-1]]
                dut.cmp_raw.value = ab | (bc << 1) | (ca << 2)

            # Arbiters and calibration comparator, held levels; the arbiters
            # see the comparator edges, so a trim change reads them again
            key = (ac_code, b_code, half, trims)
            if key != self.arbiter_key:
                self.arbiter_key = key
                rise, fall = self.model.arbiters(ac_code, b_code, bool(half))
                dut.late_rise.value = int(bool(rise))
                dut.late_fall.value = int(bool(fall))
            key = (zq_en, zq_sel, zq_p, zq_n, chop, round_up, round_down)
            if key != self.zq_key:
                self.zq_key = key
                step = 1 if round_up else -1 if round_down else 0
                hi = self.model.zq_answer(zq_sel, zq_p, zq_n, bool(chop), step) if zq_en else False
                dut.zq_hi.value = int(bool(hi))

            # Wires and comparators; tx_data holds a level code that no driver
            # takes only before the first reset. Mid on every wire is no state
            # of the model's stream and makes no comparator edge, so the cdr
            # gives no sample, and the stream goes on as if the mid slots had
            # not been sent.
            if data == ALL_MID:
                bits = [None] * 4
            elif None in states:
                continue
            else:
                states, positions = self.injector.wires(states)
                if state in IDEAL_STATES and not EVERY_SLOT:
                    bits = [cphy.COMPARATORS[name] if tx_en and rx_en else None for name in states]
                else:
                    bits = self.model.receive(states, ac_code, b_code, zq_p, zq_n,
                                              tx_enabled=bool(tx_en), rx_enabled=bool(rx_en))
                bits = self.injector.samples(bits, positions)
            if rx_en and not self.rx_was:
                self.prefill()
            self.rx_was = bool(rx_en)
            if rx_en:
                self.queue.extend(bits)
                # Receive clocks that run faster or slower than the slots
                # (handshake cases) would drain or fill the queue
                excess = len(self.queue) - (LATENCY + self.phase + 16)
                if excess > 0:
                    del self.queue[:excess]

    async def deliver(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.rx_clk312)
            word = 0
            for k in range(4):
                bits = self.queue.pop(0) if self.queue else None
                if bits is None:
                    continue
                ab, bc, ca = bits
                word |= (ab << k) | (bc << (4 + k)) | (ca << (8 + k))
            dut.rx_q.value = word

    def pattern_check(self, train_mark):
        """Entry state, and +x/-x with C at mid from the first pattern slot to the sync word.

        A sequencer state reaches tx_data PIPELINE slots after the bench first
        reads it, so the pattern spans the training marks shifted by that much.
        """
        if train_mark is None:
            return None, False, "no training"
        end = next((index for index, state in self.marks if index > train_mark and state != SEQ["train"]),
                   None)
        if end is None:
            return None, False, "training never ended"
        # The sync word starts after one flip, which continues the pattern.
        # The entry state is the last one sent before it, past the mid slots
        # of the trim.
        first, last = train_mark + PIPELINE, end + PIPELINE + 1
        if last >= len(self.stream):
            return None, False, "stream too short"
        entry = next((state for state in reversed(self.stream[:first]) if state is not None), None)
        for index in range(first, last):
            state = self.stream[index]
            if state not in ("+x", "-x") or state == self.stream[index - 1]:
                return entry, False, f"slot {index - first} of the pattern is {state} after {self.stream[index - 1]}"
            if cphy.LEVELS[state][2] != 1:
                return entry, False, "wire C left mid"
        return entry, True, ""

    def prbs_check(self, from_slot, count=127):
        """Symbols sent after the first sync word from from_slot, against cphy's PRBS7.

        The mid slots of the trim that are still in the pipeline at from_slot
        are passed over.
        """
        states = self.stream[from_slot:]
        while states and states[0] is None:
            states = states[1:]
        if any(state is None for state in states):
            return False
        symbols = []
        for previous, current in zip(states, states[1:]):
            try:
                symbols.append(cphy.symbol_between(previous, current))
            except ValueError:
                symbols.append(None)
        start = cphy.find_sync(symbols)
        if start is None or len(symbols) < start + count:
            return False
        return symbols[start:start + count] == cphy.prbs7_symbols(count)


# ------------------------------------------------------------------------------
# Register port and sequencing
# ------------------------------------------------------------------------------

async def write(dut, name, value):
    await FallingEdge(dut.clk156)
    dut.reg_addr.value = ADDR[name]
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.clk156)
    dut.reg_we.value = 0


async def read(dut, name):
    await FallingEdge(dut.clk156)
    dut.reg_addr.value = ADDR[name]
    await RisingEdge(dut.clk156)
    await RisingEdge(dut.clk156)
    await ReadOnly()
    value = int(dut.reg_rdata.value)
    await FallingEdge(dut.clk156)
    return value


async def reset(dut):
    """Reset with every input at a known value."""
    dut.rst_n.value = 0
    dut.rx_free.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    dut.late_rise.value = 0
    dut.late_fall.value = 0
    dut.zq_hi.value = 0
    dut.cmp_raw.value = 0
    dut.rx_q.value = 0
    dut.sync_hold.value = 0
    await ClockCycles(dut.clk156, 4)
    await FallingEdge(dut.clk156)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk156, 4)


def settle_clocks(figures):
    wake = math.ceil(figures["settle_ns"] / WORD_NS)
    calibration = math.ceil(figures["zq_cal"]["settle_ns"] / WORD_NS)
    return wake, calibration


def control_word(start_state, override, trim_override, word_mode=False):
    return ((STATE_CODE[start_state] << 8) | (int(trim_override) << 5) | (int(override) << 4)
            | (WORD_MODE if word_mode else 0))


async def configure(dut, figures, start_state="+x", override=False, trim_override=False, word_mode=False):
    wake, calibration = settle_clocks(figures)
    await write(dut, "settle", (calibration << 8) | wake)
    await write(dut, "control", control_word(start_state, override, trim_override, word_mode))


async def command(dut, name, start_state="+x", override=False, trim_override=False, word_mode=False):
    bit = {"start": 0, "train": 1, "idle": 2, "wake": 3}[name]
    await write(dut, "control", control_word(start_state, override, trim_override, word_mode) | (1 << bit))


async def wait_state(dut, analog, wanted, limit, skip=0):
    """Word clocks until the sequencer shows wanted, or None after limit.

    skip passes over the first clocks, while a command has not yet moved the
    sequencer out of the state it is waited back into.
    """
    clocks = 0
    while clocks < limit:
        await ClockCycles(dut.clk156, 8)
        clocks += 8
        if analog.state == wanted and clocks > skip:
            return clocks
    return None


async def registers(dut):
    values = {name: await read(dut, name) for name in
              ("status", "ac_code", "b_code", "zq_p", "zq_n", "errors", "train_clocks", "wake_clocks", "trim")}
    status, trim = values["status"], values.pop("trim")
    values.update(state=status & 7, cal_fail=(status >> 3) & 1, skew_fail=(status >> 4) & 1,
                  locked=(status >> 5) & 1, trim_fail=(status >> 6) & 1, timeouts=(status >> 8) & 31,
                  trim_ab=trim & 31, trim_bc=(trim >> 5) & 31, trim_ca=(trim >> 10) & 31)
    return values


async def bring_up(dut, analog, model, figures, phase=0, start_state="+x", trims=None, word_mode=False):
    """Reset, start, and wait for data. Returns the analog side, or None on a hang.

    trims (AB, BC, CA codes) are written with the trim override set, so that
    the start skips the trim and keeps them.
    """
    await reset(dut)
    analog.use(model, phase)
    override = trims is not None
    await configure(dut, figures, start_state, trim_override=override, word_mode=word_mode)
    if override:
        await write(dut, "trim", trims[0] | (trims[1] << 5) | (trims[2] << 10))
    await command(dut, "start", start_state, trim_override=override, word_mode=word_mode)
    clocks = await wait_state(dut, analog, SEQ["data"], DONE_CLOCKS)
    return analog if clocks is not None else None


async def data_errors(dut, words=DATA_WORDS):
    await ClockCycles(dut.clk156, words)
    values = await registers(dut)
    return values


def train_mark(analog, which=-1):
    marks = [index for index, state in analog.marks if state == SEQ["train"]]
    return marks[which] if marks else None


def reference_search(model):
    """Codes of the lane script's search on the model's arbiters: (ac_code, b_code, skew_fail).

    Held levels make every vote all or nothing, so each read is the arbiter's
    level itself. The balance is kept in quarter steps, as in the logic.
    """
    rise, fall = model.arbiters(0, 0, False)
    b_late = bool(rise) and bool(fall)

    def codes(code):
        return (code, 0) if b_late else (0, code)

    balance = []
    for arbiter in (0, 1):
        code = 0
        for bit in (16, 8, 4, 2, 1):
            if bool(model.arbiters(*codes(code | bit), False)[arbiter]) == b_late:
                code |= bit
        if code == 31:
            return (*codes(31), 1)
        late_side = code if b_late else code + 1
        nearer = not model.arbiters(*codes(late_side), True)[arbiter]
        balance.append(4 * code + (1 if nearer == b_late else 3))
    return (*codes((balance[0] + balance[1] + 4) // 8), 0)


def reference_calibration(model):
    """zq_p, zq_n and cal_fail of the architecture's calibration on the model's comparator."""
    def vote(sel, zq_p, zq_n, step):
        reads = [model.zq_answer(sel, zq_p, zq_n, chop, step) for chop in (0, 0, 0, 0, 1, 1, 1, 1)]
        return sum(bool(read) for read in reads) > 4

    codes, fail = [0, 0], False
    for sel in (0, 1):
        def read(code, step):
            return vote(sel, code if sel == 0 else codes[0], code if sel == 1 else 0, step)

        found = next((code for code in range(8) if read(code, 0)), 8)
        if found == 8:
            codes[sel], beyond = 7, not read(7, 1)
        elif found == 0:
            codes[sel], beyond = 0, read(0, -1)
        else:
            codes[sel], beyond = (found - 1 if read(found, -1) else found), False
        fail = fail or beyond
    return codes[0], codes[1], int(fail)


def reference_trim(model):
    """Trim codes (AB, BC, CA) and trim_fail of the logic's search on the model's comparators.

    Each code is the lowest trim from -15 to +15 steps at which the output
    reads high with the wires at mid. A comparator high already at -15 or
    still low at +15 keeps that end code and fails.
    """
    codes, fail = [], 0
    for offset in model.comparator_offsets * 1000:
        high = [steps for steps in range(-TRIM_RANGE, TRIM_RANGE + 1) if offset + model.trim_shift_mv(steps) < 0]
        steps = high[0] if high else TRIM_RANGE
        fail |= int(not high or steps == -TRIM_RANGE)
        codes.append(16 + steps if steps >= 0 else -steps)
    return codes, fail


def residual_mv(model, code, index):
    """Offset left at the wire by one comparator's trim code."""
    return model.comparator_offsets[index] * 1000 + model.trim_shift_mv(lane.trim_steps(code))


def trim_clocks(analog):
    """Word clocks in the trim state of the last start, from the sequencer marks, or None."""
    marks = analog.marks
    for index, (slot, state) in enumerate(marks):
        if state == SEQ["trim"] and index + 1 < len(marks):
            return (marks[index + 1][0] - slot) // 8
    return None


def begin(name, dut):
    """Parameters and analog side of one cocotb test."""
    TEST["name"] = name
    analog = Analog(dut)
    analog.start()
    return load_params(), analog


async def training_run(dut, analog, figures, channel="matched", b_skew_ps=0.0, zq_ohm=None,
                       cal_offset_mv=0.0, phase=0, start_state="+x", check_prbs=False, check_data=True,
                       trim_fail=0, **settings):
    """One start to data at a model setting; returns (passed, figures, analog side).

    settings go to the model (comparator_offset_mv, trim_step_mv). trim_fail
    is the flag that the case expects, which the reference trim must give too.
    """
    model = new_model(figures, channel=channel, b_skew_ps=b_skew_ps, zq_ohm=zq_ohm,
                      cal_offset_mv=cal_offset_mv, **settings)
    if await bring_up(dut, analog, model, figures, phase, start_state) is None:
        return False, {"reason": "no data state within the limit"}, None
    values = await data_errors(dut)
    skew = model.skew(values["ac_code"], values["b_code"])
    reference = reference_search(model)
    calibration = reference_calibration(model)
    trims, reference_fail = reference_trim(model)
    result = {"ac_code": values["ac_code"], "b_code": values["b_code"], "zq_p": values["zq_p"],
              "zq_n": values["zq_n"], "train_clocks": values["train_clocks"],
              "skew_fail": values["skew_fail"], "cal_fail": values["cal_fail"],
              "skew_ps": round(skew["worst"], 2), "errors": values["errors"],
              "locked": values["locked"], "timeouts": values["timeouts"],
              "reference_codes": list(reference[:2]), "reference_zq": list(calibration[:2]),
              "trim_ab": values["trim_ab"], "trim_bc": values["trim_bc"], "trim_ca": values["trim_ca"],
              "trim_fail": values["trim_fail"], "reference_trim": trims, "trim_clocks": trim_clocks(analog),
              "sync_offset": int(dut.dut.check.offset.value)}
    passed = ((values["ac_code"], values["b_code"], values["skew_fail"]) == reference
              and (values["zq_p"], values["zq_n"], values["cal_fail"]) == calibration
              and [values["trim_ab"], values["trim_bc"], values["trim_ca"]] == trims
              and values["trim_fail"] == reference_fail == trim_fail
              and values["skew_fail"] == 0 and values["cal_fail"] == 0 and values["timeouts"] == 0
              and skew["worst"] <= SKEW_LIMIT_PS and values["train_clocks"] <= TRAIN_LIMIT
              and (not check_data or (values["errors"] == 0 and values["locked"] == 1)))
    if check_prbs:
        prbs_ok = analog.prbs_check(train_mark(analog))
        result["prbs_bit_exact"] = int(prbs_ok)
        passed = passed and prbs_ok
    return passed, result, analog


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@cocotb.test()
async def skew_sweep(dut):
    """B against A and C from -140 to +140 ps in 10 ps steps."""
    figures, analog = begin("skew_sweep", dut)
    worst, longest, failed = 0.0, 0, 0
    for index, skew in enumerate(range(-140, 141, 10)):
        passed, result, _ = await training_run(dut, analog, figures, b_skew_ps=float(skew),
                                               start_state=cphy.STATES[index % 6], check_prbs=(skew == 0))
        failed += not record(f"skew_sweep_{skew:+d}ps", passed, b_skew_ps=skew, **result)
        worst = max(worst, result.get("skew_ps", math.inf))
        longest = max(longest, result.get("train_clocks", 1 << 16))
    record("skew_sweep_summary", failed == 0, worst_skew_ps=worst, longest_train_clocks=longest)


@cocotb.test()
async def step_sweep(dut):
    """One delay step in 1 ps increments."""
    figures, analog = begin("step_sweep", dut)
    rise = figures["delay_line"]["rise_ps"]
    step = max(b - a for a, b in zip(rise, rise[1:]))
    worst, longest, failed = 0.0, 0, 0
    for skew in range(60, 60 + int(math.ceil(step)) + 1):
        passed, result, _ = await training_run(dut, analog, figures, b_skew_ps=float(skew))
        failed += not record(f"step_sweep_{skew}ps", passed, b_skew_ps=skew, **result)
        worst = max(worst, result.get("skew_ps", math.inf))
        longest = max(longest, result.get("train_clocks", 1 << 16))
    record("step_sweep_summary", failed == 0, worst_skew_ps=worst, longest_train_clocks=longest)


def beyond_skews(figures):
    """A skew of each sign past the longest line range, as long as the model can read it.

    The model pairs the BC and CA edges only within half a UI, so the skew
    falls from 370 ps until the arbiters answer at codes 0, but never to
    within 20 ps of this corner's own line range.
    """
    line = figures["delay_line"]
    floor = max(line["rise_ps"][31] - line["rise_ps"][0], line["fall_ps"][31] - line["fall_ps"][0]) + 20
    skews = []
    for sign in (-1, 1):
        for size in range(370, int(floor), -2):
            try:
                new_model(figures, b_skew_ps=sign * size).arbiters(0, 0, False)
            except ModelError:
                continue
            skews.append(float(sign * size))
            break
        else:
            skews.append(None)
    return skews


@cocotb.test()
async def beyond_range(dut):
    """Skew longer than the lines' range in both signs raises skew_fail."""
    figures, analog = begin("beyond_range", dut)
    for side, skew in zip(("b_early", "b_late"), beyond_skews(figures)):
        if skew is None:
            record(f"beyond_range_{side}", False, reason="the model reads no skew past the line range")
            continue
        model = new_model(figures, b_skew_ps=skew)
        if await bring_up(dut, analog, model, figures) is None:
            record(f"beyond_range_{side}", False, b_skew_ps=skew, reason="hang")
            continue
        values = await registers(dut)
        line = values["ac_code"] if skew > 0 else values["b_code"]
        record(f"beyond_range_{side}", values["skew_fail"] == 1 and line == 31, b_skew_ps=skew,
               skew_fail=values["skew_fail"], ac_code=values["ac_code"], b_code=values["b_code"],
               train_clocks=values["train_clocks"])


def zq_settings(figures):
    """Resistor, expected cal_fail and expected zq_p beyond the trim range and at its ends."""
    table = figures["zq_cal"]["zp_ohm"]
    return {
        "zq_beyond_high": (table[0] * 1.15, 1, 0),
        "zq_beyond_low":  (table[7] * 0.85, 1, 7),
        "zq_end_code_0":  (table[0] * 1.01, 0, 0),
        "zq_end_code_7":  (table[7] * 0.99, 0, 7),
    }


@cocotb.test()
async def zq_limits(dut):
    """cal_fail beyond the trim range, no flag where an end code is right.

    Each resistor must give the expected flag and pull-up code in the
    reference calibration too, so that the case tests what its name says.
    """
    figures, analog = begin("zq_limits", dut)
    for name, (ohm, expected, code) in zq_settings(figures).items():
        model = new_model(figures, zq_ohm=ohm)
        reference = reference_calibration(model)
        await reset(dut)
        analog.use(model)
        await configure(dut, figures)
        await command(dut, "start")
        clocks = await wait_state(dut, analog, SEQ["train"], DONE_CLOCKS)
        values = await registers(dut)
        got = (values["zq_p"], values["zq_n"], values["cal_fail"])
        passed = (clocks is not None and got == reference and reference[2] == expected
                  and reference[0] == code)
        record(name, passed, zq_ohm=round(ohm, 2), cal_fail=values["cal_fail"], zq_p=values["zq_p"],
               zq_n=values["zq_n"], reference=list(reference), timeouts=values["timeouts"])


@cocotb.test()
async def training_entry(dut):
    """Training entered from each of the six wire states, from reset and after data."""
    figures, analog = begin("training_entry", dut)
    model = new_model(figures, b_skew_ps=50.0)
    seen, failed = set(), 0
    for start_state in cphy.STATES:
        if await bring_up(dut, analog, model, figures, start_state=start_state) is None:
            failed += not record(f"entry_from_reset_{start_state}", False, reason="hang")
            continue
        entry, mid, reason = analog.pattern_check(train_mark(analog))
        seen.add(entry)
        failed += not record(f"entry_from_reset_{start_state}", mid, entry=entry, reason=reason)

    # Retrain from data after a varying number of word clocks
    if await bring_up(dut, analog, model, figures) is None:
        failed += not record("entry_after_data", False, reason="hang")
    else:
        for delay in range(1, 14, 2):
            await ClockCycles(dut.clk156, delay)
            await command(dut, "train")
            clocks = await wait_state(dut, analog, SEQ["data"], DONE_CLOCKS, skip=16)
            entry, mid, reason = analog.pattern_check(train_mark(analog))
            values = await data_errors(dut)
            passed = (clocks is not None and mid and values["skew_fail"] == 0 and values["errors"] == 0
                      and values["locked"] == 1 and values["timeouts"] == 0)
            seen.add(entry)
            failed += not record(f"entry_after_data_{delay}", passed, entry=entry, reason=reason,
                                 errors=values["errors"], locked=values["locked"], timeouts=values["timeouts"])
    missing = sorted(set(cphy.STATES) - seen)
    record("entry_all_six_states", not missing and failed == 0, seen=sorted(s for s in seen if s),
           missing=missing)


@cocotb.test()
async def divider_phase(dut):
    """Training and data from each start-up phase of the receive divider."""
    figures, analog = begin("divider_phase", dut)

    # Receive cycles alternate between the shortest and the longest, about a
    # mean that keeps pace with the transmitter
    dut.rx_cycle_a_ps.value = 2990
    dut.rx_cycle_b_ps.value = 3410
    for phase in range(4):
        passed, result, _ = await training_run(dut, analog, figures, channel="b_long_2cm", phase=phase)
        record(f"divider_phase_{phase}", passed, **result)
    dut.rx_cycle_a_ps.value = 3200
    dut.rx_cycle_b_ps.value = 3200


async def idle_wake_run(dut, analog, figures, model):
    if await bring_up(dut, analog, model, figures) is None:
        return False, {"reason": "no data state before idle"}
    before = await registers(dut)
    await command(dut, "idle")
    if await wait_state(dut, analog, SEQ["idle"], 64) is None:
        return False, {"reason": "no idle state"}
    await ClockCycles(dut.clk156, 64)
    disabled = ((analog.controls >> 22) & 3) == 0
    during = await registers(dut)
    await command(dut, "wake")
    if await wait_state(dut, analog, SEQ["data"], 512) is None:
        return False, {"reason": "no data state after wake"}
    after = await data_errors(dut)
    kept = all(before[key] == during[key] == after[key] for key in ("ac_code", "b_code", "zq_p", "zq_n"))
    result = {"wake_clocks": after["wake_clocks"], "errors": after["errors"], "codes_kept": int(kept),
              "disabled_in_idle": int(disabled), "locked": after["locked"], "timeouts": after["timeouts"]}
    passed = (kept and disabled and after["wake_clocks"] <= WAKE_LIMIT and after["errors"] == 0
              and after["locked"] == 1 and after["timeouts"] == 0)
    return passed, result


@cocotb.test()
async def idle_wake(dut):
    """Idle keeps the codes; symbols are error-free within 32 word clocks of wake."""
    figures, analog = begin("idle_wake", dut)
    passed, result = await idle_wake_run(dut, analog, figures, new_model(figures, channel="b_long"))
    record("idle_wake", passed, **result)


class PathMonitor:
    """Words entering and leaving both register paths."""

    def __init__(self, dut):
        self.dut = dut
        self.sent = {"request": [], "result": []}
        self.taken = {"request": [], "result": []}
        cocotb.start_soon(self.watch(dut.clk156, "request_sent", "request_word", "request", self.sent))
        cocotb.start_soon(self.watch(dut.rx_clk312, "request_taken", "request_received", "request", self.taken))
        cocotb.start_soon(self.watch(dut.rx_clk312, "result_sent", "result_word", "result", self.sent))
        cocotb.start_soon(self.watch(dut.clk156, "result_taken", "result_received", "result", self.taken))

    def clear(self):
        for side in (self.sent, self.taken):
            for words in side.values():
                words.clear()

    async def watch(self, clock, strobe, word, path, side):
        strobe, word = getattr(self.dut, strobe), getattr(self.dut, word)
        while True:
            await RisingEdge(clock)
            if int(strobe.value):
                side[path].append(int(word.value))


@cocotb.test()
async def handshake(dut):
    """Register paths at the shortest and longest receive cycles."""
    figures, analog = begin("handshake", dut)
    monitor = PathMonitor(dut)
    for cycle_ps in (2990, 3400):
        dut.rx_cycle_a_ps.value = cycle_ps
        dut.rx_cycle_b_ps.value = cycle_ps
        monitor.clear()
        passed, result, _ = await training_run(dut, analog, figures, b_skew_ps=-70.0, check_data=False)
        requests, results = monitor.sent["request"], monitor.sent["result"]
        intact = (requests == monitor.taken["request"] and results == monitor.taken["result"]
                  and len(requests) == len(results) and len(requests) >= 12)
        # Levels are held through every count, so a read is all or nothing
        whole = all(votes in (0, 32, 64) for votes in results)
        record(f"handshake_rx_{cycle_ps}ps", passed and intact and whole, requests=len(requests),
               results=len(results), intact=int(intact), whole_votes=int(whole),
               skew_ps=result.get("skew_ps"))
    dut.rx_cycle_a_ps.value = 3200
    dut.rx_cycle_b_ps.value = 3200


@cocotb.test()
async def training(dut):
    """One training at the runner's channel and settings, then idle and wake."""
    figures, analog = begin("training", dut)
    channel = os.environ.get("LOGIC_CHANNEL", "matched")
    zq_ohm = os.environ.get("LOGIC_ZQ_OHM")
    offset = float(os.environ.get("LOGIC_CAL_OFFSET_MV", "0"))
    settings = dict(channel=channel, zq_ohm=float(zq_ohm) if zq_ohm else None, cal_offset_mv=offset)
    passed, result, _ = await training_run(dut, analog, figures, check_prbs=True, **settings)
    wake_passed, wake = await idle_wake_run(dut, analog, figures, new_model(figures, **settings))
    result["wake_clocks"] = wake.get("wake_clocks")
    record("training", passed and wake_passed, channel=channel, **result)


# ------------------------------------------------------------------------------
# Comparator offset trim
# ------------------------------------------------------------------------------

# Offsets (AB, BC, CA) in mV at the wire, and the B skew trained with them.
# The trim reaches -60 to just under +60 mV at the nominal 4 mV step.
TRIM_OFFSETS = [
    ((10.3, -22.7, 2.1), 50.0),
    ((-41.5, 37.9, -5.2), -70.0),
    ((57.3, -58.6, 0.9), 0.0),
    ((-0.7, 13.2, -29.9), 120.0),
]
TRIM_BEYOND = {
    "trim_beyond_high": (75.0, -12.4, 6.6),
    "trim_beyond_low":  (3.1, 8.8, -75.0),
}
TRIM_WRITTEN = (16 + 2, 3, 16 + 1)


@cocotb.test()
async def trim_search(dut):
    """Offsets inside the trim range: codes as the reference, residual within a step, then training."""
    figures, analog = begin("trim_search", dut)
    for offsets, skew in TRIM_OFFSETS:
        passed, result, _ = await training_run(dut, analog, figures, b_skew_ps=skew,
                                               comparator_offset_mv=offsets)
        model = new_model(figures, comparator_offset_mv=offsets)
        codes = [result.get(name) for name in ("trim_ab", "trim_bc", "trim_ca")]
        residual = ([round(residual_mv(model, code, index), 2) for index, code in enumerate(codes)]
                    if None not in codes else None)
        within = residual is not None and all(abs(value) <= model.trim_step_mv for value in residual)
        name = "trim_search_" + "_".join(f"{value:+g}" for value in offsets)
        record(name, passed and within, offsets_mv=list(offsets), b_skew_ps=skew, residual_mv=residual,
               **result)

    # Codes written with the trim override are kept and the trim is skipped
    model = new_model(figures)
    if await bring_up(dut, analog, model, figures, trims=TRIM_WRITTEN) is None:
        record("trim_override", False, reason="no data state within the limit")
        return
    values = await data_errors(dut)
    kept = [values["trim_ab"], values["trim_bc"], values["trim_ca"]] == list(TRIM_WRITTEN)
    skipped = all(state != SEQ["trim"] for _, state in analog.marks)
    reference = reference_search(model)
    passed = (kept and skipped and model.trims == tuple(lane.trim_steps(code) for code in TRIM_WRITTEN)
              and (values["ac_code"], values["b_code"], values["skew_fail"]) == reference
              and values["trim_fail"] == 0 and values["timeouts"] == 0 and values["errors"] == 0
              and values["locked"] == 1)
    record("trim_override", passed, written=list(TRIM_WRITTEN), trim_ab=values["trim_ab"],
           trim_bc=values["trim_bc"], trim_ca=values["trim_ca"], trim_state_skipped=int(skipped),
           ac_code=values["ac_code"], b_code=values["b_code"], reference_codes=list(reference[:2]),
           errors=values["errors"], locked=values["locked"], timeouts=values["timeouts"])


@cocotb.test()
async def trim_beyond(dut):
    """An offset beyond the trim range raises trim_fail with the end code kept; training goes on."""
    figures, analog = begin("trim_beyond", dut)
    for name, offsets in TRIM_BEYOND.items():
        passed, result, _ = await training_run(dut, analog, figures, comparator_offset_mv=offsets, trim_fail=1)
        beyond = next(index for index, value in enumerate(offsets) if abs(value) > 60)
        field = ("trim_ab", "trim_bc", "trim_ca")[beyond]
        end_code = 31 if offsets[beyond] > 0 else 15
        record(name, passed and result.get(field) == end_code, offsets_mv=list(offsets), end_code=end_code,
               **result)


# ------------------------------------------------------------------------------
# Word mode
# ------------------------------------------------------------------------------

WORD_COUNT    = 1000              # data words received after the sync word
WORD_CLOCKS   = 2048              # longest wait for them
HOLD_CLOCKS   = 100               # at the sync point, past the sync time-out of 63
SOURCE_FLIP   = 2
SOURCE_SYNC   = 4
SOURCE_PRBS   = 5
GROUPS_AHEAD  = 40                # from the present group to a changed one
LARGE_GROUP   = (4, 4, 0, 0, 0, 0, 0)     # worth 75,000
BLANK_SYMBOL  = 3                 # sample of a group sent as no state


class PairMonitor:
    """Pairs on the rx_words outputs, each (first, idle, code errors, first word, second word, hunt)."""

    def __init__(self, dut):
        self.dut = dut
        self.pairs = []
        cocotb.start_soon(self.watch())

    def clear(self):
        self.pairs = []

    async def watch(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.rx_clk312)
            try:
                if int(dut.rx_words_valid.value):
                    words = int(dut.rx_words.value)
                    self.pairs.append((int(dut.rx_words_first.value), int(dut.rx_words_idle.value),
                                       int(dut.rx_words_code_error.value), words & 0xFFFF, words >> 16,
                                       int(dut.rx_words_hunt.value)))
            except ValueError:
                continue

    def framed(self):
        """Pairs from the last first pair on."""
        firsts = [index for index, pair in enumerate(self.pairs) if pair[0]]
        return self.pairs[firsts[-1]:] if firsts else []

    def words(self):
        return [word for pair in self.framed() if not pair[1] for word in pair[3:5]]


def sent_symbols(analog, from_slot):
    """Symbols between the states sent from from_slot on, None where two states are equal."""
    states = [state for state in analog.stream[from_slot:] if state is not None]
    symbols = []
    for previous, current in zip(states, states[1:]):
        try:
            symbols.append(cphy.symbol_between(previous, current))
        except ValueError:
            symbols.append(None)
    return symbols


def stream_groups(analog, from_slot):
    """Groups sent after the first sync word from from_slot, or None."""
    symbols = sent_symbols(analog, from_slot)
    start = cphy.find_sync(symbols)
    if start is None:
        return None
    data = symbols[start:]
    whole = len(data) - len(data) % cphy.GROUP_SYMBOLS
    return [data[index:index + cphy.GROUP_SYMBOLS] for index in range(0, whole, cphy.GROUP_SYMBOLS)]


def own_stream_exact(analog, from_slot, count):
    """The first count groups after the sync word are the PRBS15 words from the seed, mapped."""
    groups = stream_groups(analog, from_slot)
    return groups is not None and len(groups) >= count and groups[:count] == cphy.word_stream_groups(count)


def prbs15_run(words):
    return all(later == cphy.prbs15_next_word(earlier) for earlier, later in zip(words, words[1:]))


async def word_registers(dut):
    values = await registers(dut)
    for name in ("control", "word_errors", "code_errors"):
        values[name] = await read(dut, name)
    return values


async def collect_words(dut, monitor, count, limit=WORD_CLOCKS):
    clocks = 0
    while len(monitor.words()) < count and clocks < limit:
        await ClockCycles(dut.clk156, 64)
        clocks += 64
    return monitor.words()


@cocotb.test()
async def word_mode(dut):
    """Training on b_long_2cm, then the PRBS15 word stream; the mode bit taken at sync words only."""
    figures, analog = begin("word_mode", dut)
    monitor = PairMonitor(dut)
    model = new_model(figures, channel="b_long_2cm")
    if await bring_up(dut, analog, model, figures, word_mode=True) is None:
        record("word_mode", False, reason="no data state within the limit")
        return
    words = await collect_words(dut, monitor, WORD_COUNT)
    values = await word_registers(dut)
    reference = reference_search(model)
    pairs = monitor.framed()
    stream_exact = own_stream_exact(analog, train_mark(analog), len(words))
    words_exact = words == cphy.prbs15_words(len(words))
    flags_clean = (sum(pair[0] for pair in monitor.pairs) == 1
                   and not any(pair[1] or pair[2] for pair in pairs))
    passed = (len(words) >= WORD_COUNT and values["word_errors"] == 0 and values["code_errors"] == 0
              and values["errors"] == 0 and values["locked"] == 1 and values["timeouts"] == 0
              and values["control"] == control_word("+x", False, False, True)
              and (values["ac_code"], values["b_code"], values["skew_fail"]) == reference
              and stream_exact and words_exact and flags_clean)
    record("word_mode", passed, words=len(words), word_errors=values["word_errors"],
           code_errors=values["code_errors"], errors=values["errors"], locked=values["locked"],
           timeouts=values["timeouts"], control=hex(values["control"]), ac_code=values["ac_code"],
           b_code=values["b_code"], reference_codes=list(reference[:2]), stream_bit_exact=int(stream_exact),
           words_bit_exact=int(words_exact), flags_clean=int(flags_clean))

    # The bit cleared alone changes nothing until the next sync word, which
    # training then sends with PRBS7 behind it
    await write(dut, "control", control_word("+x", False, False, False))
    monitor.clear()
    await ClockCycles(dut.clk156, 64)
    later = [word for pair in monitor.pairs for word in pair[3:5]]
    kept = (int(dut.word_active.value) == 1 and len(monitor.pairs) > 20 and prbs15_run(later)
            and not any(pair[0] or pair[1] or pair[2] for pair in monitor.pairs))
    await command(dut, "train")
    clocks = await wait_state(dut, analog, SEQ["data"], DONE_CLOCKS, skip=16)
    monitor.clear()
    values = await data_errors(dut, 64)
    values.update({name: await read(dut, name) for name in ("word_errors", "code_errors")})
    prbs_ok = analog.prbs_check(train_mark(analog))
    passed = (kept and clocks is not None and prbs_ok and values["errors"] == 0 and values["locked"] == 1
              and values["timeouts"] == 0 and values["word_errors"] == 0 and values["code_errors"] == 0
              and int(dut.word_active.value) == 0 and not monitor.pairs)
    record("word_mode_cleared_at_sync", passed, words_kept_until_sync=int(kept), prbs_bit_exact=int(prbs_ok),
           errors=values["errors"], locked=values["locked"], timeouts=values["timeouts"],
           word_errors=values["word_errors"], code_errors=values["code_errors"], pairs_after=len(monitor.pairs))

    # Set again alone, the bit waits for the sync word of the next wake
    await write(dut, "control", control_word("+x", False, False, True))
    await ClockCycles(dut.clk156, 64)
    during = await registers(dut)
    waited = int(dut.word_active.value) == 0 and during["errors"] == 0 and during["locked"] == 1
    await command(dut, "idle", word_mode=True)
    idle = await wait_state(dut, analog, SEQ["idle"], 64)
    await ClockCycles(dut.clk156, 32)
    monitor.clear()
    await command(dut, "wake", word_mode=True)
    woken = await wait_state(dut, analog, SEQ["data"], 512)
    words = await collect_words(dut, monitor, 200)
    values = await word_registers(dut)
    passed = (waited and idle is not None and woken is not None and len(words) >= 200 and prbs15_run(words)
              and values["word_errors"] == 0 and values["code_errors"] == 0 and values["errors"] == 0
              and values["locked"] == 1 and values["timeouts"] == 0 and values["wake_clocks"] <= WAKE_LIMIT)
    record("word_mode_set_at_wake", passed, prbs_kept_until_sync=int(waited), words=len(words),
           word_errors=values["word_errors"], code_errors=values["code_errors"], errors=values["errors"],
           locked=values["locked"], timeouts=values["timeouts"], wake_clocks=values["wake_clocks"])


def received_groups(analog, from_slot, count):
    """The first count groups after the sync word as the receiver takes them, with the injector's changes."""
    groups = stream_groups(analog, from_slot)
    if groups is None or len(groups) < count:
        return None
    groups = [list(group) for group in groups[:count]]
    for group, symbols in analog.injector.groups.items():
        if group < count:
            groups[group] = list(symbols)
    for position in analog.injector.blanks:
        for moved in (position, position + 1):
            group, index = divmod(moved, cphy.GROUP_SYMBOLS)
            if group < count:
                groups[group][index] = cphy.NO_SYMBOL
    return groups


@cocotb.test()
async def code_error(dut):
    """A group worth 65,536 or more, then a sample that is no state: each one code error and one word error."""
    figures, analog = begin("code_error", dut)
    monitor = PairMonitor(dut)
    model = new_model(figures)
    if await bring_up(dut, analog, model, figures, word_mode=True) is None:
        record("code_error", False, reason="no data state within the limit")
        return
    mark = train_mark(analog)
    before = await word_registers(dut)
    expected = [0, 0]
    plans = (("code_error_large_group", lambda: analog.injector.replace_group(GROUPS_AHEAD, LARGE_GROUP)),
             ("code_error_symbol_above_4", lambda: analog.injector.blank_sample(GROUPS_AHEAD, BLANK_SYMBOL)))
    for name, plan in plans:
        group = plan()
        await ClockCycles(dut.clk156, 128)
        pairs = monitor.framed()
        count = 2 * len(pairs)
        groups = received_groups(analog, mark, count)
        if groups is None:
            record(name, False, reason="stream shorter than the pairs received")
            continue
        _, word_errors, code_errors = cphy.word_mode_counts(groups)
        reference = [(int(index == 0), int(idle), int(errors[0]) | int(errors[1]) << 1, *words)
                     for index, (words, errors, idle) in enumerate(cphy.receive_pairs(groups))]
        values = await word_registers(dut)
        bad_pairs = [index for index, pair in enumerate(pairs) if pair[2]]
        expected = [expected[0] + 1, expected[1] + 1]
        exact = [pair[:5] for pair in pairs] == reference
        passed = (group < count and exact and bad_pairs == [index for index in range(len(pairs))
                                                            if reference[index][2]]
                  and [word_errors, code_errors] == expected
                  and [values["word_errors"], values["code_errors"]] == expected
                  and before["word_errors"] == before["code_errors"] == 0 and values["errors"] == 0
                  and values["locked"] == 1 and values["timeouts"] == 0)
        record(name, passed, group=group, word_errors=values["word_errors"], code_errors=values["code_errors"],
               reference_counts=[word_errors, code_errors], pairs=len(pairs), pairs_bit_exact=int(exact),
               flagged_pairs=bad_pairs)


async def hold_at_sync(dut, analog, from_slot, clocks):
    """Holds the sync point for clocks word clocks and releases it; returns the figures of the hold."""
    held = []
    for _ in range(clocks):
        await RisingEdge(dut.clk156)
        await ReadOnly()
        held.append((int(dut.sync_waiting.value), int(dut.sequencer_mode.value), analog.state))
    waited = all(entry == (1, SOURCE_FLIP, SEQ["sync"]) for entry in held)
    quiet = cphy.find_sync(sent_symbols(analog, from_slot)) is None
    await FallingEdge(dut.clk156)
    dut.sync_hold.value = 0
    await RisingEdge(dut.clk156)
    await ReadOnly()
    follows = int(dut.sequencer_mode.value) == SOURCE_SYNC and int(dut.sync_waiting.value) == 0
    await RisingEdge(dut.clk156)
    await ReadOnly()
    follows = follows and int(dut.sequencer_mode.value) == SOURCE_PRBS
    return {"held_clocks": clocks, "waiting_throughout": int(waited), "sync_in_hold": int(not quiet),
            "sync_next_clock": int(follows)}


@cocotb.test()
async def sync_hold(dut):
    """Training and wake held at the sync point under sync_hold; the sync word in the clock after it falls."""
    figures, analog = begin("sync_hold", dut)
    model = new_model(figures, b_skew_ps=50.0)
    await reset(dut)
    analog.use(model)
    dut.sync_hold.value = 1
    await configure(dut, figures, word_mode=True)
    await command(dut, "start", word_mode=True)
    if await wait_state(dut, analog, SEQ["sync"], DONE_CLOCKS) is None:
        record("sync_hold_training", False, reason="training did not reach the sync point")
        return
    mark = train_mark(analog)
    hold = await hold_at_sync(dut, analog, mark, HOLD_CLOCKS)
    reached = await wait_state(dut, analog, SEQ["data"], 512)
    values = await word_registers(dut)
    reference = reference_search(model)
    exact = own_stream_exact(analog, mark, 40)
    passed = (reached is not None and hold["waiting_throughout"] and not hold["sync_in_hold"]
              and hold["sync_next_clock"] and exact and values["errors"] == 0 and values["word_errors"] == 0
              and values["code_errors"] == 0 and values["locked"] == 1 and values["timeouts"] == 0
              and (values["ac_code"], values["b_code"], values["skew_fail"]) == reference)
    record("sync_hold_training", passed, **hold, stream_bit_exact=int(exact), errors=values["errors"],
           word_errors=values["word_errors"], code_errors=values["code_errors"], locked=values["locked"],
           timeouts=values["timeouts"], train_clocks=values["train_clocks"])

    await command(dut, "idle", word_mode=True)
    idle = await wait_state(dut, analog, SEQ["idle"], 64)
    await ClockCycles(dut.clk156, 32)
    await FallingEdge(dut.clk156)
    dut.sync_hold.value = 1
    await command(dut, "wake", word_mode=True)
    if idle is None or await wait_state(dut, analog, SEQ["sync"], 64) is None:
        record("sync_hold_wake", False, reason="wake did not reach the sync point")
        return
    mark = next(index for index, state in reversed(analog.marks) if state == SEQ["wake"])
    hold = await hold_at_sync(dut, analog, mark, HOLD_CLOCKS // 2)
    reached = await wait_state(dut, analog, SEQ["data"], 512)
    values = await word_registers(dut)
    passed = (reached is not None and hold["waiting_throughout"] and not hold["sync_in_hold"]
              and hold["sync_next_clock"] and values["errors"] == 0 and values["word_errors"] == 0
              and values["code_errors"] == 0 and values["locked"] == 1 and values["timeouts"] == 0)
    record("sync_hold_wake", passed, **hold, errors=values["errors"], word_errors=values["word_errors"],
           code_errors=values["code_errors"], locked=values["locked"], timeouts=values["timeouts"],
           wake_clocks=values["wake_clocks"])
