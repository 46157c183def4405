# ----------------------------------------------------------------------------
# test_netlist.py : network views written and read back
# ----------------------------------------------------------------------------
import pytest

from palna import netlist

VALUES = {"c_t": 2.1e-12, "c_a": 1.2e-12, "c_n": 0.6e-12, "l_r": 7.3e-9, "l_d": 6.0e-9, "l_g": 11e-9}


def written(tmp_path, values=VALUES):
    cell, coils = tmp_path / "palna_net.spice", tmp_path / "palna_network.spice"
    netlist.write_network(values, cell, coils, "make network")
    return cell, coils


def test_network_round_trip(tmp_path):
    values = netlist.read_network(*written(tmp_path))
    for name, value in VALUES.items():
        assert values[name] == pytest.approx(value, rel=0.02)


def test_garbled_netlist_fails(tmp_path):
    cell, coils = written(tmp_path)
    text = cell.read_text().replace("sky130_fd_pr__cap_mim_m3_1 w=", "sky130_fd_pr__cap_mim_m3_1 w=x", 1)
    cell.write_text(text)
    with pytest.raises(netlist.NetlistError):
        netlist.read_network(cell, coils)


def test_netlist_without_ends_or_a_coil_fails(tmp_path):
    cell, coils = written(tmp_path)
    cell.write_text(cell.read_text().replace(".ends palna_net", ""))
    with pytest.raises(netlist.NetlistError):
        netlist.read_network(cell, coils)
    cell, coils = written(tmp_path)
    coils.write_text("\n".join(line for line in coils.read_text().splitlines() if "l_g" not in line))
    with pytest.raises(netlist.NetlistError):
        netlist.read_network(cell, coils)
