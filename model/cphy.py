# ==============================================================================
# cphy.py   wire states, symbol coding and PRBS of the trio
# ==============================================================================

# ------------------------------------------------------------------------------
# Wire states
# ------------------------------------------------------------------------------
# Levels are 0 (low), 1 (mid) and 2 (high) for wires A, B and C.

LEVELS = {
    "+x": (2, 0, 1),
    "-x": (0, 2, 1),
    "+y": (1, 2, 0),
    "-y": (1, 0, 2),
    "+z": (0, 1, 2),
    "-z": (2, 1, 0),
}

STATES = tuple(LEVELS)
PAIRS = ("x", "y", "z")

# Comparator outputs (A-B, B-C, C-A) of each state
COMPARATORS = {
    state: (int(a > b), int(b > c), int(c > a)) for state, (a, b, c) in LEVELS.items()
}
STATE_OF_COMPARATORS = {bits: state for state, bits in COMPARATORS.items()}

FLIP = 4
SYNC_WORD = (3, 4, 4, 4, 4, 4, 3)
PRBS_SEED = 0x7F


def driver_bits(level):
    """d1 (level is not low) and d2 (level is high) of one driver."""
    return int(level >= 1), int(level == 2)


# ------------------------------------------------------------------------------
# Symbol coding
# ------------------------------------------------------------------------------
# A symbol is (flip, rotation, polarity) as a value 0 to 4. Flip keeps the pair
# and inverts the polarity. Otherwise rotation 1 steps x -> y -> z and rotation
# 0 steps back, and polarity 1 inverts the polarity.

def next_state(state, symbol):
    if symbol not in range(5):
        raise ValueError(f"symbol {symbol} is not one of 0 to 4")
    sign, pair = state[0], state[1]
    flipped = "-" if sign == "+" else "+"
    if symbol == FLIP:
        return flipped + pair
    rotation, polarity = symbol >> 1, symbol & 1
    step = 1 if rotation else -1
    new_pair = PAIRS[(PAIRS.index(pair) + step) % 3]
    return (flipped if polarity else sign) + new_pair


def symbol_between(before, after):
    for symbol in range(5):
        if next_state(before, symbol) == after:
            return symbol
    raise ValueError(f"no symbol leads from {before} to {after}")


def encode(start, symbols):
    """Wire states that carry the symbols, starting after state start."""
    states, state = [], start
    for symbol in symbols:
        state = next_state(state, symbol)
        states.append(state)
    return states


def decode(start, states):
    symbols, before = [], start
    for state in states:
        symbols.append(symbol_between(before, state))
        before = state
    return symbols


# ------------------------------------------------------------------------------
# PRBS7 symbols
# ------------------------------------------------------------------------------
# x^7 + x^6 + 1, three bits a symbol, 5 to 7 folded onto 0 to 2. Because 127 is
# prime to 3, the symbol sequence repeats every 127 symbols.

def prbs7_bits(count, seed=PRBS_SEED):
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed is 1 to 127")
    register, bits = seed, []
    for _ in range(count):
        bit = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def prbs7_symbols(count, seed=PRBS_SEED):
    bits = prbs7_bits(3 * count, seed)
    symbols = []
    for index in range(count):
        value = bits[3 * index] << 2 | bits[3 * index + 1] << 1 | bits[3 * index + 2]
        symbols.append(value - 5 if value >= 5 else value)
    return symbols


def find_sync(symbols):
    """Index of the first symbol after the first sync word, or None."""
    length = len(SYNC_WORD)
    for index in range(len(symbols) - length + 1):
        if tuple(symbols[index:index + length]) == SYNC_WORD:
            return index + length
    return None


# ------------------------------------------------------------------------------
# Lane stream
# ------------------------------------------------------------------------------

def training_states(count):
    """The training pattern as wire states, +x and -x alternating."""
    return ["+x" if index % 2 == 0 else "-x" for index in range(count)]


def lane_stream(training, preamble, prbs, tail):
    """Wire states of a lane run and the index of the first PRBS state.

    The data phase starts from the last training state, so its flips continue
    the +x/-x pattern until the sync word.
    """
    states = training_states(training)
    data = [FLIP] * preamble + list(SYNC_WORD) + prbs7_symbols(prbs) + [FLIP] * tail
    states += encode(states[-1], data)
    first_prbs = training + preamble + len(SYNC_WORD)
    return states, first_prbs


# ------------------------------------------------------------------------------
# Word mapping
# ------------------------------------------------------------------------------
# A 16-bit word is sent as seven base-5 digits, most significant first, and a
# digit d as symbol d. Groups worth 65,536 to 78,124 carry no word.

GROUP_SYMBOLS = 7
WORD_LIMIT = 1 << 16


