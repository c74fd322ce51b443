# ==============================================================================
# lane.py   transmitter, channel, comparators and cdr of the trio
# ==============================================================================

import math

import numpy as np
from scipy.special import ndtr

from model import ModelError, channel as channel_module, cphy, measure, params as params_module


WIRES       = 3
PAIRS       = ((0, 1), (1, 2), (2, 0))        # AB, BC, CA: positive input, negative input
LEVEL_NAMES = ("low", "mid", "high")
RISE, FALL  = 0, 1

# ------------------------------------------------------------------------------
# Model constants
# ------------------------------------------------------------------------------
# The driver bench measures impedance at the pad, outside the pad's 0.5 ohm,
# while the channel responses start at the driver output.
PAD_OHM        = 0.5
HORIZON_PS     = 8000       # a step has settled to 0.2 % by then
PLATEAU_PS     = 200        # driver edge measured on the first plateau, before any reflection
EARLY_PS       = 200        # driver output taken from before its ramp, as the band limit spreads it
OVERDRIVE_AT   = 250        # ps after the input crossing
OVERDRIVE_LOW  = 20.0       # mV, slowest overdrive the delay law is extended to
PRIOR_PS       = 400        # ps before the input crossing searched for the prior swing
PRIOR_LOW      = 150.0      # mV, prior swings the recovery law is extended to
PRIOR_HIGH     = 700.0
GLITCH_PS      = 25         # crossing pairs closer than this never reach the comparator output
BENCH_LOAD_OHM = 50.0       # driver bench load, to vdd/2
COMMON_MODES   = (0.36, 0.60, 0.84)
SINGLE_SPAN_PS = 100        # each side of a crossing, to tell which input moved
SINGLE_SHARE   = 0.2        # the other input moves less than this share
NOT_A_STATE    = (0, 0, 0)  # sample given while the receiver settles after wake
TRIM_STEP_MV   = 4.0        # comparator trim step at the wire, a stand-in until the comparator bench has one
TRIM_RANGE     = 15         # trim steps each way

# Margin scan of the cdr delay
MARGIN_JITTER_PS = 3.0      # rms of a data edge less its clocking edge
MARGIN_TARGET    = 1e-12    # symbol error ratio at the margin
MARGIN_STEP_PS   = 1.0      # scan step, each margin then bisected to 0.01 ps


