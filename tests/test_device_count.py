import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import netlist  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BUDGET = 2000           # MOS devices in crest_adc, the whole-converter run's CPU budget
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def test_converter_fits_its_device_budget():
    # the drawn stage 1 (for LVS) has the same devices as the simulated one
    simulated = [path for path in sorted((ROOT / "spice").glob("*.spice")) if not path.stem.endswith("_drawn")]
    cells = netlist.read([STDCELLS] + simulated)
    count = netlist.mos_count(cells, "crest_adc")
    print(f"crest_adc holds {count} MOS devices")
    assert 0 < count <= BUDGET


# COUNTER

def test_count_follows_hierarchy_and_continuations(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("""* two levels
.subckt leaf A B
XM1 A B 0 0 sg13_lv_nmos w=1u l=0.13u   $ a comment with = signs and a name
XM2 A B
+ 0 0 sg13_lv_pmos w=2u l=0.13u ng=4
C1 A 0 1f
.ends leaf
.subckt top A B
X1 A B leaf
X2 A B leaf scale=2
XM3 A B 0 0 sg13_lv_nmos w=1u l=0.13u
.ends top
""")
    cells = netlist.read([path])
    assert netlist.mos_count(cells, "leaf") == 2
    assert netlist.mos_count(cells, "top") == 5


def test_count_refuses_unknown_cell_and_missing_file(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt top A\nX1 A missing\n.ends top\n")
    cells = netlist.read([path])
    with pytest.raises(netlist.NetlistError):
        netlist.mos_count(cells, "top")
    with pytest.raises(netlist.NetlistError):
        netlist.mos_count(cells, "absent")
    with pytest.raises(netlist.NetlistError):
        netlist.read([tmp_path / "absent.spice"])
