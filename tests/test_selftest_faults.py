import difflib
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
import netlist_faults  # noqa: E402

CASES = Path(__file__).parent / "cases"
NETLIST = "fault_netlist.spice"


def faults(path):
    return {fault["name"]: fault for fault in netlist_faults.load(path)}


def applied(fault, root):
    written = {}

    def read(path):
        return (root / path).read_text() if (root / path).is_file() else None

    netlist_faults.apply(fault, read, written.__setitem__)
    return written


def changes(before, after):
    # lines removed and lines added, in order
    removed, added = [], []
    for line in difflib.ndiff(before.splitlines(), after.splitlines()):
        if line.startswith("- "):
            removed.append(line[2:])
        elif line.startswith("+ "):
            added.append(line[2:])
    return removed, added


CASES_EXPECTED = {
    "m1_open": (["xm1 mid gate src vss sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=100 ad=57.75 as=59.78 pd=383 "
                 "ps=398.16 $ input device"],
                ["xm1 mid_open_xm1 gate src vss sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=100 ad=57.75 as=59.78 "
                 "pd=383 ps=398.16 $ input device",
                 "xrfault_xm1 mid_open_xm1 mid sky130_fd_pr__res_generic_po w=1 l=2.07469e+07"]),
    "m2_short": ([], ["xrfault_xm2 drain mid sky130_fd_pr__res_generic_po w=48.2 l=1"]),
    "ld_open": (["xld vddrf drain vss lna_coil_winding l=4.6n cs=50f q={coil_q}"],
                ["xld vddrf drain_open_xld vss lna_coil_winding l=4.6n cs=50f q={coil_q}",
                 "rfault_xld drain_open_xld drain 1e+09"]),
    "src_set": (["lsrc 0 src {1.15*lmm}"], ["lsrc 0 src {2.3*lmm}"]),
    "m1_half": (["xm1 mid gate src vss sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=100 ad=57.75 as=59.78 pd=383 "
                 "ps=398.16 $ input device"],
                ["xm1 mid gate src vss sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=50 ad=57.75 as=59.78 pd=383 "
                 "ps=398.16 $ input device"]),
    "cdec_double": (["xcdec1 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
                     "xcdec2 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=30 l=30"],
                    ["xcdec1 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=42.4263 l=42.4263",
                     "xcdec2 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=42.4263 l=42.4263"]),
    "ld_q_half": (["xld vddrf drain vss lna_coil_winding l=4.6n cs=50f q={coil_q}"],
                  ["xld vddrf drain vss lna_coil_winding l=4.6n cs=50f q={(coil_q)*0.5}"]),
    "src_double": (["lsrc 0 src {1.15*lmm}"], ["lsrc 0 src {(1.15*lmm)*2}"]),
    "rsense_half": (["rsense vddrf tank 5"], ["rsense vddrf tank 2.5"]),
    "cb_open_by_nodes": (["xcb gin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30"],
                         ["xcb gin gate_open_xcb sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
                          "xrfault_xcb gate_open_xcb gate sky130_fd_pr__res_generic_po w=1 l=2.07469e+07"]),
}


@pytest.mark.parametrize("name", sorted(CASES_EXPECTED))
def test_edit_changes_only_its_line(name):
    fault = faults(CASES / "fault_list.toml")[name]
    before = (CASES / NETLIST).read_text()
    written = applied(fault, CASES)
    assert list(written) == [NETLIST]
    assert changes(before, written[NETLIST]) == CASES_EXPECTED[name]


def test_added_lines_follow_their_element():
    written = applied(faults(CASES / "fault_list.toml")["m2_short"], CASES)[NETLIST].splitlines()
    index = next(index for index, line in enumerate(written) if line.startswith("xm2 "))
    assert written[index + 1] == "xrfault_xm2 drain mid sky130_fd_pr__res_generic_po w=48.2 l=1"


@pytest.mark.parametrize("name, words", [
    ("unknown_element", "0 of xm3"),
    ("missing_file", "does not exist"),
    ("wrong_terminal", "no terminal on drain"),
    ("odd_fingers", "not a whole number"),
    ("bank_miscounted", "2 of xcdec*, expected 3"),
])
def test_bad_fault_is_an_error(name, words):
    with pytest.raises(netlist_faults.FaultError, match=words.replace("*", r"\*")):
        applied(faults(CASES / "fault_list.toml")[name], CASES)


def test_fault_without_an_action_is_refused(tmp_path):
    path = tmp_path / "list.toml"
    path.write_text('[[fault]]\nname = "a"\nkind = "parametric"\nabout = "x"\n'
                    'edit = [{file = "f.spice", element = "xm1"}]\n')
    with pytest.raises(netlist_faults.FaultError, match="one of"):
        netlist_faults.load(path)


def test_campaign_faults_touch_only_their_elements():
    for fault in netlist_faults.load(ROOT / "runs" / "selftest_faults.toml"):
        written = applied(fault, ROOT)
        names = {edit.get("element", "").rstrip("*?").lower() for edit in fault["edit"]}
        for path, text in written.items():
            removed, added = changes((ROOT / path).read_text(), text)
            assert len(added) >= len(removed) and added, fault["name"]
            for line in removed + added:
                name = line.split()[0].lower().removeprefix("xrfault_").removeprefix("rfault_")
                assert any(name.startswith(prefix) for prefix in names), (fault["name"], line)
