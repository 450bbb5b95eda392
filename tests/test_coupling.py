import pytest

from isavex import coupling

HEADER = "* test netlist\n.subckt stage_one out_p out_n sum_p sum_n gate_p gate_n cms vss\n"


def netlist(tmp_path, body, header=HEADER):
    path = tmp_path / "stage_one.spice"
    path.write_text(header + body + ".ends stage_one\n")
    return path


def test_elements_between_two_nets_add_up(tmp_path):
    path = netlist(tmp_path, "Cw0 gate_p out_p 0.5e-15\nCw1 out_p gate_p 0.25f\nCw2 sum_p out_p 0.1f\n"
                             "Cw3 gate_n out_n 2e-17\nCw4 out_p vss 3e-15\n")
    couplings = coupling.read(path)
    assert coupling.between(couplings, "out_p", "gate_p") == pytest.approx(0.75)
    rows = {(side, output): row for side, output, *row in coupling.summing(couplings)}
    assert rows[("p", "out_p")] == pytest.approx([0.1, 0.75, 0.85])
    assert rows[("n", "out_n")] == pytest.approx([0.0, 0.02, 0.02])
    assert rows[("p", "out_n")] == pytest.approx([0.0, 0.0, 0.0])


def test_continuation_line_is_joined(tmp_path):
    path = netlist(tmp_path, "Cw0 gate_p out_p\n+ 2e-15\n")
    assert coupling.between(coupling.read(path), "gate_p", "out_p") == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(5.19, 1.28), (1.28, 5.19)])
def test_unequal_pair_is_listed_larger_first(tmp_path, first, second):
    path = netlist(tmp_path, f"Cw0 cms out_p {first}f\nCw1 cms out_n {second}f\nCw2 out_p vss 1f\nCw3 out_n vss 1.4f\n")
    rows = coupling.unequal(coupling.read(path))
    assert len(rows) == 1
    big, small = max(first, second), min(first, second)
    net, third, here, image, other, there = rows[0]
    assert third == other == "cms"
    assert (here, there) == pytest.approx((big, small))
    assert net == ("out_p" if first > second else "out_n")
    assert image == ("out_n" if first > second else "out_p")


def test_third_net_is_mirrored(tmp_path):
    path = netlist(tmp_path, "Cw0 ina_n inb_p 8.83f\nCw1 ina_p inb_n 0.08f\nCw2 ina_p inb_p 1f\nCw3 ina_n inb_n 1.2f\n")
    rows = coupling.unequal(coupling.read(path))
    assert len(rows) == 1
    assert rows[0][:2] in (("ina_n", "inb_p"), ("inb_p", "ina_n"))
    assert rows[0][2] == pytest.approx(8.83)
    assert rows[0][5] == pytest.approx(0.08)


def test_mirror_names():
    nets = {"xota_foldp", "xota_foldn", "xmdac_pa1", "xmdac_na1", "xhi_top_p", "xhi_top_n", "vrefp", "vrefn",
            "xota_vcp", "xota_vcn", "down", "xmdac_amp_n"}
    assert coupling.mirror("xota_foldp", nets) == "xota_foldn"
    assert coupling.mirror("xmdac_na1", nets) == "xmdac_pa1"
    assert coupling.mirror("xhi_top_n", nets) == "xhi_top_p"
    for net in ("vrefp", "xota_vcn", "down", "xmdac_amp_n"):
        assert coupling.mirror(net, nets) == net


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(coupling.NetlistError):
        coupling.read(tmp_path / "none.spice")
    assert coupling.main([str(tmp_path / "none.spice")]) == 1


@pytest.mark.parametrize("body, header", [
    ("Cw0 gate_p out_p 1f\n", "garbage\n"),
    ("Cw0 gate_p out_p one\n", HEADER),
    ("Cw0 gate_p\n", HEADER),
    ("X0 out_p gate_p vss vss sg13_lv_nmos w=1u l=1u\n", HEADER),
])
def test_garbled_netlist_fails(tmp_path, body, header):
    path = netlist(tmp_path, body, header)
    with pytest.raises(coupling.NetlistError):
        coupling.read(path)
    assert coupling.main([str(path)]) == 1


def test_main_prints_both_parts(tmp_path, capsys):
    path = netlist(tmp_path, "Cw0 gate_p out_p 0.797f\nCw1 cms out_p 5.19f\nCw2 cms out_n 1.28f\n")
    assert coupling.main([str(path)]) == 0
    text = capsys.readouterr().out
    assert "0.797  over budget" in text
    assert "pairs whose couplings differ by more than 0.5 fF: 2" in text


def test_port_without_capacitor_still_mirrors(tmp_path):
    path = netlist(tmp_path, "Cw0 gate_p out_p 0.797f\n")
    rows = coupling.unequal(coupling.read(path))
    assert [(row[0], row[1], row[3], row[4]) for row in rows] == [("gate_p", "out_p", "gate_n", "out_n")]
