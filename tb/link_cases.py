# ==============================================================================
# link_cases.py   cocotb cases of trio_link around the link model
# ==============================================================================

import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))
import logic_cases as single                # noqa: E402
from model import cphy                      # noqa: E402
from model.link import TRIOS, LinkModel     # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

CHANNELS      = ["b_long_2cm", "ac_long", "matched", "14,14.6,14"]
LINK_WORDS    = 1000              # words received in the channel case
CHECK_WORDS   = 200               # words received at each other setting
WORD_LIMIT    = 2048              # longest wait for them, word clocks
DONE_CLOCKS   = 12000             # longest wait for a start to reach data
WAKE_CLOCKS   = 512
ALIGN_CLOCKS  = 64                # from all four in data to aligned or flagged
ARRIVAL_MAX   = 3                 # word clocks, aligned skew of up to 16 UI
TRAIN_LIMIT   = 4096
SKEWS_UI      = list(range(-16, 17, 2))
BEYOND_UI     = (40, -40)
MOVED         = 2                 # the trio moved against the other three
TRAIN_DELAYS  = (0, 9, 17, 26)    # word clocks each trio's receive clock is stopped in training
STOP_AFTER    = 100               # word clocks into training
DEPTH         = 8                 # pairs a deskew FIFO holds
STOPPED       = 3                 # the trio whose receive clock is stopped
STOP_CLOCKS   = 64
EDGE_PHASES   = (100, 900, 1700, 2500)    # ps, rx_phase_ps of the late trio
USER_BEATS    = 64
USER_PATTERN  = (1, 1, 0, 1, 0, 0, 1, 1, 1)   # user_valid in successive clocks

SEQ   = single.SEQ
LINK  = {"control": 0x40, "status": 0x41, "link_control": 0x42, "word_errors": 0x43,
         "code_errors": 0x44, "bring_up": 0x45, "arrival_low": 0x46, "arrival_high": 0x47, "states": 0x48}
PARK  = 0x4F                      # an address on no trio's page, so every status is watched
PRBS_SOURCE = 1
FIFO_CLEAR  = 2
LARGE_LOW   = sum(symbol * 5 ** (6 - index) for index, symbol in enumerate(single.LARGE_GROUP)) & 0xFFFF


def trio_address(trio, name):
    return (trio << 4) | single.ADDR[name]


# ------------------------------------------------------------------------------
# Register port
# ------------------------------------------------------------------------------
# The address is parked on the link page after every access, because the
# link watches a trio's status only while its page is not addressed.

async def write(dut, address, value):
    await FallingEdge(dut.clk156)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.clk156)
    dut.reg_we.value = 0
    dut.reg_addr.value = PARK


async def read(dut, address):
    await FallingEdge(dut.clk156)
    dut.reg_addr.value = address
    await RisingEdge(dut.clk156)
    await RisingEdge(dut.clk156)
    await ReadOnly()
    value = int(dut.reg_rdata.value)
    await FallingEdge(dut.clk156)
    dut.reg_addr.value = PARK
    return value


async def trio_registers(dut, trio):
    names = ("status", "ac_code", "b_code", "zq_p", "zq_n", "train_clocks", "trim", "code_errors")
    values = {name: await read(dut, trio_address(trio, name)) for name in names}
    status = values["status"]
    values.update(state=status & 7, cal_fail=(status >> 3) & 1, skew_fail=(status >> 4) & 1,
                  locked=(status >> 5) & 1, trim_fail=(status >> 6) & 1, timeouts=(status >> 8) & 31)
    return values


async def link_registers(dut):
    values = {name: await read(dut, address) for name, address in LINK.items() if name != "control"}
    status = values["status"]
    low, high = values.pop("arrival_low"), values.pop("arrival_high")
    values.update(deskew_fail=status & 15, fifo_error=(status >> 4) & 15, aligned=(status >> 8) & 1,
                  holding=(status >> 9) & 1, hold_timeout=(status >> 10) & 1, locked=(status >> 11) & 1,
                  arrival=[low & 255, low >> 8, high & 255, high >> 8])
    return values


def control_word(override, trim_override):
    return single.control_word("+x", override, trim_override, word_mode=True)


async def command(dut, name, override, trim_override, trio=None):
    bit = {"start": 0, "train": 1, "idle": 2, "wake": 3}[name]
    address = LINK["control"] if trio is None else trio_address(trio, "control")
    await write(dut, address, control_word(override, trim_override) | (1 << bit))


