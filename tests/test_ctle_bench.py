import pytest

from gangtrack.measure import MeasureError
from model import spice

ctle = spice.bench_module("ctle")
NAMES = ("dc_gain_db", "peaking_db")


def write(tmp_path, text):
    path = tmp_path / "ac.log"
    path.write_text(text)
    return path


def test_figures_are_read(tmp_path):
    path = write(tmp_path, "Circuit: ctle\nfigure dc_gain_db = -3.47\nnoise\nfigure peaking_db = 1.567e+01\n")
    figures = ctle.read_figures(path, NAMES)
    assert figures["dc_gain_db"] == pytest.approx(-3.47)
    assert figures["peaking_db"] == pytest.approx(15.67)


@pytest.mark.parametrize("text", [
    "figure dc_gain_db = -3.47\n",
    "figure dc_gain_db = -3.47\nfigure peaking_db = \n",
    "figure dc_gain_db = -3.47\nfigure peaking_db = $&peaking_db\n",
    "",
])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        ctle.read_figures(write(tmp_path, text), NAMES)


def test_every_tail_and_pair_device_is_measured():
    vectors = ctle.device_vectors()
    assert set(vectors) == {f"xctle{stage}.n{device}" for stage in (1, 2) for device in (1, 2, 3, 4)}
    drain, source, vdsat, _ = vectors["xctle1.n3"]
    assert (drain, source, vdsat) == ("v(xctle1.sp)", "v(xctle1.degp)", "@n.xctle1.n3[vdssat]")
