"""Ternary match semantics of decml, as the cells implement them.

A stored word is a string of '0', '1' and 'X', most significant bit first. A cell holds two bits:
don't care D1 = D2 = 0; stored 0: D1 = 1; stored 1: D2 = 1. A key bit k drives SL = k, SLB = !k,
and the cell misses when SL.D1 + SLB.D2, i.e. when it stores the other value.
"""

SYMBOLS = "01X"


def check_word(word, width):
    word = word.upper()
    if len(word) != width or any(ch not in SYMBOLS for ch in word):
        raise ValueError(f"a stored word is {width} symbols of 0, 1, X: got {word!r}")
    return word


def check_key(key, width):
    if len(key) != width or any(ch not in "01" for ch in key):
        raise ValueError(f"a key is {width} bits of 0 and 1: got {key!r}")
    return key


def cell_bits(symbol):
    """(D1, D2) written for one stored symbol."""
    return {"X": (0, 0), "0": (1, 0), "1": (0, 1)}[symbol]


def bit_misses(symbol, key_bit):
    d1, d2 = cell_bits(symbol)
    sl = int(key_bit)
    return bool(sl and d1 or (1 - sl) and d2)


def matches(word, key):
    """True when every bit of the key agrees with the stored word or meets a don't care."""
    if len(word) != len(key):
        raise ValueError("word and key differ in width")
    return not any(bit_misses(s, k) for s, k in zip(word.upper(), key))


def golden_vector(words, key):
    """The match vector of a table of stored words for one key: one bool a word."""
    return [matches(word, key) for word in words]


def bit(string, index):
    """Symbol of bit `index` (0 = least significant) of an MSB-first string."""
    return string[len(string) - 1 - index]


def flip(key, index):
    """The key with bit `index` (0 = least significant) inverted."""
    pos = len(key) - 1 - index
    return key[:pos] + ("1" if key[pos] == "0" else "0") + key[pos + 1:]