# ------------------------------------------------------------------------------
# Link around four analog sides
# ------------------------------------------------------------------------------

class BeatMonitor:
    """Beats taken by the four trios and beats put out, in word clocks, from each release on."""

    def __init__(self, dut):
        self.dut = dut
        self.clock = 0
        self.releases = []
        self.sent = []
        self.received = []
        self.waiting = [None] * TRIOS      # first clock of each trio's wait since the last command
        self.held = [[DEPTH, 0] for _ in range(TRIOS)]
        cocotb.start_soon(self.watch())

    def command(self):
        self.waiting = [None] * TRIOS

    # Sampled at the falling edge, where every input and output holds the
    # values that the next rising edge takes
    async def watch(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk156)
            await ReadOnly()
            self.clock += 1
            try:
                if int(dut.sync_release.value):
                    self.releases.append(self.clock)
                    self.sent, self.received = [], []
                    self.held = [[DEPTH, 0] for _ in range(TRIOS)]
                waiting = int(dut.sync_waiting.value)
                for trio in range(TRIOS):
                    if waiting >> trio & 1 and self.waiting[trio] is None:
                        self.waiting[trio] = self.clock
                if int(dut.beat_taken.value):
                    self.sent.append((self.clock, int(dut.beat_sent.value)))
                if int(dut.out_valid.value):
                    self.received.append((self.clock, int(dut.out_data.value), int(dut.out_code_error.value)))
                if int(dut.aligned.value):
                    counts, heads = int(dut.fifo_count.value), int(dut.head_valid.value)
                    for trio in range(TRIOS):
                        held = (counts >> 4 * trio & 15) + (heads >> trio & 1)
                        low, high = self.held[trio]
                        self.held[trio] = [min(low, held), max(high, held)]
            except ValueError:
                continue

    def words(self):
        return [beat >> 16 * index & 0xFFFF for _, beat, _ in self.received for index in range(8)]

    def latency(self):
        """Word clocks from each beat taken to the same beat put out, (lowest, highest), or None."""
        pairs = list(zip(self.sent, self.received))
        if not pairs or any(sent[1] != received[1] for sent, received in pairs):
            return None
        clocks = [received[0] - sent[0] for sent, received in pairs]
        return min(clocks), max(clocks)


