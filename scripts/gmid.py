#!/usr/bin/env python3
"""gm/ID tables of sg13_lv devices"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0]
FINGER_UM = 2.0
FINGERS = 4
GATE_STEP = 0.02
GATE_VOLTS = [round(0.2 + GATE_STEP * step, 3) for step in range(51)]


def deck(kind, length_um, vds, corner, temp):
    """A VGS loop at a fixed VDS: operating point, then a 1 GHz AC for the capacitances."""
    device = f"sg13_lv_{kind}"
    sign = 1 if kind == "nmos" else -1
    instance = f"@n.xm1.n{device}"
    width = FINGER_UM * FINGERS
    # junctions as the kit draws an even finger count
    drain_area = FINGER_UM * 0.38 / 2 * FINGERS
    source_area = FINGER_UM * (2 * 0.34 + 0.38)
    drain_perimeter = (FINGER_UM + 0.38) * FINGERS
    source_perimeter = 2 * (FINGER_UM * 3 + 2 * 0.34 + 0.38)
    return f"""gm/ID sweep {device} l={length_um}u
.lib {KIT}/models/cornerMOSlv.lib mos_{corner}
.temp {temp}
Vd d 0 {sign * vds}
Vg g 0 0 ac 1
XM1 d g 0 0 {device} w={width}u l={length_um}u ng={FINGERS} ad={drain_area}p as={source_area}p pd={drain_perimeter}u ps={source_perimeter}u
.control
set num_threads=1
let step = 0
while step < {len(GATE_VOLTS)}
  let volts = {sign} * ({GATE_VOLTS[0]} + {GATE_STEP} * step)
  alter Vg dc = $&volts
  op
  let current = {instance}[ids]
  let transconductance = {instance}[gm]
  let conductance = {instance}[gds]
  let threshold = {instance}[vth]
  ac lin 1 1e9 1e9
  let cgg = -imag(i(Vg)) / (2 * pi * 1e9)
  let cgd = {sign} * imag(i(Vd)) / (2 * pi * 1e9)
  echo "row $&volts $&op1.current $&op1.transconductance $&op1.conductance $&cgg $&cgd $&op1.threshold"
  destroy all
  let step = step + 1
end
.endc
.end
"""


def sweep(kind, length_um, vds, corner, temp):
    """Run one sweep and return its rows, per um of width."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(
            "set ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in sorted((KIT / "osdi").glob("*.osdi"))))
        Path(folder, "sweep.sp").write_text(deck(kind, length_um, vds, corner, temp))
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    lines = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("row ")]
    if done.returncode != 0 or len(lines) != len(GATE_VOLTS):
        sys.exit(f"gmid: ngspice failed for {kind} l={length_um}u:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    width = FINGER_UM * FINGERS
    rows = []
    for words in lines:
        vgs, ids, gm, gds, cgg, cgd, vth = (abs(float(word)) for word in words)
        if ids < 1e-10:
            continue
        rows.append({
            "vgs": vgs,
            "vds": vds,
            "id_ua_per_um": ids / width * 1e6,
            "gm_over_id": gm / ids,
            "gm_over_gds": gm / max(gds, 1e-15),
            "cgg_ff_per_um": cgg / width * 1e15,
            "cgd_ff_per_um": cgd / width * 1e15,
            "ft_ghz": gm / (2 * np.pi * cgg) / 1e9,
            "vth": vth,
        })
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    for kind in ("nmos", "pmos"):
        for length_um in LENGTHS_UM:
            rows = []
            for vds in (0.3, 0.6):
                rows += sweep(kind, length_um, vds, options.corner, options.temp)
            path = out / f"{kind}_l{length_um:g}u_{options.corner}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)

            # report gm/ID 8, 12 and 16 at vds 0.6 as progress
            half = [row for row in rows if row["vds"] == 0.6]
            summary = []
            for target in (16, 12, 8):
                row = min(half, key=lambda row: abs(row["gm_over_id"] - target))
                summary.append(f"gm/ID {target}: {row['id_ua_per_um']:.2f} uA/um, fT {row['ft_ghz']:.1f} GHz, "
                               f"Cgg {row['cgg_ff_per_um']:.2f} fF/um, vgs {row['vgs']:.2f} V")
            print(f"gmid: {path.name}: " + "; ".join(summary), flush=True)


if __name__ == "__main__":
    main()
