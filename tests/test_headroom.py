import shutil

import pytest

from conftest import CASES, run_ngspice, run_post
from duflna import measure

BIAS = ["xn_diode", "xn_wide", "xp_diode", "xp_mirror", "xp_bias", "xcas_diode", "xcas_source", "xcas_sink"]
SHOW = CASES / "show_bias.txt"
# xcas_source, on the other pmos model, has the least room in show_bias.sp, and xcas_diode the next
LEAST_MV = 1e3 * (0.212654 - 0.0915731)
NEXT_MV = 1e3 * (0.256728 - 0.0915731)


def headroom(folder, *instances):
    return run_post(folder, "headroom", "--under", "xdut.xbias", *(instances or BIAS))


def case_folder(folder, show=None, log="op_clean.log"):
    (folder / "headroom.txt").write_text(SHOW.read_text() if show is None else show)
    shutil.copy(CASES / log, folder / "run.log")
    return folder


def test_each_device_is_found_by_its_instance():
    picked = measure.pick_devices(measure.read_show(str(SHOW)), "xdut.xbias", BIAS)
    assert list(picked) == BIAS
    assert picked["xcas_source"]["model"] == "pch"
    assert picked["xcas_source"]["vds"] == 0.212654
    # the core holds an xn_diode too
    assert picked["xn_diode"]["vds"] == 0.358933


def test_device_of_another_model_is_judged(tmp_path):
    code, figures = headroom(case_folder(tmp_path))
    assert code == 0
    assert figures["vdsat_margin_mv"] == pytest.approx(LEAST_MV, abs=1e-3)
    assert figures["vdsat_margin_mv"] < NEXT_MV - 40


def test_missing_device_fails(tmp_path):
    blocks = SHOW.read_text().split("m.xdut.")
    show = "m.xdut.".join(block for block in blocks if not block.startswith("xbias.xcas_source."))
    assert "xcas_source" not in show
    assert headroom(case_folder(tmp_path, show))[0] == 1
    with pytest.raises(measure.MeasureError, match="xcas_source"):
        measure.pick_devices(measure.read_show(str(tmp_path / "headroom.txt")), "xdut.xbias", BIAS)
    assert headroom(case_folder(tmp_path), *BIAS, "xheader")[0] == 1


def test_device_inside_another_level_is_not_taken():
    devices = {"m.xdut.xbias.xp_bias.xunit.msky130_fd_pr__pfet_01v8": {"vds": 1.0, "vdsat": 0.2}}
    with pytest.raises(measure.MeasureError):
        measure.pick_devices(devices, "xdut.xbias", ["xp_bias"])


def test_two_devices_in_one_instance_fail():
    devices = {"m.xdut.xbias.xp_bias.mone": {"vds": 1.0, "vdsat": 0.2},
               "m.xdut.xbias.xp_bias.mtwo": {"vds": 0.5, "vdsat": 0.2}}
    with pytest.raises(measure.MeasureError):
        measure.pick_devices(devices, "xdut.xbias", ["xp_bias"])


def test_margin_sign():
    assert measure.saturation_margin({"vds": 0.5, "vdsat": 0.2}) == pytest.approx(0.3)
    # a device with drain and source swapped
    assert measure.saturation_margin({"vds": -0.5, "vdsat": 0.2}) == pytest.approx(-0.7)
    with pytest.raises(measure.MeasureError):
        measure.saturation_margin({"vds": 0.5, "vdsat": None})
    with pytest.raises(measure.MeasureError):
        measure.saturation_margin({"vds": 0.5})


def test_missing_or_garbled_show_fails(tmp_path):
    shutil.copy(CASES / "op_clean.log", tmp_path / "run.log")
    assert headroom(tmp_path)[0] == 1
    text = SHOW.read_text()
    for garbled in (text.replace("0.212654", "0.21,2654"), text.replace("0.212654", "?????????"),
                    text.replace("        vds              0.212654\n", ""), "", "vds 0.2\n" + text):
        assert headroom(case_folder(tmp_path, garbled))[0] == 1


def test_operating_point_fallback_fails(tmp_path):
    assert headroom(case_folder(tmp_path, log="op_gmin.log"))[0] == 1


def test_show_case_matches_ngspice(tmp_path):
    run_ngspice((CASES / "show_bias.sp").read_text(), tmp_path, "show_bias")
    fresh = measure.read_show(str(tmp_path / "show_bias.txt"))
    committed = measure.read_show(str(SHOW))
    assert fresh.keys() == committed.keys()
    for name, parameters in committed.items():
        for parameter in ("vds", "vdsat"):
            assert fresh[name][parameter] == pytest.approx(parameters[parameter], rel=1e-4)