class Link:
    """trio_link with an Analog side for each trio, played against one LaneModel each."""

    def __init__(self, name, dut):
        single.TEST["name"] = name
        self.dut = dut
        self.scopes = [dut.trio[trio].lane for trio in range(TRIOS)]
        self.analogs = [single.Analog(scope) for scope in self.scopes]
        for analog in self.analogs:
            analog.start()
        self.monitor = BeatMonitor(dut)
        self.figures = single.load_params()
        self.override = self.trim_override = False

    def use(self, model, phases):
        for analog, lane, phase in zip(self.analogs, model.lanes, phases):
            analog.use(lane, phase)

    def set_phases(self, phases):
        """Receive latencies in UI, taken when each receiver is next enabled."""
        for analog, phase in zip(self.analogs, phases):
            analog.phase = phase

    def states(self):
        return [analog.state for analog in self.analogs]

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = PARK
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.user_valid.value = 0
        dut.user_data.value = 0
        for scope in self.scopes:
            scope.rx_free.value = 0
            scope.rx_stop.value = 0
            scope.late_rise.value = 0
            scope.late_fall.value = 0
            scope.zq_hi.value = 0
            scope.cmp_raw.value = 0
            scope.rx_q.value = 0
        await ClockCycles(dut.clk156, 4)
        await FallingEdge(dut.clk156)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk156, 4)

    async def wait_all(self, wanted, limit, skip=0):
        clocks = 0
        while clocks < limit:
            await ClockCycles(self.dut.clk156, 8)
            clocks += 8
            if clocks > skip and all(state == wanted for state in self.states()):
                return clocks
        return None

    async def wait_aligned(self):
        """Word clocks to aligned, or None when a flag or the limit comes first."""
        dut = self.dut
        for clocks in range(1, ALIGN_CLOCKS + 1):
            await RisingEdge(dut.clk156)
            await ReadOnly()
            if int(dut.aligned.value):
                await FallingEdge(dut.clk156)
                return clocks
            if int(dut.deskew_fail.value):
                break
        await FallingEdge(dut.clk156)
        return None

    async def collect(self, count):
        clocks = 0
        while len(self.monitor.words()) < count and clocks < WORD_LIMIT:
            await ClockCycles(self.dut.clk156, 16)
            clocks += 16
        return self.monitor.words()

    async def bring_up(self, model, phases, codes=None, trims=None):
        """Reset, start in word mode with the PRBS15 source, and wait until all four trios are in data.

        codes (ac_code, b_code of each trio) are written with the code
        override, so that training is skipped, and trims with the trim
        override, so that the trim state is skipped. Returns the word clocks
        to data, or None on a hang.
        """
        dut = self.dut
        await self.reset()
        self.use(model, phases)
        wake, calibration = single.settle_clocks(self.figures)
        for trio in range(TRIOS):
            await write(dut, trio_address(trio, "settle"), (calibration << 8) | wake)
            if codes is not None:
                await write(dut, trio_address(trio, "ac_code"), codes[trio][0])
                await write(dut, trio_address(trio, "b_code"), codes[trio][1])
            if trims is not None:
                await write(dut, trio_address(trio, "trim"), trims[trio][0] | trims[trio][1] << 5
                            | trims[trio][2] << 10)
        self.override, self.trim_override = codes is not None, trims is not None
        await write(dut, LINK["link_control"], PRBS_SOURCE)
        await write(dut, LINK["control"], control_word(self.override, self.trim_override))
        self.monitor.command()
        await command(dut, "start", self.override, self.trim_override)
        return await self.wait_all(SEQ["data"], DONE_CLOCKS)

    async def command(self, name, trio=None):
        if trio is None:
            self.monitor.command()
        await command(self.dut, name, self.override, self.trim_override, trio)

    async def idle_wake(self, phases=None):
        """Idle, new receive latencies, wake; returns word clocks to data and to aligned."""
        await self.command("idle")
        if await self.wait_all(SEQ["idle"], 64) is None:
            return None, None
        await ClockCycles(self.dut.clk156, 16)
        if phases is not None:
            self.set_phases(phases)
        await self.command("wake")
        woken = await self.wait_all(SEQ["data"], WAKE_CLOCKS)
        return woken, (await self.wait_aligned() if woken is not None else None)

    async def data_check(self, count):
        """count words after the last release: figures, and whether they are the clean PRBS15 stream."""
        words = await self.collect(count)
        values = await link_registers(self.dut)
        exact = len(words) >= count and words == cphy.prbs15_words(len(words))
        flagged = sum(bin(errors).count("1") for _, _, errors in self.monitor.received)
        figures = {"words": len(words), "word_errors": values["word_errors"], "code_errors": values["code_errors"],
                   "words_bit_exact": int(exact), "flagged_words": flagged, "aligned": values["aligned"],
                   "deskew_fail": values["deskew_fail"], "fifo_error": values["fifo_error"],
                   "hold_timeout": values["hold_timeout"], "checker_locked": values["locked"],
                   "arrival": values["arrival"], "bring_up": values["bring_up"]}
        passed = (exact and flagged == 0 and values["word_errors"] == 0 and values["code_errors"] == 0
                  and values["aligned"] == 1 and values["deskew_fail"] == 0 and values["fifo_error"] == 0
                  and values["hold_timeout"] == 0 and values["locked"] == 1
                  and max(values["arrival"]) <= ARRIVAL_MAX)
        return passed, figures


def user_beat(index):
    return sum((((index * 8 + word) * 40503 + 12345) & 0xFFFF) << 16 * word for word in range(8))


async def drive_user(dut, count):
    """count beats on the user port, valid in the clocks of USER_PATTERN; returns the beats taken."""
    taken, clock = [], 0
    while len(taken) < count:
        await FallingEdge(dut.clk156)
        valid = USER_PATTERN[clock % len(USER_PATTERN)]
        dut.user_data.value = user_beat(len(taken))
        dut.user_valid.value = valid
        await ReadOnly()
        if valid and int(dut.user_ready.value):
            taken.append(user_beat(len(taken)))
        clock += 1
        await RisingEdge(dut.clk156)
    await FallingEdge(dut.clk156)
    dut.user_valid.value = 0
    return taken


def reference_trims(model):
    return [single.reference_trim(lane)[0] for lane in model.lanes]


