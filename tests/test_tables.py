"""Device tables against a direct operating point and the plan's single-device figures."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from vantil.sizing import csa

ROOT = Path(__file__).resolve().parent.parent

# Operating points of the input device, W/L = 400/0.5 um at 50 uA, from the
# VANTIL architecture document (CSA, "Operating point and headroom")
PLAN_GM_MS = {-40: 1.08, 27: 0.86, 85: 0.76}
PLAN_VSG_V = {("tt", 27): 0.94, ("ss", -40): 1.09, ("ss", 85): 0.84,
              ("ff", -40): 1.06, ("ff", 85): 0.81}

DIRECT = """* one {w} um PMOS held at {i} uA with 0.6 V across it
.lib {lib} tt
.temp 27
Vs s 0 1.8
Vd dref 0 1.2
Id d 0 {i}u
Eg g 0 d dref 100
X1 d g s s sky130_fd_pr__pfet_01v8 W={w} L={l}
.control
set num_threads=1
op
let gm = @m.x1.msky130_fd_pr__pfet_01v8[gm]
let vsg = 1.8 - v(g)
echo "gm = $&gm"
echo "vsg = $&vsg"
.endc
.end
"""


@pytest.fixture(scope="module")
def pfet():
    return csa.load_devices(ROOT / "design" / "tables")["pfet"]


@pytest.mark.parametrize("temp", sorted(PLAN_GM_MS))
def test_gm_matches_plan(pfet, temp):
    _, gm, _ = pfet.op("tt", temp, 0.5, 400, 50)
    print(f"{temp} C: table {gm * 1e3:.3f} mS, plan {PLAN_GM_MS[temp]} mS")
    assert gm * 1e3 == pytest.approx(PLAN_GM_MS[temp], rel=0.03)


@pytest.mark.parametrize("point", sorted(PLAN_VSG_V))
def test_vsg_matches_plan(pfet, point):
    vsg, _, _ = pfet.op(*point, 0.5, 400, 50)
    print(f"{point}: table {vsg:.3f} V, plan {PLAN_VSG_V[point]} V")
    assert vsg == pytest.approx(PLAN_VSG_V[point], abs=0.015)


# The plan's device, the chosen input device and one at the shortest length
@pytest.mark.parametrize("w, l, i", [(400, 0.5, 50), (280, 0.25, 55), (360, 0.15, 55)])
def test_table_matches_direct_operating_point(pfet, tmp_path, w, l, i):
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    (tmp_path / "run.sp").write_text(DIRECT.format(lib=lib, w=w, l=l, i=i))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    direct = {name: float(value) for name, value in
              re.findall(r"^(gm|vsg) = ([-0-9.eE+]+)$", result.stdout, re.M)}
    assert set(direct) == {"gm", "vsg"}, result.stdout
    vsg, gm, _ = pfet.op("tt", 27, l, w, i)
    print(f"W/L = {w}/{l} um at {i} uA: direct {direct['gm'] * 1e3:.3f} mS at {direct['vsg']:.3f} V, "
          f"table {gm * 1e3:.3f} mS at {vsg:.3f} V")
    assert gm == pytest.approx(direct["gm"], rel=0.05)
    assert vsg == pytest.approx(direct["vsg"], abs=0.02)
