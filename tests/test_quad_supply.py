import pytest

from benches import quad_supply
from benches.quad_sensitivity import SensitivityError

BODY = [
    "vdiv vdd_div 0 {vdd}",
    "vbuf vdd_buf 0 {vdd}",
    "xck0 ip in ck0 tap0 ibias_cml vdd_buf 0 qbuf",
    "xck90 qp qn ck90 tap90 ibias_cml vdd_buf 0 qbuf",
    "xck180 in ip ck180 tap180 ibias_cml vdd_buf 0 qbuf",
    "xck270 qn qp ck270 tap270 ibias_cml vdd_buf 0 qbuf",
]


def test_q_buffers_move_to_their_own_supply():
    lines = quad_supply.split_supply(BODY)
    assert "vbufq vdd_bufq 0 {vdd + 0.01}" in lines
    assert "xck90 qp qn ck90 tap90 ibias_cml vdd_bufq 0 qbuf" in lines
    assert "xck270 qn qp ck270 tap270 ibias_cml vdd_bufq 0 qbuf" in lines
    assert BODY[2] in lines and BODY[4] in lines


def test_missing_q_buffer_is_an_error():
    with pytest.raises(SensitivityError):
        quad_supply.split_supply([line for line in BODY if not line.startswith("xck270")])


def test_missing_buffer_source_is_an_error():
    with pytest.raises(SensitivityError):
        quad_supply.split_supply(BODY[:1] + BODY[2:])
