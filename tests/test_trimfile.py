# ------------------------------------------------------------------------------
# test_trimfile.py  trim records and their CRC
# ------------------------------------------------------------------------------
import pytest

from waspcal import trimfile
from waspcal.trimfile import TrimError

CODES = [10, -10, 3, -3, 64, -64, 0, 1, 8, -8, 2, -2, 5, -5, 0, 0]


def bits_of(text):
    return [int(char) for char in text]


def test_crc_known_value_with_zero_start():
    # CRC-8 with polynomial 0x07 and a zero start over "123456789" is 0xF4
    bits = [(byte >> (7 - index)) & 1 for byte in b"123456789" for index in range(8)]
    assert trimfile.crc8(bits, initial=0) == 0xF4


def test_frame_checks_to_zero():
    bits = trimfile.frame(CODES)
    assert len(bits) == 136
    assert trimfile.crc8(bits) == 0


def test_round_trip(tmp_path):
    path = tmp_path / "part.trim"
    trimfile.write(path, CODES)
    assert trimfile.read(path) == CODES


def test_code_order_and_msb_first():
    codes = [0] * 16
    codes[0] = 1
    codes[15] = -128 + 128 + 0x40
    bits = trimfile.code_bits(codes)
    assert bits[:8] == [0, 0, 0, 0, 0, 0, 0, 1]
    assert bits[-8:] == [0, 1, 0, 0, 0, 0, 0, 0]
    assert trimfile.trim_word(codes) == (1 << 120) | 0x40


def test_negative_code_is_twos_complement():
    codes = [-2] + [0] * 15
    assert trimfile.code_bits(codes)[:8] == [1, 1, 1, 1, 1, 1, 1, 0]


def test_flipped_bit_is_refused():
    bits = trimfile.frame(CODES)
    for position in (0, 7, 77, 127, 130):
        damaged = list(bits)
        damaged[position] ^= 1
        with pytest.raises(TrimError):
            trimfile.parse_frame(damaged)


def test_one_bit_slip_is_refused():
    bits = trimfile.frame(CODES)
    with pytest.raises(TrimError):
        trimfile.parse_frame([0] + bits[:-1])
    with pytest.raises(TrimError):
        trimfile.parse_frame(bits[1:] + [0])


def test_stuck_low_scan_line_is_refused():
    with pytest.raises(TrimError):
        trimfile.parse_frame([0] * 136)


def test_short_and_long_records_are_refused():
    bits = trimfile.frame(CODES)
    with pytest.raises(TrimError):
        trimfile.parse_frame(bits[:-1])
    with pytest.raises(TrimError):
        trimfile.parse_frame(bits + [0])


def test_code_beyond_eight_lsb_is_refused_either_sign():
    for code in (65, -65):
        codes = list(CODES)
        codes[4] = code
        with pytest.raises(TrimError):
            trimfile.parse_frame(trimfile.frame(codes))


def test_missing_or_garbled_file_is_refused(tmp_path):
    with pytest.raises(TrimError):
        trimfile.read(tmp_path / "absent.trim")
    path = tmp_path / "bad.trim"
    path.write_text("waspcal-trim 1\n" + "01x" * 45 + "0\n")
    with pytest.raises(TrimError):
        trimfile.read(path)
    path.write_text("")
    with pytest.raises(TrimError):
        trimfile.read(path)
