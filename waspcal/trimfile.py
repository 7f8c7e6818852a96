# ------------------------------------------------------------------------------
# trimfile.py  trim records with CRC-8
# ------------------------------------------------------------------------------
# The record is the scan frame: sixteen signed 8-bit codes in 1/8 LSB, stage-1
# C0 first, each MSB first, then a CRC-8 (polynomial 0x07, initial 0xFF) over
# the 128 code bits. The first scanned bit is TRIM[127].

CODES = 16
CODE_BITS = 8
FRAME_BITS = CODES * CODE_BITS + 8
LIMIT = 64                      # 8 LSB in 1/8 LSB
HEADER = "waspcal-trim 1"


class TrimError(ValueError):
    pass


def crc8(bits, initial=0xFF):
    crc = initial
    for bit in bits:
        feedback = ((crc >> 7) & 1) ^ bit
        crc = (crc << 1) & 0xFF
        if feedback:
            crc ^= 0x07
    return crc


def code_bits(codes):
    if len(codes) != CODES:
        raise TrimError(f"{len(codes)} codes, {CODES} expected")
    bits = []
    for code in codes:
        if not -128 <= code <= 127:
            raise TrimError(f"code {code} does not fit in 8 bits")
        value = code & 0xFF
        bits.extend((value >> (CODE_BITS - 1 - index)) & 1 for index in range(CODE_BITS))
    return bits


def frame(codes):
    bits = code_bits(codes)
    crc = crc8(bits)
    return bits + [(crc >> (7 - index)) & 1 for index in range(8)]


def parse_frame(bits):
    if len(bits) != FRAME_BITS:
        raise TrimError(f"frame of {len(bits)} bits, {FRAME_BITS} expected")
    if any(bit not in (0, 1) for bit in bits):
        raise TrimError("frame holds a value that is not a bit")
    payload, check = bits[:-8], bits[-8:]
    received = int("".join(map(str, check)), 2)
    if crc8(payload) != received:
        raise TrimError("CRC mismatch")
    codes = []
    for index in range(CODES):
        value = int("".join(map(str, payload[index * 8:index * 8 + 8])), 2)
        codes.append(value - 256 if value & 0x80 else value)
    beyond = [code for code in codes if abs(code) > LIMIT]
    if beyond:
        raise TrimError(f"code beyond 8 LSB: {beyond[0]}")
    return codes


def trim_word(codes):
    """TRIM[127:0] as an integer, the first scanned bit in bit 127."""
    return int("".join(map(str, code_bits(codes))), 2)


def write(path, codes):
    bits = frame(codes)
    with open(path, "w") as handle:
        handle.write(HEADER + "\n" + "".join(map(str, bits)) + "\n")


def read(path):
    try:
        with open(path) as handle:
            lines = handle.read().split()
    except OSError as error:
        raise TrimError(f"no trim record: {error}") from error
    if len(lines) != 3 or " ".join(lines[:2]) != HEADER:
        raise TrimError("not a trim record")
    if set(lines[2]) - {"0", "1"}:
        raise TrimError("frame holds a character that is not a bit")
    return parse_frame([int(char) for char in lines[2]])
