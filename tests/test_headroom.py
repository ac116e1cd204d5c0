import shutil

import pytest

from conftest import CASES, run_ngspice, run_post, run_post_values
from duflna import measure, ratings
from duflna.measure import MeasureError

ROLES = ["n_diode=ngate:ngate,vss", "n_wide=ngate:pgate,source", "p_diode=pgate:pgate,vdd",
         "p_mirror=pgate:ngate,vdd", "p_bias=pgate:ibias,vdd", "cas_diode=pcas:pcas,vdd",
         "cas_source=pcas:vcas,vdd", "cas_sink=ngate:pcas,vss"]
SHOW = CASES / "show_bias.txt"
# xcas_source, on the other pmos model, has the least room in show_bias.sp, and xcas_diode the next
LEAST_MV = 1e3 * (0.205707 - 0.0897309)
NEXT_MV = 1e3 * (0.254005 - 0.0897309)


def headroom(folder, *roles):
    return run_post(folder, "headroom", "--under", "xdut.xbias", *(roles or ROLES))


def case_folder(folder, show=None, log="op_clean.log"):
    (folder / "headroom.txt").write_text(SHOW.read_text() if show is None else show)
    shutil.copy(CASES / "show_bias.sp", folder / "run.sp")
    shutil.copy(CASES / log, folder / "run.log")
    return folder


def bias_instances():
    subcircuits, top = ratings.parse((CASES / "show_bias.sp").read_text())
    return ratings.subcircuit_at(subcircuits, top, "xdut.xbias")


def test_each_role_is_found_by_its_nets():
    master, instances = bias_instances()
    assert master == "bias"
    found = ratings.instances_by_role(instances, ROLES)
    assert list(found) == [role.split("=")[0] for role in ROLES]
    # both units, the second drawn the other way round, and neither the dummy nor the core's xn_diode
    assert found["n_wide"] == [("xn_wide", False), ("xn_wide_unit", True)]
    assert found["n_diode"] == [("xn_diode", False)]
    assert all(instance != "xdummy" for units in found.values() for instance, _ in units)
    picked = measure.pick_devices(measure.read_show(str(SHOW)), "xdut.xbias", ["xcas_source", "xn_diode"])
    assert picked["xcas_source"]["model"] == "pch"
    # the core holds an xn_diode too
    assert picked["xn_diode"]["vds"] == 0.354266


def test_device_of_another_model_is_judged(tmp_path):
    code, figures = headroom(case_folder(tmp_path))
    assert code == 0
    assert figures["vdsat_margin_mv"] == pytest.approx(LEAST_MV, abs=1e-3)
    assert figures["vdsat_margin_mv"] < NEXT_MV - 40


def test_reversed_unit_is_read_forward():
    devices = measure.read_show(str(SHOW))
    forward = measure.saturation_margin(devices["m.xdut.xbias.xn_wide.msky130_fd_pr__nfet_01v8"])
    reversed_unit = measure.saturation_margin(devices["m.xdut.xbias.xn_wide_unit.msky130_fd_pr__nfet_01v8"], True)
    assert reversed_unit == pytest.approx(forward)
    assert forward > 1.0


def test_missing_device_fails(tmp_path):
    blocks = SHOW.read_text().split("m.xdut.")
    show = "m.xdut.".join(block for block in blocks if not block.startswith("xbias.xcas_source."))
    assert "xcas_source" not in show
    assert headroom(case_folder(tmp_path, show))[0] == 1
    with pytest.raises(measure.MeasureError, match="xcas_source"):
        measure.pick_devices(measure.read_show(str(tmp_path / "headroom.txt")), "xdut.xbias", ["xcas_source"])
    # a role that no transistor fills, a malformed role and a path with no such instance
    assert headroom(case_folder(tmp_path), *ROLES, "header=slp:rail,vdd")[0] == 1
    assert headroom(case_folder(tmp_path), *ROLES, "header=slp")[0] == 1
    assert run_post(case_folder(tmp_path), "headroom", "--under", "xdut.xrail", *ROLES)[0] == 1
    with pytest.raises(MeasureError):
        ratings.parse_role("n_diode=ngate:ngate")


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
    # a unit drawn the other way round, working forward and reversed
    assert measure.saturation_margin({"vds": -0.5, "vdsat": 0.2}, True) == pytest.approx(0.3)
    assert measure.saturation_margin({"vds": 0.5, "vdsat": 0.2}, True) == pytest.approx(-0.7)
    with pytest.raises(measure.MeasureError):
        measure.saturation_margin({"vds": 0.5, "vdsat": None})
    with pytest.raises(measure.MeasureError):
        measure.saturation_margin({"vds": 0.5})


def test_missing_or_garbled_show_fails(tmp_path):
    shutil.copy(CASES / "op_clean.log", tmp_path / "run.log")
    assert headroom(tmp_path)[0] == 1
    text = SHOW.read_text()
    for garbled in (text.replace("0.205707", "0.21,2654"), text.replace("0.205707", "?????????"),
                    text.replace("        vds              0.205707\n", ""), "", "vds 0.2\n" + text):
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


def ramp_show(leg_amps, diode_amps):
    return (f"m.xdut.xbias.xcas_sink.msky130_fd_pr__nfet_01v8:\n         id {leg_amps}\n"
            f"m.xdut.xbias.xn_diode.msky130_fd_pr__nfet_01v8:\n         id {diode_amps}\n"
            f"m.xdut.xcore.xn_diode.msky130_fd_pr__nfet_01v8:\n         id 1e-3\n")


def startup(folder, *ramps):
    return run_post(folder, "startup", "--under", "xdut.xbias", "--leg", "leg=ngate:pcas,vss",
                    "--reference", "diode=ngate:ngate,vss", *[word for ramp in ramps for word in ("--ramp", ramp)],
                    *ROLES)


def test_leg_share_after_each_ramp(tmp_path):
    folder = case_folder(tmp_path)
    (folder / "fast.txt").write_text(ramp_show(2e-7, 2e-5))
    # a leg unit drawn the other way round reports a negative current
    (folder / "slow.txt").write_text(ramp_show(-5e-8, 2.5e-5))
    code, figures = run_post_values(folder, "startup", "--under", "xdut.xbias", "--leg", "leg=ngate:pcas,vss",
                                    "--reference", "diode=ngate:ngate,vss", "--ramp", "fast.txt",
                                    "--ramp", "slow.txt", *ROLES)
    assert code == 0
    assert figures["leg_pct"] == pytest.approx([1.0, 0.2])
    assert figures["vdsat_margin_mv"] == pytest.approx([LEAST_MV], abs=1e-3)


def test_leg_share_fails_without_its_currents(tmp_path):
    folder = case_folder(tmp_path)
    (folder / "fast.txt").write_text(ramp_show(2e-7, 0.0))
    assert startup(folder, "fast.txt")[0] == 1
    (folder / "fast.txt").write_text(ramp_show(2e-7, 2e-5).replace("id 2e-07", "id ?????"))
    assert startup(folder, "fast.txt")[0] == 1
    assert startup(folder, "missing.txt")[0] == 1
