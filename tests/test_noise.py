import pytest

from indmux import noise

TOTALS = """\
inoise_total = 1.0e-12
onoise_total = 1.0e-03
onoise_total_n.xdut.xbias.xmn1.nsg13_hv_nmos = 6.0e-04
onoise_total_n.xdut.xbias.xmn1.nsg13_hv_nmos_flicker = 5.0e-04
onoise_total_n.xdut.xbias.xmn1.nsg13_hv_nmos_idid = 3.3e-04
onoise_total_n.xdut.xcore.x61.nr1 = 3.0e-04
onoise_total_n.xdut.xcore.x61.nr1_body 1/f noise = 2.9e-04
onoise_total_n.xdut.xcore.x5.nsg13_hv_nmos = 2.0e-04
"""


def write(tmp_path, text):
    path = tmp_path / "noise_totals.txt"
    path.write_text(text)
    return path


def test_shares_are_power_shares_of_each_device_total(tmp_path):
    total, devices = noise.read_totals(write(tmp_path, TOTALS))
    assert total == pytest.approx(1e-3)
    assert devices["xdut.xbias.xmn1"] == pytest.approx(6e-4)
    ranked = noise.shares(total, devices)
    assert [device for device, _ in ranked] == ["xdut.xbias.xmn1", "xdut.xcore.x61", "xdut.xcore.x5"]
    assert ranked[0][1] == pytest.approx(36.0)
    assert ranked[1][1] == pytest.approx(9.0)
    assert ranked[2][1] == pytest.approx(4.0)


def test_order_does_not_depend_on_the_file(tmp_path):
    lines = TOTALS.splitlines()
    reordered = "\n".join([lines[0], lines[1]] + list(reversed(lines[2:]))) + "\n"
    total, devices = noise.read_totals(write(tmp_path, reordered))
    assert [device for device, _ in noise.shares(total, devices, 2)] == ["xdut.xbias.xmn1", "xdut.xcore.x61"]


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_totals(tmp_path / "noise_totals.txt")


@pytest.mark.parametrize("text", [
    "onoise_total = 1e-3\nonoise_total_n.xdut.xa.nr1 = many\n",
    "onoise_total 1e-3\n",
    "onoise_total_n.xdut.xa.nr1 = 1e-4\n",
    "onoise_total = 1e-3\ninoise_total = 1e-9\n",
])
def test_a_garbled_or_empty_file_fails(tmp_path, text):
    with pytest.raises(noise.NoiseError):
        noise.read_totals(write(tmp_path, text))


def test_an_extracted_device_is_described_from_the_netlist():
    netlist = ["X61 avss tail avss rhigh l=18u w=0.5u b=0", "X5 mid node0 source avss sg13_hv_nmos w=10u l=1u"]
    assert noise.describe("xdut.xcore.x5", netlist) == "sg13_hv_nmos w=10u l=1u"
    assert noise.describe("xdut.xcore.x61", netlist) == "rhigh l=18u w=0.5u b=0"
    assert noise.describe("xdut.xcore.x7", netlist) == ""
