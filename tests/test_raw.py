import numpy as np
import pytest

from aaf.raw import RawError, read_plot, read_plots

CORNER = 1 / (2 * np.pi * 1e3 * 15.9155e-9)


def corner_frequency(plot):
    frequency = plot["frequency"]
    level = 20 * np.log10(np.abs(plot["v(out)"] / plot["v(src)"]))
    return 10 ** np.interp(-3.0103, level[::-1], np.log10(frequency[::-1]))


def complete_cuts(data):
    ends = [index for index in range(1, len(data))
            if data.startswith(b"Title:", index)] + [len(data)]

    def complete(cut):
        end = next(end for end in ends if end >= cut)
        return cut > 0 and (cut == end or (data[cut - 1:cut] == b"\n"
                                           and not data[cut:end].strip()))
    return complete


@pytest.mark.parametrize("name", ["rc.raw", "rc_ascii.raw"])
def test_reads_both_plots(rc_folder, name):
    ac, tran = read_plots(rc_folder / name)
    assert ac.name == "AC Analysis" and "complex" in ac.flags
    assert tran.name == "Transient Analysis" and "real" in tran.flags
    assert ac["frequency"].dtype == float
    assert np.iscomplexobj(ac["v(out)"])
    assert corner_frequency(ac) == pytest.approx(CORNER, rel=0.01)

    # step response one time constant after the edge
    tau = 1e3 * 15.9155e-9
    value = np.interp(10e-6 + tau, tran["time"], tran["v(out)"])
    assert value == pytest.approx(1 - np.exp(-1), rel=0.01)


def test_binary_matches_ascii(rc_folder):
    binary = read_plots(rc_folder / "rc.raw")
    text = read_plots(rc_folder / "rc_ascii.raw")
    for left, right in zip(binary, text):
        assert left.vectors.keys() == right.vectors.keys()
        for name in left.vectors:
            np.testing.assert_allclose(left[name], right[name], rtol=1e-12,
                                       atol=1e-30)


def test_supply_current_sign(rc_folder):
    tran = read_plots(rc_folder / "rc.raw")[1]
    # the source delivers current, so its branch current is negative
    current = (tran["v(src)"] - tran["v(out)"]) / 1e3
    np.testing.assert_allclose(-tran["i(vsrc)"], current, atol=1e-9)


def test_operating_point(rc_folder):
    plot = read_plot(rc_folder / "short.raw", "operating point")
    assert plot["v(out)"].shape == (1,)
    assert read_plot(rc_folder / "short_ascii.raw", "ac")["frequency"].size == 13


def test_missing_vector(rc_folder):
    plot = read_plots(rc_folder / "rc.raw")[0]
    with pytest.raises(RawError, match="v\\(nowhere\\)"):
        plot["v(nowhere)"]
    assert issubclass(RawError, ValueError)


def test_plot_kind_must_be_unique(rc_folder):
    with pytest.raises(RawError):
        read_plot(rc_folder / "rc.raw")
    with pytest.raises(RawError):
        read_plot(rc_folder / "rc.raw", "dc transfer")


def cut(source, folder, length):
    data = source.read_bytes()
    path = folder / "cut.raw"
    path.write_bytes(data[:length if length >= 0 else len(data) + length])
    return path


# The ascii file ends in a blank line; without it the data is still whole.
@pytest.mark.parametrize("name, length", [
    ("rc.raw", -1), ("rc.raw", -8), ("rc.raw", -5000), ("rc.raw", 700),
    ("rc.raw", 100), ("rc.raw", 1), ("rc_ascii.raw", -2),
    ("rc_ascii.raw", -3), ("rc_ascii.raw", -100), ("rc_ascii.raw", -5000),
    ("rc_ascii.raw", 700), ("rc_ascii.raw", 100), ("rc_ascii.raw", 1)])
def test_cut_short(rc_folder, tmp_path, name, length):
    with pytest.raises(RawError):
        read_plots(cut(rc_folder / name, tmp_path, length))


@pytest.mark.parametrize("name", ["short.raw", "short_ascii.raw"])
def test_every_cut_raises(rc_folder, tmp_path, name):
    data = (rc_folder / name).read_bytes()
    complete = complete_cuts(data)
    tested = 0
    for length in range(len(data)):
        if complete(length):
            continue
        (tmp_path / "cut.raw").write_bytes(data[:length])
        with pytest.raises(RawError):
            read_plots(tmp_path / "cut.raw")
        tested += 1
    assert tested > len(data) - 10


def edit(source, folder, old, new):
    data = source.read_bytes()
    assert old in data
    path = folder / "edited.raw"
    path.write_bytes(data.replace(old, new, 1))
    return path


@pytest.mark.parametrize("name", ["short.raw", "short_ascii.raw"])
@pytest.mark.parametrize("line", [b"No. Points: 1O", b"No. Pts: 13",
                                  b"No. Points:", b"No. Points 13",
                                  b"No. Points: -13", b"No. Points: 12",
                                  b"No. Points: 14"])
def test_garbled_point_count(rc_folder, tmp_path, name, line):
    with pytest.raises(RawError):
        read_plots(edit(rc_folder / name, tmp_path, b"No. Points: 13", line))


@pytest.mark.parametrize("name", ["short.raw", "short_ascii.raw"])
@pytest.mark.parametrize("old, new", [
    (b"No. Variables: 3", b"No. Variables: 4"),
    (b"No. Variables: 3", b"No. Variables: 2"),
    (b"Flags: complex", b"Flags: sideways"),
    (b"Plotname: AC Analysis\n", b""),
    (b"\t1\tv(out)", b"\t7\tv(out)"),
    (b"Variables:\n", b"Variable list\n"),
])
def test_garbled_header(rc_folder, tmp_path, name, old, new):
    with pytest.raises(RawError):
        read_plots(edit(rc_folder / name, tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    (b"\t1.000000000000000e+00,", b"\t1.00000000000000x+00,"),
    (b"\t1.000000000000000e+00,", b"\tone,"),
    (b"\t1.000000000000000e+00,", b"\t1.0_00000000000000e+00,"),
    (b"\t1.000000000000000e+00,", b"\t1.000000000000000e+00;"),
    (b",0.000000000000000e+00\n", b"\n"),
])
def test_unparsable_number(rc_folder, tmp_path, old, new):
    with pytest.raises(RawError, match="number|garbled"):
        read_plots(edit(rc_folder / "short_ascii.raw", tmp_path, old, new))


@pytest.mark.parametrize("content", [b"", b"\n\n", b"Title: nothing\n"])
def test_empty(tmp_path, content):
    path = tmp_path / "empty.raw"
    path.write_bytes(content)
    with pytest.raises(RawError):
        read_plots(path)


def test_trailing_garbage(rc_folder, tmp_path):
    path = tmp_path / "long.raw"
    path.write_bytes((rc_folder / "short.raw").read_bytes() + b"junk\n")
    with pytest.raises(RawError):
        read_plots(path)
