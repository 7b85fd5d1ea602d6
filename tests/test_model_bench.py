"""Tests of the model bench's use of its build"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import model_bench  # noqa: E402


def test_missing_binary_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="make model-build"):
        model_bench.built_binary(tmp_path / "obj" / "model_bench")


def test_built_binary_is_returned(tmp_path):
    binary = tmp_path / "model_bench"
    binary.write_text("")
    assert model_bench.built_binary(binary) == binary
