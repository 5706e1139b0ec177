import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_nodesets_are_what_the_generator_writes(tmp_path):
    # the generator writes beside itself, so it runs on a copy
    folder = tmp_path / "benches"
    folder.mkdir()
    (folder / "nodesets.py").write_text((ROOT / "benches" / "nodesets.py").read_text())
    (tmp_path / "caddis").symlink_to(ROOT / "caddis")
    subprocess.run([sys.executable, str(folder / "nodesets.py")], check=True)
    for name in ("noise_nodeset.spice", "sweep_nodeset.spice", "step_nodeset.spice"):
        assert (folder / name).read_text() == (ROOT / "benches" / name).read_text()


def test_nodesets_follow_the_controls():
    text = (ROOT / "benches" / "noise_nodeset.spice").read_text()
    # code 128 at pointer 0 turns on subarrays 1 to 4 (controls 8 to 39)
    assert "v(xdut.gp8)={0} " in text and "v(xdut.gp7)={vddd} " in text
    assert "v(xdut.gp39)={0} " in text and "v(xdut.gp40)={vddd} " in text
    sweep = (ROOT / "benches" / "sweep_nodeset.spice").read_text()
    assert "v(xdut.gp8)={0} " not in sweep


def test_step_nodesets_move_every_control_but_unit_7():
    text = (ROOT / "benches" / "step_nodeset.spice").read_text()
    assert ".param step_final=0" in text
    # code 0 holds every control off, code 255 turns on all but unit 7 of subarray 0
    assert "v(xdut.gp0)={step_final ? 0 : vddd} " in text
    assert "v(xdut.gn65)={step_final ? vddd : 0} " in text
    assert "v(xdut.gp7)={vddd} " in text and "v(xdut.gn7)={0} " in text
