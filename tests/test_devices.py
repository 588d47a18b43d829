import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from devices import conditioner_device, schematic_nets  # noqa: E402

HEADER = ".subckt conditioner vdda vss vip vin xp xn xfbp xfbn outp outn vcm ib_p ib_n en enb oen oenb t0 t1 t2 t3 wd wdb\n"


def extracted(tmp_path, lines):
    path = tmp_path / "cells.spice"
    path.write_text(HEADER + "\n".join(lines) + "\n.ends conditioner\n")
    return path


def test_schematic_nets_follow_the_ports():
    model, nets = schematic_nets("xota_p.xmn")
    assert model == "sg13_hv_nmos"
    assert nets == ("xota_p_sn", "gn_p", "vss")
    model, nets = schematic_nets("xota_n.xmp")
    assert model == "sg13_hv_pmos"
    assert nets == ("xn", "gp_n", "vdda")


def test_extracted_device_found_by_nets_either_way_round(tmp_path):
    path = extracted(tmp_path, [
        "X10 sr_p gn_p vss vss sg13_hv_nmos l=1u w=10u m=10",
        "X57 vss gn_p xota_p_sn vss sg13_hv_nmos l=1u w=10u m=5",
        "X58 xota_n_sn gn_n vss vss sg13_hv_nmos l=1u w=10u m=5",
    ])
    assert conditioner_device("xota_p.xmn", path) == ("xdut.xcond.x57", "sg13_hv_nmos")
    assert conditioner_device("xota_n.xmn", path) == ("xdut.xcond.x58", "sg13_hv_nmos")


def test_continued_lines_are_read(tmp_path):
    path = extracted(tmp_path, ["X21 xp gp_p vdda vdda", "+ sg13_hv_pmos l=1u w=17.9u m=12"])
    assert conditioner_device("xota_p.xmp", path) == ("xdut.xcond.x21", "sg13_hv_pmos")


def test_schematic_netlist_keeps_the_hierarchy(tmp_path):
    path = extracted(tmp_path, ["xota_p vdda vss pp xfbp xp gn_p gp_p ib_p en enb conditioner_ota"])
    assert conditioner_device("xota_p.xmnc", path) == ("xdut.xcond.xota_p.xmnc", "sg13_hv_nmos")


def test_missing_or_ambiguous_device_fails(tmp_path):
    path = extracted(tmp_path, ["X1 xp gp_p vdda vdda sg13_hv_pmos l=1u w=10u"])
    with pytest.raises(SystemExit):
        conditioner_device("xota_p.xmn", path)
    path = extracted(tmp_path, ["X1 xota_p_sn gn_p vss vss sg13_hv_nmos w=1u", "X2 vss gn_p xota_p_sn vss sg13_hv_nmos w=1u"])
    with pytest.raises(SystemExit):
        conditioner_device("xota_p.xmn", path)
    with pytest.raises(SystemExit):
        schematic_nets("xota_p.xnone")
