import shutil

import numpy as np
import pytest

from conftest import CASES, run_ngspice, run_post, write_s2p
from duflna import measure
from duflna.raw import RawError, read_plot, read_raw

RAW_DECK = """rc low-pass written as raw files
vin in 0 dc 0 sin(0 1 1e9) ac 1
r1 in out 50
c1 out 0 1p
.control
set num_threads=1
tran 20p 2n
write tran_binary.raw v(out) v(in)
ac lin 5 1e9 3e9
write ac_binary.raw v(out)
set filetype=ascii
write ac_ascii.raw v(out)
setplot tran1
write tran_ascii.raw v(out) v(in)
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    run_ngspice(RAW_DECK, folder)
    return folder


def test_binary_and_ascii_agree(raw_folder):
    for analysis in ("tran", "ac"):
        binary = read_plot(str(raw_folder / f"{analysis}_binary.raw"))
        ascii = read_plot(str(raw_folder / f"{analysis}_ascii.raw"))
        assert binary.scale == ascii.scale
        assert binary.complex == ascii.complex == (analysis == "ac")
        assert np.allclose(binary[binary.scale], ascii[ascii.scale], rtol=1e-12)
        assert np.allclose(binary["v(out)"], ascii["V(OUT)"], rtol=1e-9, atol=1e-15)


def test_ac_values(raw_folder):
    plot = read_plot(str(raw_folder / "ac_binary.raw"))
    expected = 1 / (1 + 2j * np.pi * plot["frequency"] * 50e-12)
    assert plot["v(out)"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw", "ac_binary.raw", "ac_ascii.raw"])
@pytest.mark.parametrize("cut", [0.7, 0.1, 3])
def test_truncated_raw_fails(raw_folder, tmp_path, name, cut):
    # cut a share of the file, or a few bytes from inside its last value
    data = (raw_folder / name).read_bytes()
    size = int(len(data) * cut) if cut < 1 else cut
    (tmp_path / name).write_bytes(data[:-size])
    with pytest.raises(RawError):
        read_raw(str(tmp_path / name))


def test_garbled_raw_fails(raw_folder, tmp_path):
    text = (raw_folder / "tran_ascii.raw").read_text()
    lines = text.splitlines(keepends=True)
    value = lines.index("Values:\n") + 5
    lines[value] = lines[value].replace(".", ",", 1)
    (tmp_path / "garbled.raw").write_text("".join(lines))
    with pytest.raises(RawError):
        read_raw(str(tmp_path / "garbled.raw"))
    data = (raw_folder / "tran_binary.raw").read_bytes()
    (tmp_path / "tail.raw").write_bytes(data + b"\x00" * 24)
    with pytest.raises(RawError):
        read_raw(str(tmp_path / "tail.raw"))


def test_missing_vector_fails(raw_folder):
    with pytest.raises(RawError):
        read_plot(str(raw_folder / "tran_binary.raw"))["v(rfout)"]


def test_missing_files_fail(tmp_path):
    with pytest.raises(RawError):
        read_raw(str(tmp_path / "none.raw"))
    with pytest.raises(measure.MeasureError):
        measure.read_touchstone(str(tmp_path / "none.s2p"))
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.txt"))
    for mode in ("sp", "sp_wide", "noise", "supply"):
        assert run_post(tmp_path, mode)[0] == 1
    assert run_post(tmp_path, "function", "--freq", 2.4e9, "--tone", "0:1e-8:-30")[0] == 1


def test_garbled_touchstone_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_touchstone(str(CASES / "garbled.s2p"))


@pytest.mark.parametrize("edit", [("# Hz S RI R 50\n", ""), ("7.346358e-01", "nan"),
                                  ("2.000000e+09", "1.000000e+09"), ("# Hz S RI R 50", "# Hz Y RI")])
def test_quietly_readable_touchstone_fails(tmp_path, edit):
    # each of these edits still loads in scikit-rf
    text = (CASES / "garbled.s2p").read_text()
    text = text.replace("7.346358e-01  -2.692612e-01  \n", "7.346358e-01  -2.692612e-01  0 0\n")
    measure.read_touchstone(str(_write(tmp_path / "good.s2p", text)))
    with pytest.raises(measure.MeasureError):
        measure.read_touchstone(str(_write(tmp_path / "bad.s2p", text.replace(*edit))))


def _write(path, text):
    path.write_text(text)
    return path


def test_post_needs_signoff_dir(monkeypatch):
    from duflna import post
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["sp"]) == 1


FALLBACKS = ["op_gmin", "op_source", "op_tranop", "op_fail"]


@pytest.mark.parametrize("case", FALLBACKS + ["op_clean"])
def test_operating_point_log(tmp_path, case):
    frequencies = np.linspace(2.3e9, 2.5e9, 201)
    s = np.tile(np.array([[0.1, 0.03], [5.0, 0.1]], complex), (201, 1, 1))
    write_s2p(tmp_path / "sp.s2p", frequencies, s)
    shutil.copy(CASES / f"{case}.log", tmp_path / "run.log")
    code, figures = run_post(tmp_path, "sp")
    if case == "op_clean":
        assert code == 0 and figures["s21_db"] == pytest.approx(20 * np.log10(5))
    else:
        assert code == 1 and not figures


@pytest.mark.parametrize("case", FALLBACKS + ["op_clean"])
def test_operating_point_log_matches_ngspice(tmp_path, case):
    deck = (CASES / f"{case}.sp").read_text()
    try:
        log = run_ngspice(deck, tmp_path, case)
    except RuntimeError as error:
        assert case == "op_fail"
        log = str(error)
    committed = measure.op_fallbacks(str(CASES / f"{case}.log"))
    fresh = [line.strip() for line in log.splitlines() if measure.OP_FALLBACK.search(line)]
    assert fresh == committed
    assert bool(committed) == (case != "op_clean")
