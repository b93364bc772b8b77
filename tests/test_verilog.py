# =============================================================================
# tests/test_verilog.py
# Behavioural model compiles in Icarus
# =============================================================================

import shutil
import subprocess


def test_model_compiles_cleanly(root, tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    for defines in ([], ["-DUSE_POWER_PINS"]):
        result = subprocess.run([iverilog, "-g2012", "-Wall", *defines, "-o", str(tmp_path / "model.vvp"),
                                 str(root / "cells" / "optical_sensor" / "optical_sensor.v")],
                                capture_output=True, text=True)
        assert result.returncode == 0 and not result.stderr.strip(), result.stderr
