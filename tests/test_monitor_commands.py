# =============================================================================
# tests/test_monitor_commands.py
# Monitor start-up check and headroom print on bad inputs
# =============================================================================

from taclight.monitor import headroom, startup_check


# -----------------------------------------------------------------------------
# Start-up check
# -----------------------------------------------------------------------------

def test_startup_check_wants_one_netlist(capsys):
    assert startup_check.main([]) == 2
    assert "usage" in capsys.readouterr().err


def test_startup_check_fails_on_a_missing_netlist(tmp_path, capsys):
    assert startup_check.main([str(tmp_path / "none.spice")]) == 1
    assert "netlist not found" in capsys.readouterr().err


def test_startup_check_fails_without_the_kit(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert startup_check.main(["cells/monitor_bias/monitor_bias.spice"]) == 1
    assert "combined model library is missing" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Headroom print
# -----------------------------------------------------------------------------

def test_headroom_fails_without_the_kit(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert headroom.main() == 1
    assert "combined model library is missing" in capsys.readouterr().err
