from nipslew.waveform import DataError

TOP_CODE = 255
BITS = 8
MARGIN = 0.2


def ideal(code, first, last):
    # the straight line between the code-0 and code-255 references
    if not 0 <= code <= TOP_CODE:
        raise DataError(f"code {code} outside 0 to {TOP_CODE}")
    return first + (last - first) * code / TOP_CODE


def lsb(first, last):
    size = abs(last - first) / TOP_CODE
    if size <= 0:
        raise DataError("the code-0 and code-255 references are equal")
    return size


def decode(bits, high):
    # logic voltages, least significant first, each within a fifth of the
    # supply from a rail
    code = 0
    for position, level in enumerate(bits):
        if MARGIN * high < level < (1 - MARGIN) * high:
            raise DataError(f"bit {position} at {level:.3g} V is neither low nor high")
        if level > high / 2:
            code |= 1 << position
    return code
