"""Writes runs/operating_points.txt: the cascode's bias at every corner, at VDD - 25 mV.

Device values such as vdsat need the schematic, because extraction renumbers the fingers, so
this run simulates lna_core and lna_bias from their schematics.
"""
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
from single_bench import simulate  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
THIN = "msky130_fd_pr__nfet_01v8"
THICK = "msky130_fd_pr__nfet_g5v0d10v5"
VALUES = {
    "id_ma": "1e3 * i(vmeter_rf)",
    "vcas": "v(xdut.xdie.vcas)",
    "m1_vds": f"@m.xdut.xdie.xcore.xm1.{THIN}[vds]",
    "m1_vdsat": f"@m.xdut.xdie.xcore.xm1.{THIN}[vdsat]",
    "m2_vgs": f"@m.xdut.xdie.xcore.xm2.{THICK}[vgs]",
    "m2_vds": f"@m.xdut.xdie.xcore.xm2.{THICK}[vds]",
    "m2_vdsat": f"@m.xdut.xdie.xcore.xm2.{THICK}[vdsat]",
    "mb_vds": f"@m.xdut.xdie.xcore.xmb.{THIN}[vds]",
    "stack": "v(xdut.xdie.xbias.stack)",
}


def deck():
    lines = [f"let {name} = {expression}" for name, expression in VALUES.items()]
    lines += [f'echo "{name} = $&{name}"' for name in VALUES]
    return """duflna cascode bias at vdd - 25 mV
.include spice/duflna.spice
.include spice/lna_die.spice
.include spice/lna_die.spice
.include spice/lna_coils.spice
.include bench/package.spice
.include bench/board.spice

vsupply supply 0 {vdd - 0.025}
vdrive drive 0 0
rsource in 0 50
rload out 0 50

.control
op
""" + "\n".join(lines) + "\n.endc\n.end\n"


def run(corner):
    folder = simulate(f"bias_{corner}", deck(), corner, schematic=True)
    text = (folder / "run.log").read_text()
    values = {}
    for name in VALUES:
        match = re.search(rf"^{name} = (\S+)", text, re.M)
        if not match:
            raise SystemExit(f"runs/operating_points.py: no {name} at {corner}")
        values[name] = float(match.group(1))
    return corner, values


def main():
    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(run, CORNERS))
    lines = [
        "Command: .venv/bin/python runs/operating_points.py (signoff sim --schematic, one corner a run)",
        "Source: lna_core and lna_bias schematic, VDD 25 mV below each corner's supply.",
        "",
        "| corner | M1 mA | vcas V | stack V | M1 Vds V | M1 Vdsat V | M2 Vgs V | M2 Vds V | M2 Vdsat V | MB Vds V |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, v in results:
        lines.append(f"| {corner} | {v['id_ma']:.2f} | {v['vcas']:.3f} | {v['stack']:.3f} | {v['m1_vds']:.3f} | "
                     f"{v['m1_vdsat']:.3f} | {v['m2_vgs']:.3f} | {v['m2_vds']:.3f} | {v['m2_vdsat']:.3f} | "
                     f"{v['mb_vds']:.3f} |")
    (ROOT / "runs" / "operating_points.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
