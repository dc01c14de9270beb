import numpy as np
import pytest

from popbalun import RawFileError, read_plot, read_raw

ANALYSES = [
    ".ac dec 5 1e8 1e10",
    ".tran 10p 20n",
    ".noise v(out) vsource dec 5 1e8 1e10",
]
PLOT_NAMES = ["AC Analysis", "Transient Analysis", "Noise Spectral Density Curves", "Integrated Noise"]


@pytest.fixture
def raw_files(ngspice, pad_deck):
    deck = pad_deck(ANALYSES)
    return {
        "binary": ngspice(deck, name="binary"),
        "ascii": ngspice(deck, name="ascii", ascii=True),
    }


def test_binary_and_ascii_files_read_alike(raw_files):
    binary = read_raw(raw_files["binary"])
    ascii = read_raw(raw_files["ascii"])
    assert raw_files["ascii"].read_bytes().count(b"Values:") == 4

    assert [plot.name for plot in binary] == PLOT_NAMES
    assert [plot.name for plot in ascii] == PLOT_NAMES
    for binary_plot, ascii_plot in zip(binary, ascii):
        assert list(binary_plot.vectors) == list(ascii_plot.vectors)
        for name, values in binary_plot.vectors.items():
            np.testing.assert_allclose(ascii_plot.vectors[name], values, rtol=1e-12, atol=1e-300)


def test_pad_vectors_have_known_values(raw_files):
    ac = read_plot(raw_files["binary"], "ac")
    assert ac.scale.dtype == float
    assert abs(ac.value_at("v(out)", 1e8)) == pytest.approx(0.25, rel=1e-6)
    assert ac.value_at("v(in)", 1e8) == pytest.approx(0.5, rel=1e-6)

    transient = read_plot(raw_files["ascii"], "transient")
    assert transient.scale[0] == 0 and transient.scale[-1] == pytest.approx(20e-9)
    assert np.max(transient.vector("V(OUT)")) == pytest.approx(0.025, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")


def test_missing_plot_or_vector_fails(raw_files):
    with pytest.raises(RawFileError, match="plots named 'dc'"):
        read_plot(raw_files["binary"], "dc")
    with pytest.raises(RawFileError, match="has no vector 'v\\(rfin\\)'"):
        read_plot(raw_files["binary"], "ac").vector("v(rfin)")
    with pytest.raises(RawFileError, match="no point at 1.1e\\+08"):
        read_plot(raw_files["binary"], "ac").value_at("v(out)", 1.1e8)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("cut", [lambda size: size // 50, lambda size: size // 2, lambda size: size - 2],
                         ids=["in_header", "in_data", "last_digits"])
def test_truncated_raw_file_fails(raw_files, tmp_path, kind, cut):
    content = raw_files[kind].read_bytes()
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(content[:cut(len(content))])
    with pytest.raises(RawFileError):
        read_raw(truncated)


def test_raw_file_cut_at_a_plot_boundary_fails(raw_files, tmp_path):
    content = raw_files["binary"].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(content[:content.rindex(b"Title:") + 100])
    with pytest.raises(RawFileError, match="no data section"):
        read_raw(cut)


GARBLES = {
    "point_count": (b"No. Points: 11", b"No. Points: 1x"),
    "variable_count": (b"No. Variables: 6", b"No. Variables: 7"),
    "title": (b"Title:", b"Tilte:"),
    "value": (b"\t2.5", b"\t2.x"),
    "not_a_number": (b"\t1.000000000000000e+00,0.000000000000000e+00", b"\tnan,0"),
}


@pytest.mark.parametrize("garble", GARBLES, ids=list(GARBLES))
def test_garbled_raw_file_fails(raw_files, tmp_path, garble):
    old, new = GARBLES[garble]
    content = raw_files["ascii"].read_bytes()
    assert old in content
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(garbled)


@pytest.mark.parametrize("tail", [b"\x00" * 7, b"Title: x\n" + b"\x01" * 40], ids=["bytes", "header"])
def test_raw_file_with_trailing_garbage_fails(raw_files, tmp_path, tail):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(raw_files["binary"].read_bytes() + tail)
    with pytest.raises(RawFileError):
        read_raw(garbled)


@pytest.mark.parametrize("content", [b"", b"\n\n", b"Circuit: pad_6db test deck\nNo. of Data Rows : 11\n"],
                         ids=["empty", "blank", "log"])
def test_file_that_is_not_raw_fails(tmp_path, content):
    path = tmp_path / "other.raw"
    path.write_bytes(content)
    with pytest.raises(RawFileError):
        read_raw(path)
