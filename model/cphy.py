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
