import math

import pytest

from conftest import run_ngspice, run_post

# half-power pad, 50 ohm both sides
SERIES = 50 * (math.sqrt(2) - 1) / (math.sqrt(2) + 1)
SHUNT = 100 * math.sqrt(2)
LOSS_DB = 10 * math.log10(2)


def pad_deck(celsius, pad_at_290, source_hold):
    hold = f" dtemp={{16.85 - {celsius}}}"
    pad = hold if pad_at_290 else ""
    source = hold if source_hold == "literal" else ""

    # the alter form reads the temperature back, since a signoff deck gets only .temp
    alter = "op\nlet hold = 16.85 - @rs[temp]\nalter rs dtemp = hold" if source_hold == "alter" else ""
    return f"""half-power pad through the noise bench arrangement
.temp {celsius}
vin src 0 dc 0 ac 1
rs src in 50{source}
r1 in mid {SERIES:.9g}{pad}
r2 mid 0 {SHUNT:.9g}{pad}
r3 mid out {SERIES:.9g}{pad}
rload out 0 50 noisy=0
.control
set num_threads=1
{alter}
noise v(out) vin lin 3 2.39e9 2.41e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("source_hold", ["literal", "alter"])
@pytest.mark.parametrize("celsius", [27, 85, -40])
def test_pad_at_290_reads_its_loss(tmp_path, celsius, source_hold):
    run_ngspice(pad_deck(celsius, True, source_hold), tmp_path)
    code, figures = run_post(tmp_path, "noise")
    assert code == 0
    assert figures["nf_db"] == pytest.approx(LOSS_DB, abs=0.05)


@pytest.mark.parametrize("source_hold", ["literal", "alter"])
@pytest.mark.parametrize("celsius", [27, 85, -40])
def test_hot_pad_with_source_at_290(tmp_path, celsius, source_hold):
    # only the source is held at 290 K, so the pad adds (L - 1) T / T0
    run_ngspice(pad_deck(celsius, False, source_hold), tmp_path)
    code, figures = run_post(tmp_path, "noise")
    expected = 10 * math.log10(1 + (2 - 1) * (celsius + 273.15) / 290)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(expected, abs=0.01)


def test_noise_needs_the_centre_point(tmp_path):
    (tmp_path / "run.log").write_text("")
    (tmp_path / "noise.txt").write_text(" 2.39e9 1.2e-9\n 2.41e9 1.2e-9\n")
    assert run_post(tmp_path, "noise")[0] == 1


@pytest.mark.parametrize("text", ["", " 2.4e9\n", " 2.4e9 1e-9 5\n", " 2.4e9 nan\n", " 2.4e9 0\n",
                                  " 2.4e9 abc\n"])
def test_garbled_noise_file_fails(tmp_path, text):
    (tmp_path / "run.log").write_text("")
    (tmp_path / "noise.txt").write_text(text)
    assert run_post(tmp_path, "noise")[0] == 1
