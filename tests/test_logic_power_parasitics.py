import os
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
sys.path.insert(0, str(HERE))
import logic_power  # noqa: E402
from logic_stimulus import write_stimulus  # noqa: E402

CASES = HERE / "cases"
STDCELL = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / logic_power.STDCELL


def power_with_spef(folder, spef):
    vcd = folder / "relaxed.vcd"
    write_stimulus(vcd, nd=12)
    return logic_power.logic_power_uw(vcd, logic_power.DEFAULT_NETLIST,
                                      STDCELL / "lib" / logic_power.LIBERTY_NAME,
                                      STDCELL / "verilog", folder, spef=spef)


def test_missing_spef_fails(tmp_path):
    with pytest.raises(logic_power.PowerError, match="SPEF .* not found"):
        power_with_spef(tmp_path, tmp_path / "6_final.spef")


def test_garbled_spef_fails(tmp_path):
    assert logic_power.DEFAULT_NETLIST.exists(), "the synthesised netlist is not built"
    with pytest.raises(logic_power.PowerError, match="OpenSTA"):
        power_with_spef(tmp_path, CASES / "logic_garbled.spef")
