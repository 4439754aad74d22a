# ----------------------------------------------------------------------------
# test_raw.py: raw reader against ngspice 45 and damaged files
# ----------------------------------------------------------------------------

from __future__ import annotations

import re
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from altoloop.raw import Plot, RawFileError, read_plot, read_raw

CASES = Path(__file__).parent / "cases"


def run_ngspice(deck: str, tmp_path: Path, *extra: str) -> Path:
    """Run ngspice in batch mode on tests/cases/<deck> inside tmp_path."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    shutil.copy(CASES / deck, tmp_path / deck)
    proc = subprocess.run(
        [exe, "-b", *extra, deck], cwd=tmp_path, capture_output=True,
        text=True, timeout=120, stdin=subprocess.DEVNULL,
    )
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return tmp_path


def undated(raw: bytes) -> bytes:
    """The file without its Date: lines, which may differ by a second."""
    return re.sub(rb"^Date: [^\n]*\n", b"", raw, flags=re.M)


def header_and_data(path: Path) -> tuple[bytes, bytes]:
    raw = path.read_bytes()
    cut = raw.index(b"Binary:\n") + len(b"Binary:\n")
    return raw[:cut], raw[cut:]


def raises_naming(path: Path, match: str | None = None) -> RawFileError:
    """read_raw(path) must raise RawFileError naming the file."""
    with pytest.raises(RawFileError) as info:
        read_raw(path)
    msg = str(info.value)
    assert str(path) in msg, msg
    if match is not None:
        assert match in msg, msg
    return info.value


@pytest.fixture
def tran(tmp_path: Path) -> Path:
    return run_ngspice("raw_rc_tran.sp", tmp_path)


# ----------------------------------------------------------------------------
# good files
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_tran_binary_and_ascii_agree(tran: Path):
    b = read_plot(tran / "rc_tran_bin.raw", required=("time", "v(out)"))
    a = read_plot(tran / "rc_tran_ascii.raw", required=("time", "v(out)"))
    assert b.plotname == a.plotname == "Transient Analysis"
    assert b.flags == a.flags == ("real",)
    assert b.names == a.names == ["time", "v(in)", "v(out)", "i(v1)"]
    assert b.types == a.types == ["time", "voltage", "voltage", "current"]
    assert b.points == a.points > 100
    # ngspice writes the title (the deck's first line) in lower case
    assert b.title == a.title == "* raw reader test: rc transient written as binary and as ascii raw"
    for name in b.names:
        vb, va = b[name], a[name]
        assert vb.dtype == va.dtype == np.float64
        assert vb.shape == va.shape == (b.points,)
        # Not exactly equal: ngspice prints ASCII values with "%.15e", 16
        # significant digits, and a float64 needs 17 to round-trip.  So the
        # ASCII value is the binary value rounded to 16 digits, which is
        # checked exactly by doing that rounding here (Python and C both
        # round correctly) ...
        rounded = np.array([float(f"{x:.15e}") for x in vb])
        np.testing.assert_array_equal(va, rounded)
        # ... and means a relative error of at most half a unit in the 16th
        # digit (5e-16; 1e-15 leaves room for the binary spacing).
        np.testing.assert_allclose(va, vb, rtol=1e-15, atol=0)
    # the rounding is real: some values do differ
    assert any(not np.array_equal(a[n], b[n]) for n in b.names)
    # the scale, case-insensitive access
    assert b.time is b["time"]
    np.testing.assert_array_equal(b["V(OUT)"], b["v(out)"])
    assert b.time[0] == 0.0 and b.time[-1] == pytest.approx(20e-9, rel=1e-12, abs=0)
    assert np.all(np.diff(b.time) > 0)
    # the RC charges towards 1 V while the pulse is high
    assert 0.9 < b["v(out)"].max() <= 1.0


@pytest.mark.ngspice
def test_ac_complex_binary_and_ascii_agree(tmp_path: Path):
    run_ngspice("raw_rc_ac.sp", tmp_path)
    b = read_plot(tmp_path / "rc_ac_bin.raw", required=("frequency", "v(out)"))
    a = read_plot(tmp_path / "rc_ac_ascii.raw")
    assert b.flags == a.flags == ("complex",)
    assert b.names == a.names == ["frequency", "v(in)", "v(out)", "i(v1)"]
    assert b.points == a.points == 41
    for name in b.names:
        assert b[name].dtype == a[name].dtype == np.complex128
        np.testing.assert_allclose(a[name], b[name], rtol=1e-15, atol=0)
    f = b["frequency"]
    assert np.all(f.imag == 0)  # the scale is written as complex, imag 0
    # first-order low-pass, tau = 1 ns
    expected = 1 / (1 + 2j * np.pi * f.real * 1e3 * 1e-12)
    np.testing.assert_allclose(b["v(out)"], expected, rtol=1e-6)
    with pytest.raises(RawFileError, match="no 'time' vector"):
        b.time


@pytest.mark.ngspice
def test_padded_and_unpadded(tmp_path: Path):
    """What ngspice 45 writes, and that both forms read to the same arrays.

    'short' has 3 values in a plot of many points.  Padded (the default),
    ngspice writes 0.0 for it past its end; with 'set nopadding' it writes
    nothing there and adds 'unpadded' to the Flags line.  'set padding'
    changes nothing; only 'unset nopadding' brings padding back.
    """
    run_ngspice("raw_padding.sp", tmp_path)
    pb, nb = tmp_path / "pad_bin.raw", tmp_path / "nopad_bin.raw"
    hp, dp = header_and_data(pb)
    hn, dn = header_and_data(nb)
    hp, hn = undated(hp), undated(hn)
    assert b"\nFlags: real\n" in hp and b"\nFlags: real unpadded\n" in hn
    assert b"\tshort\tnotype dims=3\n" in hp and b"\tshort\tnotype dims=3\n" in hn
    assert hp.replace(b"Flags: real\n", b"Flags: real unpadded\n") == hn

    plot = read_plot(pb)
    n = plot.points
    assert n > 3
    # padded: n points x 3 vectors; unpadded: 3 values fewer per point after 2
    assert len(dp) == n * 3 * 8
    assert len(dn) == (n * 2 + 3) * 8
    padded_table = np.frombuffer(dp, "<f8").reshape(n, 3)
    assert np.all(padded_table[3:, 2] == 0.0)  # the padding ngspice writes

    forms = {name: read_plot(tmp_path / name) for name in (
        "pad_bin.raw", "nopad_bin.raw", "pad_ascii.raw", "nopad_ascii.raw",
        "setpadding_bin.raw", "unsetnopadding_bin.raw")}
    assert forms["pad_ascii.raw"].flags == ("real",)
    assert forms["nopad_ascii.raw"].flags == ("real", "unpadded")
    assert forms["setpadding_bin.raw"].flags == ("real", "unpadded")
    assert forms["unsetnopadding_bin.raw"].flags == ("real",)
    assert undated((tmp_path / "setpadding_bin.raw").read_bytes()) == undated(nb.read_bytes())
    assert undated((tmp_path / "unsetnopadding_bin.raw").read_bytes()) == undated(pb.read_bytes())
    for name, p in forms.items():
        assert p.names == ["time", "v(out)", "short"], name
        assert p.points == n, name
        np.testing.assert_array_equal(p["short"], [0.0, 1.0, 2.0])
        assert len(p["time"]) == len(p["v(out)"]) == n
        exact = name.endswith("_bin.raw")
        for v in ("time", "v(out)"):
            if exact:
                np.testing.assert_array_equal(p[v], plot[v])
            else:
                np.testing.assert_allclose(p[v], plot[v], rtol=1e-15, atol=0)

    # with every vector full length the two forms differ only in Flags
    fp = undated((tmp_path / "full_pad.raw").read_bytes())
    fn = undated((tmp_path / "full_nopad.raw").read_bytes())
    assert fp.replace(b"Flags: real\n", b"Flags: real unpadded\n") == fn
    a, b = read_plot(tmp_path / "full_pad.raw"), read_plot(tmp_path / "full_nopad.raw")
    assert a.flags == ("real",) and b.flags == ("real", "unpadded")
    assert a.names == b.names == ["time", "v(in)", "v(out)", "i(v1)"]
    for v in a.names:
        np.testing.assert_array_equal(a[v], b[v])


def _check_multi(plots: list[Plot]):
    by_name = {p.plotname: p for p in plots}
    tran, ac, op = (by_name["Transient Analysis"], by_name["AC Analysis"],
                    by_name["Operating Point"])
    assert tran.names == ["time", "v(in)", "v(out)", "i(v1)"]
    assert ac.names == ["frequency", "v(in)", "v(out)", "i(v1)"]
    assert op.names == ["v(in)", "v(out)", "i(v1)"]
    assert tran.flags == op.flags == ("real",) and ac.flags == ("complex",)
    assert ac.points == 16 and op.points == 1 and tran.points > 50
    for p in plots:
        for v in p.names:
            assert p[v].shape == (p.points,)
    assert tran["v(out)"].dtype == np.float64 and ac["v(out)"].dtype == np.complex128
    # the DC divider 0.5 V * 3k / 4k
    assert op["v(out)"][0] == pytest.approx(0.375, rel=1e-9)
    assert tran.time[-1] == pytest.approx(5e-9, rel=1e-12, abs=0)
    assert ac["frequency"].real[0] == pytest.approx(1e6)
    return tran, ac, op


@pytest.mark.ngspice
def test_several_plots_in_one_file(tmp_path: Path):
    run_ngspice("raw_multi.sp", tmp_path)
    binary = read_raw(tmp_path / "multi_bin.raw")
    ascii_ = read_raw(tmp_path / "multi_ascii.raw")
    assert [p.plotname for p in binary] == [p.plotname for p in ascii_] == [
        "Transient Analysis", "AC Analysis", "Operating Point"]
    tb, ab, ob = _check_multi(binary)
    ta, aa, oa = _check_multi(ascii_)
    for pb, pa in ((tb, ta), (ab, aa), (ob, oa)):
        for v in pb.names:
            np.testing.assert_allclose(pa[v], pb[v], rtol=1e-15, atol=0)
    with pytest.raises(RawFileError, match="exactly one plot, found 3") as info:
        read_plot(tmp_path / "multi_bin.raw")
    assert str(tmp_path / "multi_bin.raw") in str(info.value)


@pytest.mark.ngspice
def test_batch_mode_rawfile_with_several_analyses(tmp_path: Path):
    """ngspice -b -r writes every analysis of the deck to one file."""
    run_ngspice("raw_multi_batch.sp", tmp_path, "-r", "batch.raw")
    path = tmp_path / "batch.raw"
    assert b"No. Points: 1       \n" in path.read_bytes()  # batch pads the count
    plots = read_raw(path)
    assert len(plots) == 3
    tran, ac, op = _check_multi(plots)
    # the same circuit and analyses as raw_multi.sp give the same numbers
    run_ngspice("raw_multi.sp", tmp_path)
    tb, ab, ob = _check_multi(read_raw(tmp_path / "multi_bin.raw"))
    for p, q in ((tran, tb), (ac, ab), (op, ob)):
        for v in p.names:
            np.testing.assert_allclose(p[v], q[v], rtol=1e-12, atol=1e-18)


# ----------------------------------------------------------------------------
# failures, each built by damaging a good file
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path: Path):
    raises_naming(tmp_path / "nothere.raw", "no such file")
    with pytest.raises(RawFileError) as info:
        read_plot(tmp_path / "nothere.raw")
    assert str(tmp_path / "nothere.raw") in str(info.value)


def test_empty_file(tmp_path: Path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    raises_naming(path, "empty file")
    path.write_bytes(b"\n \n")
    raises_naming(path, "only white space")


@pytest.mark.ngspice
def test_truncated_binary(tran: Path):
    good = tran / "rc_tran_bin.raw"
    raw = good.read_bytes()
    bad = tran / "cut_byte.raw"
    bad.write_bytes(raw[:-1])
    raises_naming(bad, "truncated")
    bad = tran / "cut_point.raw"
    bad.write_bytes(raw[:-4 * 8])  # one point of 4 real vectors
    raises_naming(bad, "truncated")
    bad = tran / "cut_header.raw"
    bad.write_bytes(raw[:raw.index(b"Binary:")])
    raises_naming(bad, "before its 'Binary:' or 'Values:' line")


@pytest.mark.ngspice
def test_truncated_ascii(tran: Path):
    # ngspice ends each ASCII point with an empty line: drop those at the end
    text = (tran / "rc_tran_ascii.raw").read_text()
    assert text.endswith("\n\n")
    lines = text.rstrip("\n").splitlines(keepends=True)
    bad = tran / "cut_value.raw"
    bad.write_text("".join(lines[:-1]))  # the last value of the last point
    raises_naming(bad, "missing values")
    bad.write_text("".join(lines[:-4]))  # the whole last point
    raises_naming(bad, "missing values")
    # a value missing in the middle, the count made up by an extra at the end
    start = next(i for i, ln in enumerate(lines) if ln.startswith(" 200\t"))
    assert lines[start + 2].startswith("\t")  # v(out) at point 200
    bad.write_text("".join(lines[:start + 2] + lines[start + 3:]) + "\t0.0\n")
    raises_naming(bad, "values missing or extra")


@pytest.mark.ngspice
def test_unknown_flag(tran: Path):
    for name in ("rc_tran_bin.raw", "rc_tran_ascii.raw"):
        raw = (tran / name).read_bytes()
        bad = tran / f"flag_{name}"
        bad.write_bytes(raw.replace(b"Flags: real\n", b"Flags: real forward\n"))
        raises_naming(bad, "unknown flag 'forward'")
    raw = (tran / "rc_tran_bin.raw").read_bytes()
    bad = tran / "noflag.raw"
    bad.write_bytes(raw.replace(b"Flags: real\n", b"Flags: unpadded\n"))
    raises_naming(bad, "exactly one of 'real' and 'complex'")


def _set_points(raw: bytes, delta: int, which: int = 0) -> bytes:
    head = b"No. Points: "
    at = -1
    for _ in range(which + 1):
        at = raw.index(head, at + 1)
    end = raw.index(b"\n", at)
    n = int(raw[at + len(head):end])
    return raw[:at + len(head)] + str(n + delta).encode() + raw[end:]


@pytest.mark.ngspice
def test_point_count_disagrees_with_data(tran: Path):
    for name in ("rc_tran_bin.raw", "rc_tran_ascii.raw"):
        raw = (tran / name).read_bytes()
        more = tran / f"more_{name}"
        more.write_bytes(_set_points(raw, +1))
        raises_naming(more, "No. Points")
        fewer = tran / f"fewer_{name}"
        fewer.write_bytes(_set_points(raw, -1))
        raises_naming(fewer, "more values than No. Points states"
                      if "ascii" in name else "fewer than the data holds")
    # binary data after the last plot that is no next plot
    bad = tran / "tail.raw"
    bad.write_bytes((tran / "rc_tran_bin.raw").read_bytes() + b"\0" * 8)
    raises_naming(bad, "not the start of a next plot")


@pytest.mark.ngspice
def test_point_count_disagrees_in_first_of_several_plots(tmp_path: Path):
    run_ngspice("raw_multi.sp", tmp_path)
    for name in ("multi_bin.raw", "multi_ascii.raw"):
        raw = (tmp_path / name).read_bytes()
        for which in (0, 1):  # the tran and the ac plot
            for delta in (+1, -1):
                bad = tmp_path / f"bad{which}{delta:+d}_{name}"
                bad.write_bytes(_set_points(raw, delta, which))
                raises_naming(bad, "No. Points")


@pytest.mark.ngspice
def test_nan_and_inf_in_data(tran: Path):
    head, data = header_and_data(tran / "rc_tran_bin.raw")
    for value, text in ((float("nan"), "nan"), (float("inf"), "inf"), (-float("inf"), "-inf")):
        point, var = 17, 2  # v(out) at point 17
        off = (point * 4 + var) * 8
        bad = tran / f"bin_{text}.raw"
        bad.write_bytes(head + data[:off] + struct.pack("<d", value) + data[off + 8:])
        err = raises_naming(bad, "non-finite value")
        assert "'v(out)' at point 17" in str(err)
    lines = (tran / "rc_tran_ascii.raw").read_text().splitlines(keepends=True)
    start = next(i for i, ln in enumerate(lines) if ln.startswith(" 17\t"))
    for text in ("nan", "-nan", "inf"):
        damaged = list(lines)
        damaged[start + 2] = f"\t{text}\n"
        bad = tran / f"ascii_{text}.raw"
        bad.write_text("".join(damaged))
        err = raises_naming(bad, "non-finite value")
        assert "'v(out)' at point 17" in str(err)


@pytest.mark.ngspice
def test_missing_vector(tran: Path):
    path = tran / "rc_tran_bin.raw"
    with pytest.raises(RawFileError) as info:
        read_plot(path, required=("time", "V(OUT)", "v(nosuch)"))
    msg = str(info.value)
    assert str(path) in msg and "'v(nosuch)'" in msg
    plot = read_plot(path)
    with pytest.raises(RawFileError) as info:
        plot["i(vdd)"]
    assert str(path) in str(info.value) and "'i(vdd)'" in str(info.value)
    assert "v(out)" in plot and "i(vdd)" not in plot


@pytest.mark.ngspice
def test_garbled_header(tran: Path):
    raw = (tran / "rc_tran_bin.raw").read_bytes()
    cases = {
        "points_word.raw": (raw.replace(b"No. Points: ", b"No. Points: many", 1),
                            "No. Points: 'many"),
        "points_float.raw": (_set_points(raw, 0).replace(b"No. Points: ", b"No. Points: 1.5", 1),
                             "is not a non-negative integer"),
        "vars_word.raw": (raw.replace(b"No. Variables: 4", b"No. Variables: four"),
                          "No. Variables: 'four'"),
        "junk_line.raw": (raw.replace(b"Plotname:", b"%% garbage\nPlotname:"),
                          "header line cannot be parsed"),
        "vars_more.raw": (raw.replace(b"No. Variables: 4", b"No. Variables: 5"),
                          "No. Variables: 5 but 4 variable line(s)"),
        "vars_fewer.raw": (raw.replace(b"No. Variables: 4", b"No. Variables: 3"),
                           "No. Variables: 3 but 4 variable line(s)"),
        "var_line.raw": (raw.replace(b"\t2\tv(out)\tvoltage\n", b"\t2\n"),
                         "variable line cannot be parsed"),
        "var_index.raw": (raw.replace(b"\t2\tv(out)", b"\t7\tv(out)"),
                          "index '7', expected 2"),
        "no_plotname.raw": (raw.replace(b"Plotname: Transient Analysis\n", b""),
                            "no Plotname: line"),
    }
    for name, (content, match) in cases.items():
        assert content != raw, name
        bad = tran / name
        bad.write_bytes(content)
        raises_naming(bad, match)


@pytest.mark.ngspice
def test_large_binary_file_reads_whole(tran: Path):
    """About 1e6 values: 250000 points x 4 vectors, built from a real header."""
    head, data = header_and_data(tran / "rc_tran_bin.raw")
    table = np.frombuffer(data, "<f8").reshape(-1, 4)
    reps = -(-250_000 // len(table))
    big = np.tile(table, (reps, 1))[:250_000].copy()
    big[:, 0] = np.arange(250_000) * 1e-12
    head = head.replace(f"No. Points: {len(table)}\n".encode(), b"No. Points: 250000\n")
    path = tran / "big.raw"
    path.write_bytes(head + big.astype("<f8").tobytes())
    plot = read_plot(path)
    assert plot.points == 250_000
    for j, name in enumerate(plot.names):
        np.testing.assert_array_equal(plot[name], big[:, j])
