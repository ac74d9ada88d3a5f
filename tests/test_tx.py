"""Bench transmitter and clock tests"""

import re

import pytest

from rowlock import spice, tx

# PRBS7 x^7 + x^6 + 1 from seed 0x7F, typed in from the register stepped by hand
PRBS7_START = "0000001000001100001010001111001000101100"


def source_points(text, name):
    """Time and level pairs of one PWL source in generated text"""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+PWL\((.*?)\)", text, re.MULTILINE | re.DOTALL)
    assert match, f"no PWL source {name}"
    numbers = match.group(1).replace("+", " ").split()
    return [(float(numbers[i]), float(numbers[i + 1])) for i in range(0, len(numbers), 2)]


def flat(points):
    return [value for point in points for value in point]


def pulse_arguments(text, name):
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+PULSE\((.*?)\)", text, re.MULTILINE)
    assert match, f"no PULSE source {name}"
    return match.group(1).split()


def test_prbs7_period_and_start():
    print("checking PRBS7 period, ones count and first bits")
    bits = tx.prbs7(3 * 127)
    assert "".join(map(str, bits[:len(PRBS7_START)])) == PRBS7_START
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    for shift in range(1, 127):
        assert bits[shift:shift + 127] != bits[:127], f"period divides {shift}"


def test_prbs7_rejects_bad_seed():
    print("checking PRBS7 seed checks")
    for seed in (0, 0x80, -1):
        with pytest.raises(ValueError):
            tx.prbs7(10, seed=seed)


def test_transmitter_edges_and_levels():
    print("checking transmitter PWL edges, polarity and swing")
    ui, edge, t0 = 125e-12, 25e-12, 100e-12
    text = tx.transmitter([1, 0, 0, 1], ui=ui, edge=edge, swing=0.4, cm=0.5, t0=t0)
    positive = source_points(text, "Vtx_p")
    negative = source_points(text, "Vtx_n")

    # A one holds outp high, and each open-circuit side swings cm +- swing/2
    expected = [
        (0.0, 0.7),
        (t0 + ui - edge / 2, 0.7), (t0 + ui + edge / 2, 0.3),
        (t0 + 3 * ui - edge / 2, 0.3), (t0 + 3 * ui + edge / 2, 0.7),
    ]
    assert flat(positive) == pytest.approx(flat(expected), abs=1e-15)
    assert [level for _, level in negative] == pytest.approx([1.0 - level for _, level in expected])
    assert [time for time, _ in negative] == pytest.approx([time for time, _ in expected])

    for element in ("Rtx_p tx_srcp txp 50", "Rtx_n tx_srcn txn 50", "Ctx_p txp 0 1.5e-13"):
        assert element in text


def test_transmitter_swing_in_ngspice():
    print("running the transmitter into 100 ohm in ngspice")
    context = spice.Context(corner="tt", workdir=spice.ROOT / "build" / "tests" / "tx", cells=[])
    body = tx.transmitter([1, 0, 1], outp="linep", outn="linen") + """
Rload linep linen 100
.control
tran 1p 500p
let diff = v(linep) - v(linen)
meas tran high find diff at=150p
meas tran low find diff at=290p
meas tran common find v(linep) at=400p
print high low
.endc
"""
    values, _ = spice.run(context, "tx_swing", body, expect=["high", "low", "common"])
    print(f"launched {values['high']:.3f} V and {values['low']:.3f} V differential")
    assert values["high"] == pytest.approx(0.2, abs=2e-3)
    assert values["low"] == pytest.approx(-0.2, abs=2e-3)
    assert values["common"] == pytest.approx(0.6, abs=2e-3)


def test_quiet_has_no_differential():
    print("checking the quiet transmitter")
    text = tx.quiet(cm=0.5)
    assert "Vtx_p tx_srcp 0 DC 0.5" in text
    assert "Vtx_n tx_srcn 0 DC 0.5" in text
    assert "Rtx_p tx_srcp txp 50" in text


def test_clocks_in_quadrature():
    print("checking quadrature clock order and spacing")
    text = tx.quadrature_clocks(freq=4e9, edge=25e-12, t0=100e-12)
    delays = {}
    for node in ("ck0", "ck90", "ck180", "ck270"):
        low, high, delay, rise, fall, width, period = pulse_arguments(text, f"V{node}")
        assert (low, high) == ("0", "{vdd}")
        assert float(rise) == float(fall) == pytest.approx(25e-12)
        assert float(period) == pytest.approx(250e-12)
        # Half-supply crossings 125 ps apart give 50% duty
        assert float(width) + float(rise) == pytest.approx(125e-12)
        delays[node] = float(delay) + float(rise) / 2
        assert f"R{node} {node}_src {node} 100" in text
    assert delays["ck0"] == pytest.approx(100e-12)
    assert delays["ck90"] - delays["ck0"] == pytest.approx(62.5e-12)
    assert delays["ck180"] - delays["ck90"] == pytest.approx(62.5e-12)
    assert delays["ck270"] - delays["ck180"] == pytest.approx(62.5e-12)


def test_code_sources_static_and_stepped():
    print("checking code sources")
    text = tx.code_sources("trim", 4, code=-3)
    # -3 in four bits is 1101, least significant bit first
    assert "Vtrim0 trim0_src 0 DC {vdd}" in text
    assert "Vtrim1 trim1_src 0 DC 0" in text
    assert "Vtrim2 trim2_src 0 DC {vdd}" in text
    assert "Vtrim3 trim3_src 0 DC {vdd}" in text
    assert "Rtrim0 trim0_src trim0 1000" in text

    text = tx.code_sources("pid", 2, code=1, schedule=[(1e-9, 2)], vdd=0.7)
    assert flat(source_points(text, "Vpid0")) == pytest.approx([0, 0.7, 1e-9, 0.7, 1.02e-9, 0])
    assert flat(source_points(text, "Vpid1")) == pytest.approx([0, 0, 1e-9, 0, 1.02e-9, 0.7])


def test_garbled_arguments_raise():
    print("checking that garbled arguments raise")
    with pytest.raises(ValueError):
        tx.transmitter([1, 0], ui=-125e-12)
    with pytest.raises(ValueError):
        tx.transmitter([])
    with pytest.raises(ValueError):
        tx.transmitter([1, 2, 0])
    with pytest.raises(ValueError):
        tx.transmitter([1, 0], edge=200e-12)
    with pytest.raises(ValueError):
        tx.transmitter([1, 0], swing=-0.4)
    with pytest.raises(ValueError):
        tx.quadrature_clocks(freq=0)
    with pytest.raises(ValueError):
        tx.code_sources("pid", 6, code=64)
    with pytest.raises(ValueError):
        tx.code_sources("pid", 6, schedule=[(2e-9, 1), (1e-9, 2)])