def skew_phases(skew):
    """Receive latencies in UI with the moved trio skew UI late (early when negative)."""
    return [max(0, skew) if trio == MOVED else max(0, -skew) for trio in range(TRIOS)]


async def short_bring_up(link, model, phases):
    """Start with the model's codes and trims written and both overrides set.

    Training and the trim are skipped, which these cases do not need: the
    sequencers go from calibration straight to the sync point.
    """
    codes = [(record["ac_code"], record["b_code"]) for record in model.train()]
    return await link.bring_up(model, phases, codes=codes, trims=reference_trims(model))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@cocotb.test()
async def link_channels(dut):
    """Four channels trained at once, then PRBS15 words; trainings apart, and wake (R15)."""
    link = Link("link_channels", dut)
    phases = [0, 1, 2, 3]
    model = LinkModel(link.figures, CHANNELS, trace_ui=phases)
    reference = model.train()
    if await link.bring_up(model, phases) is None:
        single.record("link_channels", False, reason="no data state within the limit")
        return
    aligned = await link.wait_aligned()
    passed, figures = await link.data_check(LINK_WORDS)
    trios = [await trio_registers(dut, trio) for trio in range(TRIOS)]
    codes = [[values["ac_code"], values["b_code"]] for values in trios]
    expected = [[record["ac_code"], record["b_code"]] for record in reference]
    flags = [values["skew_fail"] | values["cal_fail"] << 1 | values["trim_fail"] << 2 | values["timeouts"] << 3
             for values in trios]
    trains = [values["train_clocks"] for values in trios]
    passed = (passed and aligned is not None and codes == expected and not any(flags)
              and max(trains) <= TRAIN_LIMIT and len({(values["zq_p"], values["zq_n"]) for values in trios}) == 1)
    single.record("link_channels", passed, channels=CHANNELS, codes=codes, reference_codes=expected,
                  trio_flags=flags, train_clocks=trains, **figures)

    # Training alone, all four searches at once
    await link.command("train")
    trained = await link.wait_all(SEQ["data"], DONE_CLOCKS, skip=16)
    aligned = await link.wait_aligned() if trained is not None else None
    passed, figures = await link.data_check(CHECK_WORDS)
    trains = [await read(dut, trio_address(trio, "train_clocks")) for trio in range(TRIOS)]
    passed = (passed and aligned is not None and figures["bring_up"] <= TRAIN_LIMIT
              and len(link.monitor.releases) == 2)
    single.record("link_training", passed, train_clocks=trains, **figures)

    # Every search takes 730 word clocks in the model, whatever the channel,
    # so the receive clocks of trios 1 to 3 are stopped for a while in
    # training, which holds back their reads and ends their trainings apart.
    # Each restart refills the trio's receive queue, as a divider starting
    # again would.
    releases = len(link.monitor.releases)
    await link.command("train")
    await ClockCycles(dut.clk156, STOP_AFTER)
    for trio in range(1, TRIOS):
        link.scopes[trio].rx_stop.value = 1
    for clocks in range(TRAIN_DELAYS[-1] + 1):
        for trio in range(1, TRIOS):
            if clocks == TRAIN_DELAYS[trio]:
                link.scopes[trio].rx_stop.value = 0
                link.analogs[trio].prefill()
        await ClockCycles(dut.clk156, 1)
    trained = await link.wait_all(SEQ["data"], DONE_CLOCKS, skip=16)
    aligned = await link.wait_aligned() if trained is not None else None
    passed, figures = await link.data_check(CHECK_WORDS)
    waits = link.monitor.waiting
    apart = [None if clock is None else clock - waits[0] for clock in waits] if waits[0] is not None else None
    trains = [await read(dut, trio_address(trio, "train_clocks")) for trio in range(TRIOS)]
    passed = (passed and aligned is not None and apart is not None and None not in apart
              and max(apart) - min(apart) >= TRAIN_DELAYS[-1] // 2 and len(link.monitor.releases) == releases + 1
              and max(trains) <= TRAIN_LIMIT)
    single.record("link_trainings_apart", passed, stopped_clocks=list(TRAIN_DELAYS), waits_after_trio0=apart,
                  train_clocks=trains, **figures)

    # Wake from idle
    releases = len(link.monitor.releases)
    woken, aligned = await link.idle_wake()
    passed, figures = await link.data_check(CHECK_WORDS)
    passed = passed and woken is not None and aligned is not None and len(link.monitor.releases) == releases + 1
    single.record("link_wake", passed, wake_clocks=woken, **figures)


