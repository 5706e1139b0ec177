import pytest

from caddis.measure import MeasureError
from caddis.spicedata import read_wrdata


def test_reads_named_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time i(vmp) v(vbp)\n 0 1e-3 0.5\n 1e-9 2e-3 0.6\n")
    data = read_wrdata(path, ["v(vbp)", "i(vmp)"])
    assert list(data["scale"]) == [0, 1e-9]
    assert list(data["i(vmp)"]) == [1e-3, 2e-3]
    assert list(data["v(vbp)"]) == [0.5, 0.6]


@pytest.mark.parametrize("text", ["", " time i(vmp)\n", " time i(vmp)\n 0 1 2\n", " time i(vmp)\n 0 abc\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["i(vmp)"])


def test_missing_file_or_vector_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["i(vmp)"])
    path = tmp_path / "run.txt"
    path.write_text(" time i(vmp)\n 0 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["i(vmn)"])