class LaneModel:
    """The trio, bit by bit, from one corner's block figures and the channel's responses.

    Noise: none. Jitter: none, unless random_jitter_ps gives the rms of a seeded
    normal jitter on every driver edge.

    comparator_offset_mv is each comparator's offset at the wire, the input
    difference at which its output changes. A trim set by set_trims moves it
    by the params' comparator.trim_curve_mv where the params hold one, and
    otherwise by trim_step_mv a step.
    """

    def __init__(self, params, channel="matched", b_skew_ps=0.0, zq_ohm=None, cal_offset_mv=0.0,
                 comparator_offset_mv=(0.0, 0.0, 0.0), responses=None, random_jitter_ps=0.0, seed=1,
                 trim_step_mv=TRIM_STEP_MV):
        self.params = params_module.check(params)
        if responses is None:
            if isinstance(channel, str) and channel in channel_module.NAMED:
                responses = channel_module.load(channel)
            else:
                # Other lengths are run in ngspice at the params' own corner
                name, _ = channel_module.lengths_of(channel)
                header, cells = channel_module.corner_files(self.params["corner"])
                folder = f"{self.params['corner']}_{name.replace(',', '_')}"
                responses = channel_module.responses(header, cells, name,
                                                     channel_module.ROOT / "build" / "model_channels" / folder)
        self.responses = responses
        self.channel = responses.name
        self.ui = self.params["ui_ps"]
        self.vdd = self.params["vdd"]
        self.b_skew_ps = float(b_skew_ps)
        self.zq_ohm = self.params["zq_cal"]["zq_ohm"] if zq_ohm is None else float(zq_ohm)
        self.cal_offset_mv = float(cal_offset_mv)
        offsets = tuple(float(value) for value in comparator_offset_mv)
        if len(offsets) != 3:
            raise ModelError("comparator_offset_mv takes three offsets (AB, BC, CA)")
        self.comparator_offsets = np.array(offsets) / 1000
        self.trim_step_mv = float(trim_step_mv)
        curve = self.params["comparator"].get("trim_curve_mv")
        self.trim_curve_mv = None if curve is None else np.array(curve)
        self.trims = (0, 0, 0)
        self.offsets = self.comparator_offsets.copy()
        if random_jitter_ps < 0:
            raise ModelError("random_jitter_ps must not be negative")
        self.random_jitter_ps = float(random_jitter_ps)
        self.random = np.random.default_rng(seed)
        self._kernels = {}
        self._ramp_ps = None
        self._skews = {}
        self._source_levels = {}
        self._latencies = {}
        points = (20, 40, 80, 160, 300)
        table = self.params["comparator"]["overdrive_ps"]
        self._overdrive_law = (np.log(points), [table[f"od{mv:03d}"] for mv in points])
        self.extra_clocks = 0
        self._stream = None

    # --------------------------------------------------------------------------
    # Driver
    # --------------------------------------------------------------------------

    def driver_ohm(self, zq_p, zq_n):
        """Impedance of each level at these codes, scaled from the bench's figures at its own codes."""
        driver = self.params["driver"]
        zq_p, zq_n = _code(zq_p, 7, "zq_p"), _code(zq_n, 7, "zq_n")
        bench_p, bench_n = driver["codes"]["zq_p"], driver["codes"]["zq_n"]
        ohm_p, ohm_n = driver["ohm_p"], driver["ohm_n"]

        def mid(p, n):
            return 2 * p * 2 * n / (2 * p + 2 * n)

        return {
            "high": driver["ohm"]["high"] * ohm_p[zq_p] / ohm_p[bench_p],
            "mid":  driver["ohm"]["mid"] * mid(ohm_p[zq_p], ohm_n[zq_n]) / mid(ohm_p[bench_p], ohm_n[bench_n]),
            "low":  driver["ohm"]["low"] * ohm_n[zq_n] / ohm_n[bench_n],
        }

    def open_levels(self, zq_p, zq_n):
        """Open-circuit voltage of each level (V), from the bench's levels into 50 ohm at vdd/2.

        High and low are the rails whatever the code. The mid level divides
        between the halves, so it moves with the two codes by the divider law.
        """
        driver = self.params["driver"]
        bench_p, bench_n = driver["codes"]["zq_p"], driver["codes"]["zq_n"]
        ohm_p, ohm_n = driver["ohm_p"], driver["ohm_n"]
        levels = {}
        for name in LEVEL_NAMES:
            level = driver["levels_mv"][name] / 1000
            levels[name] = level + driver["ohm"][name] * (level - self.vdd / 2) / BENCH_LOAD_OHM
        divider = ohm_n[zq_n] / (ohm_p[zq_p] + ohm_n[zq_n]) - ohm_n[bench_n] / (ohm_p[bench_p] + ohm_n[bench_n])
        levels["mid"] += self.vdd * divider
        return levels

    def receive_levels(self, zq_p, zq_n):
        """Settled receive levels (V) of low, mid and high, and the termination centre."""
        ohm = self.driver_ohm(zq_p, zq_n)
        sources = self.open_levels(zq_p, zq_n)
        series, leg = self.responses.series_ohm, self.responses.leg_ohm
        total = {name: ohm[name] - PAD_OHM + series + leg for name in LEVEL_NAMES}
        centre = (sum(sources[name] / total[name] for name in LEVEL_NAMES)
                  / sum(1 / total[name] for name in LEVEL_NAMES))
        levels = {name: centre + (sources[name] - centre) * leg / total[name] for name in LEVEL_NAMES}
        return levels, centre

    # --------------------------------------------------------------------------
    # Comparator trims
    # --------------------------------------------------------------------------

    def set_trims(self, codes):
        """Trim codes of the AB, BC and CA comparators, sign and magnitude (see trim_steps).

        Each comparator's offset becomes its own moved by trim_shift_mv of its
        steps, wherever the model applies it.
        """
        steps = tuple(trim_steps(code) for code in codes)
        if len(steps) != 3:
            raise ModelError("set_trims takes three codes (AB, BC, CA)")
        if steps != self.trims:
            self.trims = steps
            self.offsets = self.comparator_offsets + np.array([self.trim_shift_mv(step) for step in steps]) / 1000
            self._skews.clear()

    def trim_shift_mv(self, steps):
        """Move of a comparator's offset at the wire by a trim of steps (-15 to +15), mV.

        The comparator bench's curve holds the move at every trim, measured
        at the mid level that the trim is searched at, where the steps near
        zero are up to a third larger than the mean step.
        """
        if not -TRIM_RANGE <= steps <= TRIM_RANGE:
            raise ModelError(f"a trim of {steps} steps is outside -{TRIM_RANGE} to +{TRIM_RANGE}")
        if self.trim_curve_mv is not None:
            return float(self.trim_curve_mv[steps + TRIM_RANGE])
        return -steps * self.trim_step_mv

    def mid_outputs(self):
        """Comparator outputs (ab, bc, ca) with all three wires held at mid, at the present trims.

        Every pair then has no difference, so each output shows the sign of
        its trimmed offset. Noise: none.
        """
        return tuple(int(-offset > 0) for offset in self.offsets)

    # --------------------------------------------------------------------------
    # Calibration comparator
    # --------------------------------------------------------------------------

    def zq_answer(self, sel, zq_p, zq_n, chop, round_step):
        """Output hi of the calibration comparator; 1 when the selected replica is too strong.

        sel 0 divides vdd between the pull-up replica and zq_ohm, sel 1 between
        the pull-up replica and the pull-down replica. The margin is the
        divider's distance from vdd/2 in the replica's too-strong direction.
        round_step moves the reference by round_mv in the same direction, so
        that hi answers as if the code were half a step higher or lower.
        cal_offset_mv adds to the margin, and chop swaps the inputs and inverts
        hi, so the offset then subtracts.
        """
        if sel not in (0, 1) or chop not in (0, 1, True, False) or round_step not in (-1, 0, 1):
            raise ModelError(f"zq_answer: sel {sel}, chop {chop} or round_step {round_step} out of range")
        cal = self.params["zq_cal"]
        pull_up = cal["zp_ohm"][_code(zq_p, 7, "zq_p")]
        if sel == 0:
            margin = self.vdd * self.zq_ohm / (pull_up + self.zq_ohm) - self.vdd / 2
        else:
            pull_down = cal["zn_ohm"][_code(zq_n, 7, "zq_n")]
            margin = self.vdd / 2 - self.vdd * pull_down / (pull_up + pull_down)
        margin += round_step * cal["round_mv"] / 1000
        offset = self.cal_offset_mv / 1000
        if chop:
            return bool(margin - offset >= 0)
        return bool(margin + offset > 0)

    # --------------------------------------------------------------------------
    # Transmitter
    # --------------------------------------------------------------------------

    def _kernel(self, zq_p, zq_n):
        """Ramp responses, edge ramps and pad delays of the driver at these codes."""
        key = (zq_p, zq_n)
        if key in self._kernels:
            return self._kernels[key]
        ohm = self.driver_ohm(zq_p, zq_n)
        drive = np.mean([ohm[name] for name in LEVEL_NAMES]) - PAD_OHM
        kernel = {"drive_ohm": drive, "rx": [], "padded": [], "pad_ps": [], "ramp_ps": []}
        for direction in (RISE, FALL):
            ramp = self._ramps()[direction]
            tx, rx = self.responses.ramp_steps(drive, ramp, HORIZON_PS, EARLY_PS)
            rx = rx[:, :, EARLY_PS:]
            kernel["rx"].append(rx)
            kernel["padded"].append(np.concatenate([np.zeros((3, 3, 1)), rx], axis=2))
            kernel["pad_ps"].append(_crossing_time(tx[0, 0], 0.5) - EARLY_PS)
            kernel["ramp_ps"].append(ramp)
        self._kernels[key] = kernel
        return kernel

    def _ramps(self):
        """Source ramps (ps) of a rising and a falling edge, fitted at the bench's own codes."""
        if self._ramp_ps is None:
            codes = self.params["driver"]["codes"]
            ohm = self.driver_ohm(codes["zq_p"], codes["zq_n"])
            drive = np.mean([ohm[name] for name in LEVEL_NAMES]) - PAD_OHM
            edges = self.params["driver"]["edge_ps"]
            self._ramp_ps = [_fit_ramp(self.responses, drive, edges[name]) for name in ("rise", "fall")]
        return self._ramp_ps

    def _sources(self, zq_p, zq_n):
        """Source voltage of each level in the model's one-impedance network.

        Each level is given the source that puts its settled receive level
        where the level's own impedance would, so the levels are exact while
        the edges see the mean impedance.
        """
        key = (zq_p, zq_n)
        if key not in self._source_levels:
            levels, centre = self.receive_levels(zq_p, zq_n)
            drive = self._kernel(zq_p, zq_n)["drive_ohm"]
            gain = (drive + self.responses.series_ohm + self.responses.leg_ohm) / self.responses.leg_ohm
            self._source_levels[key] = ([centre + (levels[name] - centre) * gain for name in LEVEL_NAMES], centre)
        sources, centre = self._source_levels[key]
        return list(sources), centre

    def launch_ps(self, wire, direction, ac_code, b_code, zq_p, zq_n):
        """Serializer slot to the start of the source ramp of one wire."""
        p = self.params
        edge = "rise" if direction == RISE else "fall"
        line = p["delay_line"][f"{edge}_ps"][b_code if wire == 1 else ac_code]
        delay = p["serializer"]["delay_ps"][edge] + line + p["driver"]["delay_ps"][edge]
        if wire == 1:
            delay += self.b_skew_ps
        return delay - self._kernel(zq_p, zq_n)["pad_ps"][direction]

    def _transitions(self, slot_ps, old, new, codes, held=None):
        """Source steps of every wire whose source voltage changes at one slot.

        held lists the driver codes that set each wire's present level, and is
        updated. A wire whose driver codes have changed is stepped from its old
        level to zero on the old codes' response and from zero to its new level
        on the new one, so that it settles where a fresh stream at the new
        codes would.
        """
        ac_code, b_code, zq_p, zq_n = codes
        key = (zq_p, zq_n)
        steps = []
        for wire in range(WIRES):
            change = new[wire] - old[wire]
            recoded = held is not None and held[wire] != key
            if abs(change) < 1e-9 and not recoded:
                continue
            direction = RISE if change > 0 else FALL
            start = slot_ps + self.launch_ps(wire, direction, ac_code, b_code, zq_p, zq_n)
            if self.random_jitter_ps:
                start += self.random.normal(0, self.random_jitter_ps)
            if recoded:
                steps.append((start, wire, -old[wire], direction, held[wire]))
                steps.append((start, wire, new[wire], direction, key))
                held[wire] = key
            else:
                steps.append((start, wire, change, direction, key))
        return steps

    def latency_ps(self, ac_code, b_code, zq_p, zq_n):
        """Slot to the ideal comparator edge: mean launch, channel 50 % time, comparator at 300 mV."""
        key = (ac_code, b_code, zq_p, zq_n)
        if key not in self._latencies:
            kernel = self._kernel(zq_p, zq_n)
            launch = np.mean([self.launch_ps(wire, direction, ac_code, b_code, zq_p, zq_n)
                              for wire in range(WIRES) for direction in (RISE, FALL)])
            flight = np.mean([_crossing_time(kernel["rx"][RISE][wire, wire] - kernel["rx"][RISE][wire, (wire + 1) % 3],
                                             0.5, settled=True) for wire in range(WIRES)])
            self._latencies[key] = launch + flight + self.params["comparator"]["delay_ps"]["od300"]
        return self._latencies[key]

    # --------------------------------------------------------------------------
    # Receive nodes and comparators
    # --------------------------------------------------------------------------

    def _pads(self, start_ps, count, base, steps):
        """Receive node voltages on a 1 ps grid of count points from start_ps."""
        volts = np.repeat(np.asarray(base, float)[:, None], count, axis=1)
        tail = np.zeros((3, count + 1))
        for start, wire, change, direction, key in steps:
            padded = self._kernels[key]["padded"][direction][wire]
            shift = start_ps - start
            whole = math.floor(shift)
            fraction = shift - whole
            first = max(0, -whole - 1)
            last = min(count, HORIZON_PS - whole)
            if first < last:
                low = whole + first + 1
                high = low + last - first
                volts[:, first:last] += change * (padded[:, low:high] * (1 - fraction)
                                                  + padded[:, low + 1:high + 1] * fraction)
            if last < count:
                tail[:, max(last, 0)] += change * padded[:, -1]
        return volts + np.cumsum(tail, axis=1)[:, :count]

    def _settle(self, settled, steps, before_ps):
        """Fold steps that started before before_ps - HORIZON_PS into the settled sources.

        settled holds each wire's folded source voltage per driver codes, and
        the base is taken from it as if those sources had been held for ever.
        A folded step is given its wire's settled response rather than the
        end of its own, because the rising and falling responses end a few
        uV/V apart at the horizon and a long stream would add those up.
        """
        kept = []
        for step in steps:
            start, wire, change, direction, key = step
            if start < before_ps - HORIZON_PS:
                settled.setdefault(key, np.zeros(WIRES))[wire] += change
            else:
                kept.append(step)

        # Codes whose levels have all been handed over
        for key in [key for key, sources in settled.items() if np.all(np.abs(sources) < 1e-12)]:
            del settled[key]

        base = sum((self._base(sources, *key) for key, sources in settled.items()), np.zeros(WIRES))
        return base, kept

    def comparator_delay_ps(self, overdrive_mv, common_mode, rising, single=None, prior_mv=None):
        """Input crossing to output edge (ps).

        The delay follows log overdrive between the bench's overdrives (held
        at the ends) and is scaled with common mode by the 80 mV delays. single is "inp" or "inn"
        for a crossing made by one input alone, which shifts the delay by that
        input's own figure against the differential one at 300 mV. prior_mv is
        the swing of the other sign before the crossing, which the bench's
        overdrives all follow at 300 mV.
        """
        comparator = self.params["comparator"]
        delays = comparator["delay_ps"]
        slow = np.interp(common_mode, COMMON_MODES, [delays["cm036"], delays["cm060"], delays["cm084"]])
        at_centre = np.interp(math.log(max(overdrive_mv, OVERDRIVE_LOW)), *self._overdrive_law)
        delay = at_centre * slow / delays["cm060"]
        if prior_mv is not None:
            delay += self._recovery_ps(overdrive_mv, common_mode, prior_mv, slow / delays["cm060"])
        split = comparator["rise_fall_ps"]
        delay -= max(0.0, -split) if rising else max(0.0, split)
        if single:
            edge = "rise" if rising else "fall"
            delay += comparator["single_ps"][f"{single}_{edge}"] - delays["od300"]
        return delay

    def _recovery_ps(self, overdrive_mv, common_mode, prior_mv, scale):
        """Delay added by a prior swing other than 300 mV (ps).

        The bench gives the delay after 630 mV at 80 and 630 mV of overdrive.
        Their excess over the 300 mV law is taken linear in log overdrive
        between the two and in log prior swing through zero at 300 mV.
        """
        comparator = self.params["comparator"]
        after = np.interp(common_mode, COMMON_MODES, [comparator["after630_ps"][f"cm{cm}"] for cm in ("036", "060", "084")])
        full = np.interp(common_mode, COMMON_MODES, [comparator["od630_ps"][f"cm{cm}"] for cm in ("036", "060", "084")])
        excess_80 = after - self._overdrive_law[1][2] * scale
        excess_630 = full - self._overdrive_law[1][-1] * scale
        where = np.clip(math.log(max(overdrive_mv, 80.0) / 80.0) / math.log(630.0 / 80.0), 0.0, 1.0)
        excess = excess_80 + (excess_630 - excess_80) * where
        prior = min(max(prior_mv, PRIOR_LOW), PRIOR_HIGH)
        return excess * math.log(prior / 300.0) / math.log(630.0 / 300.0)

    def _comparator_edges(self, start_ps, volts):
        """Output edges (time, comparator, value) of the three comparators, sorted in time."""
        edges = []
        count = volts.shape[1]
        for index, (plus, minus) in enumerate(PAIRS):
            difference = volts[plus] - volts[minus] - self.offsets[index]
            above = difference > 0
            where = np.nonzero(above[:-1] != above[1:])[0]
            times = where + difference[where] / (difference[where] - difference[where + 1])
            keep = np.ones(len(times), bool)
            close = np.nonzero(np.diff(times) < GLITCH_PS)[0]
            for k in close:
                if keep[k]:
                    keep[k] = keep[k + 1] = False
            for k in np.nonzero(keep)[0]:
                at = times[k]
                rising = bool(above[where[k] + 1])
                later = min(int(at) + OVERDRIVE_AT, count - 1)
                overdrive = abs(difference[later]) * 1000
                common = (volts[plus][int(at)] + volts[minus][int(at)]) / 2
                before = difference[max(0, int(at) - PRIOR_PS):int(at) + 1]
                prior = float(np.max(-before if rising else before)) * 1000 if len(before) else None
                delay = self.comparator_delay_ps(overdrive, common, rising, _single(volts[plus], volts[minus], at),
                                                 prior)
                edges.append((start_ps + at + delay, index, int(rising)))
        edges.sort()
        return edges

    # --------------------------------------------------------------------------
    # Whole streams
    # --------------------------------------------------------------------------

    def _run(self, states, ac_code, b_code, zq_p=None, zq_n=None):
        """Comparator output edges of a whole stream, the first state held before it."""
        driver = self.params["driver"]["codes"]
        zq_p = driver["zq_p"] if zq_p is None else zq_p
        zq_n = driver["zq_n"] if zq_n is None else zq_n
        codes = (_code(ac_code, 31, "ac_code"), _code(b_code, 31, "b_code"), _code(zq_p, 7, "zq_p"),
                 _code(zq_n, 7, "zq_n"))
        sources, _ = self._sources(zq_p, zq_n)
        voltages = [[sources[level] for level in cphy.LEVELS[state]] for state in states]
        steps = []
        for slot in range(1, len(states)):
            steps += self._transitions(slot * self.ui, voltages[slot - 1], voltages[slot], codes)
        start = -self.ui
        stop = len(states) * self.ui + self.latency_ps(*codes) + self.ui
        volts = self._pads(start, int(stop - start), self._base(voltages[0], zq_p, zq_n), steps)
        return self._comparator_edges(start, volts), self.latency_ps(*codes)

    def _base(self, sources, zq_p, zq_n):
        """Settled receive node voltages with these sources held for ever."""
        rx = self._kernel(zq_p, zq_n)["rx"][RISE][:, :, HORIZON_PS]
        return sum(sources[wire] * rx[wire] for wire in range(WIRES))

    def skew(self, ac_code, b_code, states=24, skip=6):
        """BC-to-CA skew (ps) of the rising and falling pairs on the training pattern.

        Each pair's skew is the mean of t_bc - t_ca over the pattern after the
        first skip states; positive when B is late. Edges of one direction
        repeat every two UI, so each BC edge is paired with the CA edge within
        a UI of it, which holds for any skew under a UI.
        """
        key = (ac_code, b_code)
        if key in self._skews:
            return dict(self._skews[key])
        edges, latency = self._run(cphy.training_states(states), ac_code, b_code)
        begin = skip * self.ui + latency - self.ui / 2
        figures = {}
        for name, value in (("rise", 1), ("fall", 0)):
            bc = np.array([t for t, index, v in edges if index == 1 and v == value and t > begin])
            ca = np.array([t for t, index, v in edges if index == 2 and v == value and t > begin])
            try:
                figures[name], _ = measure.pair_skew(bc, ca, self.ui)
            except measure.MeasureError as error:
                raise ModelError(f"skew at codes {ac_code}, {b_code}: {error}") from None
        figures["worst"] = max(abs(figures["rise"]), abs(figures["fall"]))
        self._skews[key] = figures
        return dict(figures)

    def arbiters(self, ac_code, b_code, half):
        """Held decisions (late_rise, late_fall) of the two arbiters on the training pattern."""
        skew = self.skew(ac_code, b_code)
        detector = self.params["phase_detector"]
        shift = detector["half_shift_ps"] if half else 0.0
        return (bool(skew["rise"] - shift > detector["threshold_rise_ps"]),
                bool(skew["fall"] - shift > detector["threshold_fall_ps"]))

    def search(self):
        """Codes from the transistor lane's own search, run on the model's arbiters.

        A sign read at codes 0 picks the early wire's line, a binary search and
        a rounding read with half set find each arbiter's change, and the line
        is set to the midpoint of the two. Returns (ac_code, b_code, skew_fail).
        """
        rise, fall = self.arbiters(0, 0, False)
        b_late = rise and fall
        on_ac = b_late

        def codes(code):
            return (code, 0) if on_ac else (0, code)

        balance = []
        for arbiter in (0, 1):
            code = 0
            for bit in (16, 8, 4, 2, 1):
                if self.arbiters(*codes(code | bit), False)[arbiter] == b_late:
                    code |= bit
            if code == 31:
                return (*codes(31), True)
            late_side = code if on_ac else code + 1
            nearer = not self.arbiters(*codes(late_side), True)[arbiter]
            if on_ac:
                balance.append(code + (0.25 if nearer else 0.75))
            else:
                balance.append(code + (0.75 if nearer else 0.25))
        return (*codes(int(math.floor(sum(balance) / 2 + 0.5))), False)

    def eye(self, ac_code, b_code, symbols=127):
        """Eye width and edge spread at the comparator outputs over the PRBS.

        The stream is the lane run's: 8 training states, 4 flips, the sync word,
        the PRBS symbols and 8 flips. Every comparator output edge of the PRBS
        symbols is folded onto one UI for the eye (as measure.eye_width). The
        jitter is the peak-to-peak spread of those edges about their ideal
        instants, each edge's slot plus one latency common to all edges.
        Noise and random jitter: none unless random_jitter_ps is set.
        """
        states, first = cphy.lane_stream(8, 4, symbols, 8)
        edges, latency = self._run(states, ac_code, b_code)
        times = np.array([t for t, _, _ in edges])
        begin = first * self.ui + latency - self.ui / 2
        times = times[(times >= begin) & (times < begin + symbols * self.ui)]
        if len(times) < 2:
            raise ModelError("fewer than two comparator edges in the PRBS")
        error = times - latency - np.round((times - latency) / self.ui) * self.ui
        return {"eye_width_ps": measure.eye_width(times, self.ui),
                "jitter_pp_ps": float(np.ptp(error)),
                "crossings": times}

    def margin_scan(self, ac_code, b_code, jitter_ps=MARGIN_JITTER_PS, symbols=127, target=MARGIN_TARGET):
        """Estimated symbol error ratio against the cdr's delay D, and the margins about the bench's D.

        The stream is eye()'s. The cdr clocks on the first comparator edge
        after its mask and samples all three outputs D later, with the mask
        kept at the bench's mask_ps. D runs from 0 to a UI. jitter_ps is the
        rms of a Gaussian jitter on a data edge less its clocking edge, and
        no amplitude noise enters.
        """
        states, first = cphy.lane_stream(8, 4, symbols, 8)
        edges, latency = self._run(states, ac_code, b_code)
        cdr = self.params["cdr"]
        earliest, latest = sample_windows(edges, states, range(first, first + symbols), latency, self.ui, cdr)
        delays = np.arange(0.0, self.ui + MARGIN_STEP_PS / 2, MARGIN_STEP_PS)
        ratio = symbol_error_ratio(earliest, latest, delays, jitter_ps)
        early, late = delay_margins(earliest, latest, cdr["delay_ps"], jitter_ps, self.ui, target)
        return {"delays_ps": delays, "ratio": ratio, "delay_ps": cdr["delay_ps"], "early_ps": early,
                "late_ps": late, "jitter_ps": float(jitter_ps), "target": target,
                "earliest_ps": earliest, "latest_ps": latest}

    # --------------------------------------------------------------------------
    # Continuous stream for the logic
    # --------------------------------------------------------------------------

    def receive(self, states, ac_code, b_code, zq_p, zq_n, tx_enabled=True, rx_enabled=True):
        """Comparator bits (ab, bc, ca) that the cdr samples for each state sent, or None.

        The stream continues across calls. Every state takes one UI, whether a
        side is enabled or not. While either side is disabled the answer is
        None. For settle_ns after a side is enabled again the samples are
        (0, 0, 0), which is no wire state.
        """
        codes = (_code(ac_code, 31, "ac_code"), _code(b_code, 31, "b_code"), _code(zq_p, 7, "zq_p"),
                 _code(zq_n, 7, "zq_n"))
        for state in states:
            if state not in cphy.LEVELS:
                raise ModelError(f"{state!r} is not a wire state")
        stream = self._stream
        sources, centre = self._sources(codes[2], codes[3])
        if stream is None:
            first = [sources[level] for level in cphy.LEVELS[states[0]]] if states else [centre] * 3
            stream = self._stream = {
                "slot": 0, "voltages": first, "settled": {codes[2:]: np.array(first, float)}, "steps": [],
                "held": [codes[2:]] * WIRES, "done_ps": -self.ui, "outputs": None, "mask_end": -math.inf,
                "awake_ps": -math.inf, "tx": True, "rx": True,
            }

        # Wake
        slot0 = stream["slot"]
        now = slot0 * self.ui
        if (tx_enabled and not stream["tx"]) or (rx_enabled and not stream["rx"]):
            stream["awake_ps"] = now + self.params["settle_ns"] * 1000
        stream["tx"], stream["rx"] = bool(tx_enabled), bool(rx_enabled)

        # Transmit
        for index, state in enumerate(states):
            slot = (slot0 + index) * self.ui
            if tx_enabled:
                new = [sources[level] for level in cphy.LEVELS[state]]
            else:
                new = [centre] * 3
            stream["steps"] += self._transitions(slot, stream["voltages"], new, codes, stream["held"])
            stream["voltages"] = new
        stream["slot"] = slot0 + len(states)

        # Receive nodes over the new stretch, and the output edges
        cdr = self.params["cdr"]
        latency = self.latency_ps(*codes)
        commit = max(stream["slot"] * self.ui + latency - self.ui / 2, stream["done_ps"])
        start = stream["done_ps"] - 2 * self.params["comparator"]["delay_ps"]["cm036"] - 200
        stop = commit + cdr["delay_ps"] + cdr["hold_ps"] + 100
        base, stream["steps"] = self._settle(stream["settled"], stream["steps"], start)
        volts = self._pads(start, int(stop - start) + 1, base, stream["steps"])
        if stream["outputs"] is None:
            stream["outputs"] = [int(volts[p, 0] - volts[m, 0] - self.offsets[k] > 0)
                                 for k, (p, m) in enumerate(PAIRS)]
        edges = [edge for edge in self._comparator_edges(start, volts) if edge[0] > stream["done_ps"]]

        # Clock recovery
        samples = {}
        outputs = list(stream["outputs"])
        for at, index, value in edges:
            if at > commit:
                break
            outputs[index] = value
            if at < stream["mask_end"]:
                continue
            stream["mask_end"] = at + cdr["mask_ps"]
            symbol = int(round((at - latency) / self.ui))
            bits = self._sample(at + cdr["delay_ps"], stream["outputs"], edges)
            if symbol in samples:
                self.extra_clocks += 1
            else:
                samples[symbol] = bits
        stream["outputs"] = outputs
        stream["done_ps"] = commit

        results = []
        for index in range(len(states)):
            symbol = slot0 + index
            if not (tx_enabled and rx_enabled):
                results.append(None)
            elif symbol * self.ui < stream["awake_ps"]:
                results.append(NOT_A_STATE if symbol in samples else None)
            else:
                results.append(samples.get(symbol))
        return results

    def stream_nodes(self):
        """Receive node voltages (V) that the stream settles to once every step sent so far has ended."""
        if self._stream is None:
            raise ModelError("no stream has been received")
        settled = {key: sources.copy() for key, sources in self._stream["settled"].items()}
        base, _ = self._settle(settled, self._stream["steps"], math.inf)
        return base

    def _sample(self, at, outputs, edges):
        """Bits that the sampling flops take from a clock at time at.

        A flop holds what its input was when the set-up and hold window
        closed. An output that moves inside the window is taken as wrong, the
        complement of the value it moved to.
        """
        cdr = self.params["cdr"]
        opens, closes = at - cdr["setup_ps"], at + cdr["hold_ps"]
        held = list(outputs)
        moved = [False] * 3
        for time, index, value in edges:
            if time <= closes:
                held[index] = value
            if opens <= time <= closes:
                moved[index] = True
        return tuple(1 - held[k] if moved[k] else held[k] for k in range(3))