@cocotb.test()
async def link_skew(dut):
    """Trio-to-trio skew from -16 to +16 UI aligned, 40 UI either way flagged, then aligned again."""
    link = Link("link_skew", dut)
    model = LinkModel(link.figures, ["matched"] * TRIOS)
    if await short_bring_up(link, model, skew_phases(0)) is None:
        single.record("link_skew", False, reason="no data state within the limit")
        return
    aligned = await link.wait_aligned()
    passed, figures = await link.data_check(CHECK_WORDS)
    latency = link.monitor.latency()
    single.record("link_latency", passed and aligned is not None and latency is not None,
                  latency_clocks=None if latency is None else latency[0],
                  latency_max_clocks=None if latency is None else latency[1], **figures)

    # The user port, held back in a fixed pattern so that idle pairs are sent
    # between its beats; the PRBS15 beats still under way come out first
    await write(dut, LINK["link_control"], 0)
    taken = await drive_user(dut, USER_BEATS)
    await ClockCycles(dut.clk156, 32)
    values = await link_registers(dut)
    latency = link.monitor.latency()
    beats = [beat for _, beat, _ in link.monitor.received]
    flagged = sum(errors != 0 for _, _, errors in link.monitor.received)
    passed = (latency is not None and len(beats) >= USER_BEATS and beats[-USER_BEATS:] == taken
              and len(link.monitor.sent) == len(beats) and flagged == 0 and values["code_errors"] == 0
              and values["fifo_error"] == 0 and values["deskew_fail"] == 0 and values["aligned"] == 1)
    single.record("link_user_port", passed, beats_taken=len(taken), beats_out=len(beats), flagged_beats=flagged,
                  latency_clocks=None if latency is None else list(latency), code_errors=values["code_errors"],
                  fifo_error=values["fifo_error"], aligned=values["aligned"])
    await write(dut, LINK["link_control"], PRBS_SOURCE)

    aligned_skews = []
    for skew in SKEWS_UI:
        woken, aligned = await link.idle_wake(skew_phases(skew))
        passed, figures = await link.data_check(CHECK_WORDS)
        passed = passed and woken is not None and aligned is not None
        if passed:
            aligned_skews.append(skew)
        single.record(f"link_skew_{skew:+d}ui", passed, skew_ui=skew, **figures)

    for skew in BEYOND_UI:
        woken, aligned = await link.idle_wake(skew_phases(skew))
        await ClockCycles(dut.clk156, ALIGN_CLOCKS)
        values = await link_registers(dut)
        others = (1 << TRIOS) - 1 - (1 << MOVED)
        expected = 1 << MOVED if skew > 0 else others
        side = "late" if skew > 0 else "early"
        passed = (woken is not None and aligned is None and values["deskew_fail"] == expected
                  and values["aligned"] == 0 and values["fifo_error"] == 0)
        single.record(f"link_skew_{side}_{abs(skew)}ui", passed, skew_ui=skew, deskew_fail=values["deskew_fail"],
                      expected_deskew_fail=expected, aligned=values["aligned"], fifo_error=values["fifo_error"],
                      arrival=values["arrival"])

        # No hang: the next wake aligns the link again
        woken, aligned = await link.idle_wake(skew_phases(0))
        passed, figures = await link.data_check(CHECK_WORDS)
        single.record(f"link_skew_{side}_{abs(skew)}ui_then_aligned", passed and aligned is not None, **figures)

    # The contiguous range around 0 UI that aligned with no flag
    low = high = 0 if 0 in aligned_skews else None
    if low is not None:
        while low - 2 in aligned_skews:
            low -= 2
        while high + 2 in aligned_skews:
            high += 2
    single.record("link_skew_range", low == SKEWS_UI[0] and high == SKEWS_UI[-1], aligned_low_ui=low,
                  aligned_high_ui=high)


