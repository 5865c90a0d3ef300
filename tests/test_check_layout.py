"""make check-layout runner"""

from laypix.checks.__main__ import main
from laypix.export import write_gds
from laypix.primitives import swept
from layoutlib import case

damage = case("rings", "damage.py")


def run(capsys, folder, *cells):
    status = main(["--gds", str(folder), *cells])
    out = capsys.readouterr().out
    print(out)
    return status, out.splitlines()


def test_clean_cells_pass_one_line_each(tmp_path, capsys):
    for name in ("ring_p_nlv", "mirror_plv_r1_f2", "pair_nlv_w1_f2"):
        write_gds(swept.build(name).cell.design, str(tmp_path / f"{name}.gds"))
    status, lines = run(capsys, tmp_path, "ring_p_nlv", "mirror_plv_r1_f2", "pair_nlv_w1_f2")
    assert status == 0
    assert lines[0].startswith("PASS ring_p_nlv: ring 'ring' (p+) closed")
    assert lines[1].startswith("PASS mirror_plv_r1_f2: ring 'b' (n-well) closed") and "centroids of in, out within 0.0 nm" in lines[1]
    assert "centroids of outp, outn" in lines[2]
    assert lines[-1] == "check-layout: 3 cells, 0 failed"


def test_open_ring_fails_and_names_the_ring(tmp_path, capsys):
    source = write_gds(swept.build("stack_nlv_s2").cell.design, str(tmp_path / "clean.gds"))
    damage.cut(source, "stack_nlv_s2", str(tmp_path / "stack_nlv_s2.gds"), "Metal1")
    status, lines = run(capsys, tmp_path, "stack_nlv_s2")
    assert status == 1
    assert lines[0] == "FAIL stack_nlv_s2: ring 'b' (p+) Metal1 band is open (no hole)"
    assert lines[-1] == "check-layout: 1 cells, 1 failed"


def test_missing_gds_and_unknown_cell_fail(tmp_path, capsys):
    status, lines = run(capsys, tmp_path, "ring_n_plv", "not_a_cell")
    assert status == 1
    assert lines[0].startswith("FAIL ring_n_plv: cannot judge:") and "no such GDS file" in lines[0]
    assert lines[1] == "FAIL not_a_cell: not in the swept set"
    assert lines[-1] == "check-layout: 2 cells, 2 failed"