# ------------------------------------------------------------------------------
# Margin of the cdr delay
# ------------------------------------------------------------------------------

def cdr_clocks(edges, mask_ps):
    """Times of the edges that clock the cdr, each the first edge after the last clock's mask."""
    clocks, mask_end = [], -math.inf
    for at, _, _ in edges:
        if at >= mask_end:
            clocks.append(at)
            mask_end = at + mask_ps
    return np.array(clocks)


def sample_windows(edges, states, symbols, latency_ps, ui_ps, cdr):
    """Span of the cdr delay D over which each sample of each symbol is right.

    edges are the comparator output edges (time, comparator, value) of the
    whole stream of states, sorted in time, with the first state held before
    them. A clock belongs to the symbol its time less latency_ps rounds to.
    For symbol k clocked at t_k, with the next clock at t_n, comparator c is
    sampled right for earliest <= D <= latest, where

        earliest = t_last - t_k + setup_ps
        latest   = t_next - t_k - hold_ps

    t_last is the comparator's last edge before t_n and t_next its first
    edge from t_n on. A sample is never right (earliest inf, latest -inf)
    when the comparator does not hold the state's value after t_last, and
    neither are the samples of a symbol with no clock or with more than one.
    Returns earliest and latest, each of shape (symbols, 3).
    """
    symbols = list(symbols)
    times, held = _check_edges(edges, states)
    clocks = cdr_clocks(edges, cdr["mask_ps"])
    owners = np.round((clocks - latency_ps) / ui_ps).astype(int)
    earliest = np.full((len(symbols), 3), math.inf)
    latest = np.full((len(symbols), 3), -math.inf)
    for row, symbol in enumerate(symbols):
        if not 0 <= symbol < len(states):
            raise ModelError(f"symbol {symbol} is not in a stream of {len(states)} states")
        own = clocks[owners == symbol]
        if len(own) != 1:
            continue
        clock = own[0]
        following = clocks[clocks > clock]
        boundary = following[0] if len(following) else math.inf
        wanted = cphy.COMPARATORS[states[symbol]]
        for index in range(3):
            before = times[index] < boundary
            last = times[index][before][-1] if before.any() else -math.inf
            value = held[index][before][-1] if before.any() else cphy.COMPARATORS[states[0]][index]
            if value != wanted[index]:
                continue
            after = times[index][~before]
            following_edge = after[0] if len(after) else math.inf
            earliest[row, index] = last - clock + cdr["setup_ps"]
            latest[row, index] = following_edge - clock - cdr["hold_ps"]
    return earliest, latest