@cocotb.test()
async def link_fifo(dut):
    """Largest aligned skew with the late FIFO drained to empty: no fifo_error, no word lost (R16); forced overflow."""
    link = Link("link_fifo", dut)
    model = LinkModel(link.figures, ["matched"] * TRIOS)
    for scope in link.scopes:
        scope.rx_cycle_a_ps.value = 2990
        scope.rx_cycle_b_ps.value = 3410
    skew = SKEWS_UI[-1]
    if await short_bring_up(link, model, skew_phases(skew)) is None:
        single.record("link_fifo", False, reason="no data state within the limit")
        return
    await link.wait_aligned()

    # The late trio's FIFO is read whenever it holds a pair, so at some
    # receive phases the read side sees it empty at a word clock edge
    lows = []
    for phase in EDGE_PHASES:
        link.scopes[MOVED].rx_phase_ps.value = phase
        woken, aligned = await link.idle_wake(skew_phases(skew))
        passed, figures = await link.data_check(CHECK_WORDS)
        held = [list(entry) for entry in link.monitor.held]
        early = max(entry[1] for trio, entry in enumerate(held) if trio != MOVED)
        lows.append(held[MOVED][0])
        passed = passed and woken is not None and aligned is not None and early <= DEPTH
        single.record(f"link_fifo_phase_{phase}ps", passed, skew_ui=skew, rx_phase_ps=phase,
                      late_fifo_low=held[MOVED][0], early_fifo_high=early, held_range=held, **figures)
    single.record("link_fifo_drained", 0 in lows, late_fifo_lows=lows, rx_phases_ps=list(EDGE_PHASES))

    # A stopped receive clock leaves the other three nowhere to write
    woken, aligned = await link.idle_wake(skew_phases(0))
    await link.collect(64)
    link.scopes[STOPPED].rx_stop.value = 1
    await ClockCycles(dut.clk156, STOP_CLOCKS)
    values = await link_registers(dut)
    expected = (1 << TRIOS) - 1 - (1 << STOPPED)
    single.record("link_fifo_overflow", aligned is not None and values["fifo_error"] == expected,
                  fifo_error=values["fifo_error"], expected_fifo_error=expected)

    link.scopes[STOPPED].rx_stop.value = 0
    woken, aligned = await link.idle_wake(skew_phases(0))
    sticky = (await link_registers(dut))["fifo_error"]
    await write(dut, LINK["link_control"], PRBS_SOURCE | FIFO_CLEAR)
    await ClockCycles(dut.clk156, 16)
    passed, figures = await link.data_check(CHECK_WORDS)
    single.record("link_fifo_cleared", passed and woken is not None and aligned is not None and sticky == expected,
                  fifo_error_before_clear=sticky, **figures)
    for scope in link.scopes:
        scope.rx_cycle_a_ps.value = 3200
        scope.rx_cycle_b_ps.value = 3200


@cocotb.test()
async def link_code_error(dut):
    """A group worth 65,536 or more on one trio: one code error and one word error in the link's counts."""
    link = Link("link_code_error", dut)
    model = LinkModel(link.figures, ["matched"] * TRIOS)
    trio = 1
    if await short_bring_up(link, model, skew_phases(0)) is None:
        single.record("link_code_error", False, reason="no data state within the limit")
        return
    await link.wait_aligned()
    await link.collect(64)
    group = link.analogs[trio].injector.replace_group(single.GROUPS_AHEAD, single.LARGE_GROUP)
    await ClockCycles(dut.clk156, 128)
    values = await link_registers(dut)
    own = await read(dut, trio_address(trio, "code_errors"))

    # Trio t carries words t and t + 4 of each beat, one group each
    beat, second = divmod(group, 2)
    word = beat * 8 + trio + 4 * second
    words = link.monitor.words()
    flagged = [index * 8 + bit for index, (_, _, errors) in enumerate(link.monitor.received)
               for bit in range(8) if errors >> bit & 1]
    expected = cphy.prbs15_words(len(words))
    wrong = [index for index, (got, want) in enumerate(zip(words, expected)) if got != want]
    passed = (len(words) > word and flagged == [word] and wrong == [word] and words[word] == LARGE_LOW
              and values["code_errors"] == 1 and values["word_errors"] == 1 and own == 1
              and values["aligned"] == 1 and values["deskew_fail"] == 0 and values["fifo_error"] == 0)
    single.record("link_code_error", passed, trio=trio, group=group, word=word, flagged_words=flagged,
                  wrong_words=wrong, received=words[word] if len(words) > word else None,
                  code_errors=values["code_errors"], word_errors=values["word_errors"], trio_code_errors=own)
