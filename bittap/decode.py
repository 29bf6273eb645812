"""Decode of bittap's retimed thermometer words Q[7:0] into rising-edge times.

Sampler i reads 1 when IN was high at tap i, i*T/8 after PHI0 of its cycle. Read
in sampling order (bits 0..7 of cycle n, then bit 0 of cycle n+1, ...) the words
form one stream of samples, T/8 apart. A rising edge in bin k (between taps k and
k+1; bin 7 ends at the next cycle's tap 0) gives ones from bit k+1 on in its
cycle, and eight in the next.

The decode takes the first 0-to-1 transition of each pulse in sampling order,
across cycles. A transition into bit z of cycle c means the edge lies in the bin
that ends at tap z, whose middle is

    time = (c + z/8 - 1/16) T

(a fixed half-bin offset, which differences between two edges cancel). A lone
bubble (one sample unlike both its neighbours in sampling order) is voted by its
neighbours first. A 1-to-0 transition within one period of the rise marks a
pulse shorter than T: it is flagged, and never read as the rising edge.
Counting the zeros of a word instead puts a short pulse several LSB late: a 1 ns
pulse 0.7 ns after PHI0 reads 00110000, which the zero count places 4 LSB late.
"""

from bittap import MeasureError

BITS = 8

# Flags that decode() attaches to an edge.
SHORT = "short"    # the ones end within one period of the rise: a pulse shorter than T
END = "end"        # the words end before a full period of ones follows the rise
BUBBLE = "bubble"  # a lone bubble was voted in the word of the rise or a word beside it


def word_bits(word):
    """One word as a list of eight bits in sampling order, bit 0 first.

    A word is a string of eight '0'/'1' characters (bit 0 first) or a sequence of
    eight integers 0 or 1. Anything else raises MeasureError.
    """
    if isinstance(word, str):
        if len(word) != BITS or set(word) - {"0", "1"}:
            raise MeasureError(f"garbled word {word!r}: not eight bits of 0 and 1")
        return [int(bit) for bit in word]
    try:
        bits = list(word)
    except TypeError:
        raise MeasureError(f"garbled word {word!r}: not a sequence of bits") from None
    if len(bits) != BITS or any(isinstance(bit, float) or bit not in (0, 1) for bit in bits):
        raise MeasureError(f"garbled word {word!r}: not eight bits of 0 and 1")
    return [int(bit) for bit in bits]


def vote_lone_bubbles(stream):
    """The sample stream with each lone bubble set to its neighbours' value.

    A lone bubble is a sample unlike both of its neighbours (the first and last
    samples have one neighbour and are kept). All are voted at once, from the
    stream as read: two side by side, 0101 at a transition, become 0011, the
    transition halfway between the two readings. If the voted stream still holds
    a lone bubble (as 010101 does), the samples can't be read and MeasureError is
    raised. Returns (voted stream, indices of the voted samples).
    """
    def lone(samples):
        return [j for j in range(1, len(samples) - 1)
                if samples[j - 1] == samples[j + 1] != samples[j]]

    bubbles = lone(stream)
    voted = list(stream)
    for j in bubbles:
        voted[j] = 1 - voted[j]
    left = lone(voted)
    if left:
        j = left[0]
        raise MeasureError(
            f"bubbles at and around sample {j} (cycle {j // BITS} bit {j % BITS}) can't be voted")
    return voted, bubbles


def decode(words, period=1.0, first_cycle=0):
    """Decode the rising edges held in a list of retimed words.

    words: the Q words of consecutive cycles, the first being cycle
        `first_cycle`; each a string '00110000' or eight 0/1 integers, bit 0 first.
    period: T, in whatever unit the returned times should have.

    Returns a list of (time, flags), one per rising edge in sampling order, with
    time = (c + z/8 - 1/16) * period for a 0-to-1 transition into bit z of cycle
    c, and flags a tuple of SHORT, END and BUBBLE (see the module's constants).
    A falling transition is never returned as a rising edge; one that follows the
    rise within one period (fewer than eight ones, within a cycle or across the
    cycle boundary) marks the pulse as SHORT. The first sample of the list has no
    predecessor, so a transition into it can't be seen. Lone bubbles are voted
    first (vote_lone_bubbles). Raises MeasureError on a garbled word or on
    bubbles that can't be voted.
    """
    stream = [bit for word in words for bit in word_bits(word)]
    voted, bubbles = vote_lone_bubbles(stream)
    edges = []
    for j in range(1, len(voted)):
        if not (voted[j - 1] == 0 and voted[j] == 1):
            continue
        cycle, bit = divmod(j, BITS)
        flags = []
        ones = 1
        while j + ones < len(voted) and voted[j + ones] == 1 and ones < BITS:
            ones += 1
        if ones < BITS:
            flags.append(SHORT if j + ones < len(voted) else END)
        if any(abs(k // BITS - cycle) <= 1 for k in bubbles):
            flags.append(BUBBLE)
        time = (first_cycle + cycle + bit / BITS - 1 / (2 * BITS)) * period
        edges.append((time, tuple(flags)))
    return edges


def is_thermometric(word):
    """True if the word reads 0..01..1 in bit order 0..7 (all zeros or all ones included)."""
    bits = word_bits(word)
    return all(low <= high for low, high in zip(bits, bits[1:]))