def symbol_error_ratio(earliest, latest, delays_ps, jitter_ps):
    """Estimated symbol error ratio at each delay D, from the sample windows.

    With sigma the rms of a data edge less its clocking edge, a sample is
    wrong when either tail crosses its window:

        p = Q((D - earliest) / sigma) + Q((latest - D) / sigma)

    A symbol is wrong when any of its three samples is (their sum, at most
    1), and the ratio is the mean over the symbols.
    """
    if not jitter_ps > 0:
        raise ModelError(f"jitter of {jitter_ps} ps rms: the estimate needs a jitter above zero")
    earliest, latest = np.asarray(earliest, float), np.asarray(latest, float)
    if earliest.ndim != 2 or earliest.shape[1] != 3 or earliest.shape != latest.shape or not len(earliest):
        raise ModelError("sample windows must be two arrays of one row of three a symbol")
    delays = np.asarray(delays_ps, float)[:, None, None]
    wrong = ndtr((earliest - delays) / jitter_ps) + ndtr((delays - latest) / jitter_ps)
    return np.minimum(wrong.sum(axis=2), 1.0).mean(axis=1)


def delay_margins(earliest, latest, delay_ps, jitter_ps, ui_ps, target=MARGIN_TARGET):
    """Largest decrease and increase of delay_ps that keep the ratio below target.

    Each end of the span is found in MARGIN_STEP_PS steps from delay_ps,
    within 0 to a UI, and bisected. A delay_ps whose own ratio is not below
    target is measured against the widest span of the scan, so that one
    margin comes out negative.
    """
    def ratio(delay):
        return symbol_error_ratio(earliest, latest, [delay], jitter_ps)[0]

    def bisect(inside, outside):
        while abs(outside - inside) > 0.01:
            middle = (inside + outside) / 2
            if ratio(middle) < target:
                inside = middle
            else:
                outside = middle
        return inside

    def reach(start, direction):
        inside = start
        while True:
            probe = min(max(inside + direction * MARGIN_STEP_PS, 0.0), ui_ps)
            if probe == inside:
                return inside
            if ratio(probe) >= target:
                return bisect(inside, probe)
            inside = probe

    start = float(delay_ps)
    if not ratio(start) < target:
        delays = np.arange(0.0, ui_ps + MARGIN_STEP_PS / 2, MARGIN_STEP_PS)
        passing = symbol_error_ratio(earliest, latest, delays, jitter_ps) < target
        if not passing.any():
            raise ModelError(f"no delay from 0 to {ui_ps:g} ps keeps the estimate below {target:g}")
        change = np.diff(np.concatenate([[0], passing.astype(int), [0]]))
        starts, ends = np.nonzero(change == 1)[0], np.nonzero(change == -1)[0]
        widest = int(np.argmax(ends - starts))
        start = delays[(starts[widest] + ends[widest] - 1) // 2]
    return float(delay_ps - reach(start, -1)), float(reach(start, +1) - delay_ps)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _check_edges(edges, states):
    """Edge times and values of each comparator, after checking that they make a record."""
    for state in states:
        if state not in cphy.LEVELS:
            raise ModelError(f"{state!r} is not a wire state")
    if not len(states):
        raise ModelError("no states")
    times, held = [[], [], []], [[], [], []]
    previous = -math.inf
    for edge in edges:
        try:
            at, index, value = edge
            at = float(at)
        except (TypeError, ValueError):
            raise ModelError(f"edge {edge!r} is not (time, comparator, value)") from None
        if not math.isfinite(at) or at < previous:
            raise ModelError(f"edge at {at} ps is not finite or comes before the previous edge")
        if index not in (0, 1, 2) or value not in (0, 1):
            raise ModelError(f"edge at {at:.1f} ps names comparator {index!r} and value {value!r}")
        index, value = int(index), int(value)
        was = held[index][-1] if held[index] else cphy.COMPARATORS[states[0]][index]
        if value == was:
            raise ModelError(f"comparator {index} moves to {value} at {at:.1f} ps, the value it holds")
        times[index].append(at)
        held[index].append(value)
        previous = at
    return [np.array(column) for column in times], [np.array(column, int) for column in held]


def trim_steps(code):
    """Signed steps of a 5-bit trim code: bit 4 set is +bits 3:0, clear is -bits 3:0."""
    code = _code(code, 31, "trim code")
    return code & 15 if code & 16 else -(code & 15)


def _code(value, top, name):
    if isinstance(value, bool) or int(value) != value or not 0 <= value <= top:
        raise ModelError(f"{name} = {value!r} is not a code 0 to {top}")
    return int(value)


def _single(plus, minus, at):
    """"inp" or "inn" when one input alone makes the crossing, else None."""
    before, after = max(int(at) - SINGLE_SPAN_PS, 0), min(int(at) + SINGLE_SPAN_PS, len(plus) - 1)
    moved_plus = abs(plus[after] - plus[before])
    moved_minus = abs(minus[after] - minus[before])
    if moved_minus < SINGLE_SHARE * moved_plus:
        return "inp"
    if moved_plus < SINGLE_SHARE * moved_minus:
        return "inn"
    return None


def _crossing_time(wave, fraction, settled=False):
    """Time (ps) at which wave first reaches fraction of its plateau, interpolated.

    The plateau is the value PLATEAU_PS after the wave first moves, or the
    final value when settled is set.
    """
    wave = np.asarray(wave, float)
    if settled:
        final = wave[-1]
    else:
        moving = np.nonzero(np.abs(wave) > 0.01 * np.max(np.abs(wave)))[0]
        if len(moving) == 0:
            raise ModelError("a response never moves")
        final = wave[min(moving[0] + PLATEAU_PS, len(wave) - 1)]
    level = fraction * final
    beyond = np.nonzero((wave - level) * np.sign(final) >= 0)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        raise ModelError("a response never crosses its level")
    k = beyond[0]
    return k - 1 + (level - wave[k - 1]) / (wave[k] - wave[k - 1])


def _fit_ramp(responses, drive, target_ps):
    """Source ramp (ps) whose driver-output edge is target_ps from 20 to 80 %."""
    def edge(ramp):
        tx, _ = responses.ramp_steps(drive, ramp, 2000, EARLY_PS)
        wave = tx[0, 0]
        return _crossing_time(wave, 0.8) - _crossing_time(wave, 0.2)

    # An edge faster than the responses' band can carry is taken at the band's
    # own edge, because the receive nodes never see it after the flex anyway
    low, high = 5.0, 3 * target_ps
    if edge(low) >= target_ps:
        return low
    for _ in range(30):
        middle = (low + high) / 2
        if edge(middle) < target_ps:
            low = middle
        else:
            high = middle
    return (low + high) / 2