def word_symbols(word):
    """The seven symbols of a 16-bit word, most significant digit first."""
    if word not in range(WORD_LIMIT):
        raise ValueError(f"word {word} is not 0 to 65,535")
    symbols = []
    for _ in range(GROUP_SYMBOLS):
        word, digit = divmod(word, 5)
        symbols.append(digit)
    return symbols[::-1]


def group_word(symbols):
    """(word, code_error) of seven received symbols, each 0 to 7.

    A group worth 65,536 or more gives the low 16 bits of its value with the
    error set. A symbol above 4 sets the error and gives word 0, whatever the
    other symbols are.
    """
    symbols = list(symbols)
    if len(symbols) != GROUP_SYMBOLS:
        raise ValueError(f"a group is {GROUP_SYMBOLS} symbols, not {len(symbols)}")
    if not all(symbol in range(8) for symbol in symbols):
        raise ValueError(f"symbols {symbols} are not all three-bit values")
    if max(symbols) > FLIP:
        return 0, True
    value = 0
    for symbol in symbols:
        value = 5 * value + symbol
    return value % WORD_LIMIT, value >= WORD_LIMIT


# ------------------------------------------------------------------------------
# Word stream
# ------------------------------------------------------------------------------
# PRBS15 is x^15 + x^14 + 1. A group is seven symbols and a transmit word
# eight, so eight groups fill seven words. Within a word, slot 0 is first in
# time.

PRBS15_SEED = 0x7FFF
WORD_SLOTS = 8


def prbs15_bits(count, seed=PRBS15_SEED):
    if not 0 < seed < 1 << 15:
        raise ValueError("a PRBS15 seed is 1 to 32767")
    register, bits = seed, []
    for _ in range(count):
        bit = ((register >> 14) ^ (register >> 13)) & 1
        register = ((register << 1) | bit) & 0x7FFF
        bits.append(bit)
    return bits


def prbs15_words(count, seed=PRBS15_SEED):
    """16-bit words, the first bit in time in bit 15."""
    bits = prbs15_bits(16 * count, seed)
    words = []
    for index in range(count):
        word = 0
        for bit in bits[16 * index:16 * index + 16]:
            word = word << 1 | bit
        words.append(word)
    return words


def words_to_slots(groups):
    """Transmit words of eight symbols that carry the groups in order.

    A last word that the groups do not fill is padded with flips, as the
    gearbox sends them when it runs short.
    """
    symbols = []
    for group in groups:
        if len(group) != GROUP_SYMBOLS:
            raise ValueError(f"a group is {GROUP_SYMBOLS} symbols, not {len(group)}")
        symbols.extend(group)
    symbols += [FLIP] * (-len(symbols) % WORD_SLOTS)
    return [symbols[index:index + WORD_SLOTS] for index in range(0, len(symbols), WORD_SLOTS)]


def slots_to_groups(words, offset=0):
    """Groups read from words, from slot offset of the first; a last part group is dropped."""
    if not 0 <= offset < WORD_SLOTS:
        raise ValueError(f"an offset is 0 to {WORD_SLOTS - 1}")
    symbols = []
    for word in words:
        if len(word) != WORD_SLOTS:
            raise ValueError(f"a word is {WORD_SLOTS} symbols, not {len(word)}")
        symbols.extend(word)
    symbols = symbols[offset:]
    whole = len(symbols) - len(symbols) % GROUP_SYMBOLS
    return [symbols[index:index + GROUP_SYMBOLS] for index in range(0, whole, GROUP_SYMBOLS)]


# ------------------------------------------------------------------------------
# Word-mode receive framing
# ------------------------------------------------------------------------------
# The receive logic gives NO_SYMBOL for a symbol into or out of a sample that
# is no state (000 or 111), and for equal neighbouring states. The first group
# starts right after the sync word.

NO_SYMBOL = 7


def comparator_symbols(samples, before=None):
    """Symbols of comparator samples (ab, bc, ca) as the receive logic decodes them.

    before is the sample ahead of the first, or None when there is none.
    """
    symbols = []
    previous = None if before is None else STATE_OF_COMPARATORS.get(tuple(before))
    for sample in samples:
        state = STATE_OF_COMPARATORS.get(tuple(sample))
        if previous is None or state is None or state == previous:
            symbols.append(NO_SYMBOL)
        else:
            symbols.append(symbol_between(previous, state))
        previous = state
    return symbols


def word_mode_symbols(groups, preamble):
    """Flips, the sync word and the groups packed as the transmit gearbox sends them."""
    packed = [symbol for word in words_to_slots(groups) for symbol in word]
    return [FLIP] * preamble + [FLIP] + list(SYNC_WORD) + packed


