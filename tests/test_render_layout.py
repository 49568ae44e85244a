import importlib.util
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from cusp_cells.build import write_gds

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "render_layout.py"
WHITE = 0xFFFFFF
GATPOLY = 0xBF4026

spec = importlib.util.spec_from_file_location("render_layout", SCRIPT)
render_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(render_layout)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def colours(png):
    pixels = lay.PixelBuffer.from_png_data(png.read_bytes())
    found = Counter(pixels.pixel(x, y) & 0xFFFFFF for y in range(pixels.height()) for x in range(pixels.width()))
    return pixels.width(), pixels.height(), found


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    return write_gds("diff_pair_n", tmp_path_factory.mktemp("gds"))


# rendering

def test_pair_picture(pair, tmp_path):
    png = tmp_path / "diff_pair_n.png"
    result = run(pair, png, "--width", 600)
    assert result.returncode == 0, result.stderr
    assert 0 < png.stat().st_size < 300_000

    layout = db.Layout()
    layout.read(str(pair))
    box = layout.top_cell().dbbox()
    margin = 0.03 * max(box.width(), box.height())
    width, height, found = colours(png)
    assert (width, height) == (600, round(600 * (box.height() + 2 * margin) / (box.width() + 2 * margin)))

    # gate poly sits two levels down, so it shows only with the hierarchy expanded
    assert found.most_common(1)[0][0] == WHITE
    assert len(found) > 1
    assert found[GATPOLY] > 0


# size limit

def test_limit_just_met(pair, tmp_path):
    size = render_layout.render(pair, tmp_path / "first.png", 400)[3]
    assert render_layout.render(pair, tmp_path / "second.png", 400, limit=size)[3] == size


def test_limit_just_passed(pair, tmp_path):
    size = render_layout.render(pair, tmp_path / "first.png", 400)[3]
    with pytest.raises(render_layout.RenderError, match=f"is {size} bytes .* limit of {size - 1} bytes"):
        render_layout.render(pair, tmp_path / "second.png", 400, limit=size - 1)
    assert not (tmp_path / "second.png").exists()


# bad input

def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert result.returncode != 0
    assert "absent.gds not found" in result.stderr
    assert not (tmp_path / "absent.png").exists()


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a stream\n")
    result = run(gds, tmp_path / "garbled.png")
    assert result.returncode != 0
    assert "garbled.gds is not readable" in result.stderr


def test_truncated_layout_fails(pair, tmp_path):
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(pair.read_bytes()[:3000])
    result = run(gds, tmp_path / "truncated.png")
    assert result.returncode != 0
    assert "truncated.gds is not readable" in result.stderr


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    gds = tmp_path / "two.gds"
    layout.write(str(gds))
    result = run(gds, tmp_path / "two.png")
    assert result.returncode != 0
    assert "exactly one top cell, it holds 2 (first, second)" in result.stderr


def test_empty_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("blank")
    gds = tmp_path / "blank.gds"
    layout.write(str(gds))
    result = run(gds, tmp_path / "blank.png")
    assert result.returncode != 0
    assert "top cell blank" in result.stderr and "is empty" in result.stderr


def test_missing_kit_fails(pair, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    result = run(pair, tmp_path / "nokit.png")
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_kit_without_layer_properties_fails(pair, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    result = run(pair, tmp_path / "bare.png")
    assert result.returncode != 0
    assert "sg13g2.lyp not found" in result.stderr


def test_layout_without_cells_fails(tmp_path):
    gds = tmp_path / "void.gds"
    db.Layout().write(str(gds))
    result = run(gds, tmp_path / "void.png")
    assert result.returncode != 0
    assert "it holds 0 (none)" in result.stderr
