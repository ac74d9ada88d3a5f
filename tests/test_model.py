"""First-cut link model"""

import numpy as np
import pytest

from channel import stripline
from rowlock import measure, model, tx


class Flat:
    def response(self, freq):
        return np.ones_like(freq, dtype=complex)


def test_pad_transfer_at_dc_is_the_resistive_divider():
    print("DC transfer of source, line and termination")
    link = model.Link(ctle=Flat())
    dc = link.pad_transfer(np.array([0.0, 1e4]))
    expected = 50 / (50 + 50 + stripline.RDC * stripline.LENGTH)
    assert dc[0].real == pytest.approx(expected, rel=1e-9)
    assert abs(dc[1]) == pytest.approx(expected, rel=0.01)


def test_pad_transfer_loses_about_six_db_at_4_ghz_and_follows_rscale():
    print("loss at 4 GHz and a 20% termination spread")
    link = model.Link(ctle=Flat())
    h = link.pad_transfer(np.array([1e6, 4e9]))
    loss = 20 * np.log10(abs(h[0]) / abs(h[1]))
    assert 5.0 < loss < 7.0
    high = model.Link(ctle=Flat(), receiver=model.Receiver(rscale=1.2)).pad_transfer(np.array([0.0]))
    assert high[0].real == pytest.approx(60 / (60 + 50 + stripline.RDC * stripline.LENGTH), rel=1e-9)


def test_source_has_its_edges_on_the_bit_boundaries():
    print("transmitter source levels and edge instants")
    axis = np.arange(0, 1e-9, 0.5e-12)
    source = model.Transmitter().source([1, 0, 0, 1], 100e-12, axis)
    assert source[np.searchsorted(axis, 150e-12)] == pytest.approx(0.4)
    assert source[np.searchsorted(axis, 300e-12)] == pytest.approx(-0.4)
    crossings = measure.crossings(axis, source, 0.0, "both")
    assert crossings == pytest.approx([225e-12, 475e-12], abs=0.5e-12)


def test_slicer_input_is_delayed_by_the_channel_and_keeps_polarity():
    print("eye of the model through a flat CTLE")
    bits = tx.prbs7(160)
    link = model.Link(ctle=Flat())
    axis, diff = link.slicer_input(bits, 100e-12, 100e-12 + len(bits) * 125e-12)
    delay = model.align_delay(axis, diff, bits, 100e-12)
    assert 100e-12 < delay < 250e-12
    eye = measure.eye(axis, diff, 125e-12, bits=bits, delay=100e-12 + delay, t_start=3e-9)
    assert eye.height > 0.05
    inverted = measure.eye(axis, -diff, 125e-12, bits=bits, delay=100e-12 + delay, t_start=3e-9)
    assert inverted.height < 0
