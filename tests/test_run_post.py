# tekal run: the bench's post script and the design inputs

from pathlib import Path

import pytest

from tekal import bench, run
from tekal.errors import TekalError

CORNER = {"name": "typical", "process": "tt", "vdd": 3.0, "temp": 27.0}


def config(tmp_path, post=None):
    lines = ["[[bench]]", 'name = "noise"', 'deck = "build/benches/noise.sp"']
    if post is not None:
        lines.append(f"post = {post!r}")
    path = tmp_path / "config.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_post_figures_join_the_run(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    script = 'echo "vn_inband_uvrms = 40.1"; test "$SIGNOFF_DIR" = "' + str(folder.resolve()) + '" && echo "folder_given = 1"'
    found = run.post("noise", CORNER, folder, 1, config(tmp_path, script))
    print(f"post printed {found}")
    assert found == {"vn_inband_uvrms": 40.1, "folder_given": 1.0}
    assert (folder / "post.log").is_file()


def test_bench_without_post_adds_nothing(tmp_path):
    print("a bench without a post script adds no figure")
    assert run.post("noise", CORNER, tmp_path, 1, config(tmp_path)) == {}
    assert run.post("settle", CORNER, tmp_path, 1, config(tmp_path, "echo x = 1")) == {}


@pytest.mark.parametrize("script, message", [
    ("echo 'vn_inband_uvrms = 40.1'; exit 1", "exited with 1"),
    ("echo 'Error: the transient gain is 0.0002'", "Error: the transient gain"),
    ("echo 'vn_inband_uvrms = 40.1.2'", "is not 'name = number'"),
    ("true", "no line 'name = number'"),
])
def test_failing_post_fails_the_run(tmp_path, script, message):
    print(f"post {script!r} must fail naming {message!r}")
    with pytest.raises(TekalError, match=message):
        run.post("noise", CORNER, tmp_path, 1, config(tmp_path, script))


def test_missing_configuration_fails(tmp_path):
    print("a configuration that is not there fails")
    with pytest.raises(TekalError):
        run.post("noise", CORNER, tmp_path, 1, tmp_path / "none.toml")


def test_bench_without_the_design_inputs_fails(tmp_path):
    root = Path(__file__).resolve().parents[1]
    print("a bench that reads the design inputs must fail when the spec file is missing")
    with pytest.raises(TekalError, match="no such file"):
        bench.render("noise", tmp_path, design=root / "design", benches=root / "benches", spec=tmp_path / "none.toml")