def frame_words(words, hunts):
    """(found, start, offset, valid) of each word of eight symbols, as group_framer sets them.

    hunts holds the hunt level taken with each word, and the framer starts
    from hunt 0 with no word before the first. A word whose hunt differs from
    the last clears the framing and is not searched. The first sync word after
    that starts the framing at the symbol that follows it, on the next word
    when it ends in the last slot.
    """
    length = len(SYNC_WORD)
    seen, found, framed, pending, offset = 0, False, False, False, 0
    previous = [NO_SYMBOL] * WORD_SLOTS
    framing = []
    for word, hunt in zip(words, hunts):
        window = previous + list(word)
        previous = list(word)
        start = False
        if hunt != seen:
            seen, found, framed, pending = hunt, False, False, False
        elif pending:
            pending, framed, start, offset = False, True, True, 0
        elif not found:
            ends = [last for last in range(WORD_SLOTS)
                    if tuple(window[last + WORD_SLOTS + 1 - length:last + WORD_SLOTS + 1]) == SYNC_WORD]
            if ends:
                found = True
                if ends[0] == WORD_SLOTS - 1:
                    pending = True
                else:
                    framed, start, offset = True, True, ends[0] + 1
        framing.append((int(found), int(start), offset, int(framed)))
    return framing


# ------------------------------------------------------------------------------
# Deskew FIFO
# ------------------------------------------------------------------------------
# The read and write pointers cross their clock domains as Gray codes. The
# model takes its steps one at a time, each after the last has crossed. A write
# when full is dropped and a read when empty returns the last word read, and
# either raises the error until a clear.

def gray_code(value):
    return value ^ (value >> 1)


def gray_value(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


def gray_moves(codes, bits):
    """(bits changed, steps forward) between successive pointer codes of the given width."""
    moves = []
    for earlier, later in zip(codes, codes[1:]):
        steps = (gray_value(later) - gray_value(earlier)) % (1 << bits)
        moves.append((bin(earlier ^ later).count("1"), steps))
    return moves


class DeskewFifo:
    def __init__(self, depth=8):
        if depth < 2 or depth & (depth - 1):
            raise ValueError(f"a depth is a power of two of at least 2, not {depth}")
        self.depth = depth
        self.entries = []
        self.last = 0
        self.error = False

    @property
    def count(self):
        return len(self.entries)

    def write(self, word):
        if len(self.entries) == self.depth:
            self.error = True
        else:
            self.entries.append(word)

    def read(self):
        if self.entries:
            self.last = self.entries.pop(0)
        else:
            self.error = True
        return self.last

    def clear(self):
        self.error = False


# ------------------------------------------------------------------------------
# Word mode of one trio
# ------------------------------------------------------------------------------
# Groups are received in pairs, the first word in time first. The idle pair,
# 14 flips that the transmit gearbox sends for a pair that is not valid, is no
# word and no code error. The checker seeds its prediction from the first data
# word and counts every later word that differs, and each group with a code
# error counts once. Both counts saturate.

IDLE_GROUP = [FLIP] * GROUP_SYMBOLS
COUNT_LIMIT = 0xFFFF


def word_stream_groups(count, seed=PRBS15_SEED):
    """Groups of the first count words of the PRBS15 stream."""
    return [word_symbols(word) for word in prbs15_words(count, seed)]


def prbs15_next_word(word):
    """The PRBS15 word after word, 0 after a word whose low 15 bits are 0."""
    seed = word & 0x7FFF
    return prbs15_words(1, seed)[0] if seed else 0


def is_idle_pair(first, second):
    return list(first) == IDLE_GROUP and list(second) == IDLE_GROUP


def receive_pairs(groups):
    """(words, code errors, idle) of each whole pair of received groups; a last odd group is dropped.

    The idle pair gives the low 16 bits of its groups' value, as the demapper
    does, and no code error.
    """
    pairs = []
    for index in range(0, len(groups) - 1, 2):
        first, second = groups[index], groups[index + 1]
        (first_word, first_error), (second_word, second_error) = group_word(first), group_word(second)
        idle = is_idle_pair(first, second)
        errors = (False, False) if idle else (first_error, second_error)
        pairs.append(((first_word, second_word), errors, idle))
    return pairs


def word_mode_counts(groups, check=True):
    """(data words, word errors, code errors) of received groups, as the receiver counts them.

    With check False the words are the link's and no word error is counted.
    """
    words, word_errors, code_errors = [], 0, 0
    expected = None
    for pair_words, errors, idle in receive_pairs(groups):
        if idle:
            continue
        code_errors += sum(errors)
        for word in pair_words:
            if check and expected is not None and word != expected:
                word_errors += 1
            if check:
                expected = prbs15_next_word(word if expected is None else expected)
            words.append(word)
    return words, min(word_errors, COUNT_LIMIT), min(code_errors, COUNT_LIMIT)
