# ==============================================================================
# link.py   four uncoupled trios of the word link
# ==============================================================================

import math

import numpy as np

from model import ModelError, channel as channel_module, params as params_module
from model.cphy import (GROUP_SYMBOLS, WORD_LIMIT, group_word, prbs15_words, slots_to_groups,
                        word_symbols, words_to_slots)
from model.lane import LaneModel

__all__ = ["LinkModel", "TRIOS", "WORD_BITS", "COUPLING", "group_word", "prbs15_words", "slots_to_groups",
           "word_symbols", "words_to_slots"]

TRIOS     = 4
WORD_BITS = WORD_LIMIT.bit_length() - 1
COUPLING  = "no coupling between trios"


class LinkModel:
    """Four trios, each a LaneModel on its own channel, with no coupling between trios.

    Every figure of the link is that of four lanes modelled apart. No edge of
    one trio reaches the receive nodes of another, and no crosstalk, shared
    supply or shared clock enters. Noise: none. Jitter: none.

    All four trios take the same block figures, because they share the bench
    phases and the impedance codes. channels gives each trio's channel: a
    named case of model.channel.NAMED (from the stored responses), three
    lengths in cm (run in ngspice by LaneModel), or a Responses.
    comparator_offsets gives each trio's (AB, BC, CA) offsets in mV at the
    wire, by default the params' comparator.offset_mv or none. trace_ui adds
    a trace delay in UI to each trio's arrival and to nothing else, so that a
    bench can set trio-to-trio skew.
    """

    def __init__(self, params, channels, comparator_offsets=None, trace_ui=None):
        self.params = params_module.check(params)
        channels = list(channels) if not isinstance(channels, str) else [channels]
        if len(channels) != TRIOS:
            raise ModelError(f"a link takes {TRIOS} channels, not {len(channels)}")

        if comparator_offsets is None:
            own = tuple(self.params["comparator"].get("offset_mv", (0.0, 0.0, 0.0)))
            comparator_offsets = [own] * TRIOS
        comparator_offsets = list(comparator_offsets)
        if len(comparator_offsets) != TRIOS:
            raise ModelError(f"comparator_offsets takes {TRIOS} sets of three offsets, not {len(comparator_offsets)}")

        if trace_ui is None:
            trace_ui = [0.0] * TRIOS
        trace_ui = list(trace_ui)
        if len(trace_ui) != TRIOS:
            raise ModelError(f"trace_ui takes {TRIOS} offsets, not {len(trace_ui)}")
        for value in trace_ui:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"trace offset {value!r} is not a finite number of UI")
        self.trace_ui = np.array(trace_ui, float)

        self.lanes = []
        for item, offsets in zip(channels, comparator_offsets):
            if isinstance(item, channel_module.Responses):
                lane = LaneModel(self.params, responses=item, comparator_offset_mv=offsets)
            else:
                lane = LaneModel(self.params, channel=item, comparator_offset_mv=offsets)
            self.lanes.append(lane)
        self.channels = [lane.channel for lane in self.lanes]
        self.ui = self.params["ui_ps"]
        self.trained = None

    # --------------------------------------------------------------------------
    # Training
    # --------------------------------------------------------------------------

    def train(self):
        """Each trio's codes, skew and flag after its own search (LaneModel.search).

        Every trio trains alone on its own channel, with no coupling between
        trios. Returns four records of channel, ac_code, b_code, skew (rise,
        fall and worst in ps at the codes found) and skew_fail.
        """
        trained = []
        for lane in self.lanes:
            ac_code, b_code, failed = lane.search()
            trained.append({"channel": lane.channel, "ac_code": ac_code, "b_code": b_code,
                            "skew": lane.skew(ac_code, b_code), "skew_fail": bool(failed)})
        self.trained = trained
        return [dict(record, skew=dict(record["skew"])) for record in trained]

    # --------------------------------------------------------------------------
    # Arrival and rate
    # --------------------------------------------------------------------------

    def arrival_ui(self):
        """Each trio's transmit slot to comparator edge in UI, plus its trace offset.

        The latency is LaneModel.latency_ps at the trio's trained codes and
        the params' driver codes, over the unit interval. train() is run
        first when it has not been. Each trio's arrival is its own, with no
        coupling between trios.
        """
        if self.trained is None:
            self.train()
        codes = self.params["driver"]["codes"]
        latency = [lane.latency_ps(record["ac_code"], record["b_code"], codes["zq_p"], codes["zq_n"])
                   for lane, record in zip(self.lanes, self.trained)]
        return np.array(latency) / self.ui + self.trace_ui

    def symbols_per_second(self):
        """Symbol rate of one trio."""
        return 1e12 / self.ui

    def words_per_second(self):
        """16-bit words a second over the four trios, each word a group of seven symbols.

        The four trios carry their words side by side, with no coupling between trios.
        """
        return TRIOS * self.symbols_per_second() / GROUP_SYMBOLS

    def bits_per_second(self):
        """Payload of the link: four trios at the symbol rate, times 16/7 (11.43 Gb/s at 800 ps)."""
        return WORD_BITS * self.words_per_second()

    # --------------------------------------------------------------------------
    # Report
    # --------------------------------------------------------------------------

    def summary(self):
        """The link's figures as text, one row a trio, with the terms they hold."""
        arrivals = self.arrival_ui()
        lines = [f"Link of {TRIOS} trios on their own channels, {COUPLING}, no noise and no random jitter",
                 f"{'trio':<6}{'channel':<14}{'ac_code':>8}{'b_code':>8}{'rise_ps':>9}{'fall_ps':>9}"
                 f"{'worst_ps':>10}{'skew_fail':>11}{'trace_ui':>10}{'arrival_ui':>12}"]
        for index, (record, arrival) in enumerate(zip(self.trained, arrivals)):
            skew = record["skew"]
            lines.append(f"{index:<6}{record['channel']:<14}{record['ac_code']:>8}{record['b_code']:>8}"
                         f"{skew['rise']:>9.1f}{skew['fall']:>9.1f}{skew['worst']:>10.1f}"
                         f"{int(record['skew_fail']):>11}{self.trace_ui[index]:>10.3f}{arrival:>12.3f}")
        rate = f"{self.bits_per_second() / 1e9:.2f} Gb/s ({self.words_per_second() / 1e6:.1f} M words/s)"
        lines.append(f"Payload {rate}: {TRIOS} trios at {self.symbols_per_second() / 1e9:.3g} GSym/s, "
                     f"{WORD_BITS} bits a group of {GROUP_SYMBOLS} symbols, {COUPLING}")
        return "\n".join(lines)
