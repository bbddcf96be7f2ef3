"""Tests of make demo's labels (jerram.demo)."""

from pathlib import Path

from jerram import demo

ROOT = Path(__file__).resolve().parents[1]


def test_the_label_names_the_extracted_array(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    (tmp_path / "cells.spice").write_text("* The cells of bench macro_rw\n* jerram_array, extracted by Magic\n")
    assert demo.source_label(tmp_path).startswith("extracted: the drawn array's capacitance-only extraction")
    (tmp_path / "cells.spice").write_text("* The cells of bench macro_rw\n* jerram_array\n")
    assert demo.source_label(tmp_path).startswith("schematic")


def test_progress_before_the_run_starts(tmp_path, monkeypatch):
    monkeypatch.setattr(demo, "OUT", tmp_path / "demo")
    assert "extracting the drawn array" in demo.progress(0)
