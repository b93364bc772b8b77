# =============================================================================
# tests/test_verilog.py
# Behavioural model compiles in Icarus
# =============================================================================

import re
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


# -----------------------------------------------------------------------------
# Model against its testbench
# -----------------------------------------------------------------------------

def run_model_bench(root, tmp_path, model, defines=()):
    bench = root / "benches" / "optical_sensor" / "model_tb.v"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", *defines, "-o", str(tmp_path / "tb.vvp"),
                               str(bench), str(model)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    return result.stdout


def test_model_passes_its_testbench(root, tmp_path):
    for defines in ([], ["-DUSE_POWER_PINS"]):
        output = run_model_bench(root, tmp_path, root / "cells" / "optical_sensor" / "optical_sensor.v", defines)
        assert "MODEL PASS" in output and "0 failures" in output, output


def test_model_that_holds_the_alarm_until_reset_fails(root, cases, tmp_path):
    output = run_model_bench(root, tmp_path, cases / "optical_sensor_latching.v")
    assert "MODEL FAIL" in output
    assert "read 2 us after the 100 ns strike" in output


def test_model_with_one_alarm_width_fails_the_short_strike(root, tmp_path):
    # the product model with every alarm as long as the recovery bench's 100 ns pulse
    text = (root / "cells" / "optical_sensor" / "optical_sensor.v").read_text()
    strike = "                hold(light_end + TAIL_NS);\n            else if"
    assert text.count(strike) == 1, "the model's strike line has changed"
    model = tmp_path / "optical_sensor_fixed_width.v"
    model.write_text(text.replace(strike, strike.replace("light_end", "$realtime + 100.0")))
    output = run_model_bench(root, tmp_path, model)
    assert "MODEL FAIL" in output
    assert "(10 ns strike)" in output and "(100 ns strike)" not in output


def test_model_tail_is_the_shortest_measured_tail(root):
    from taclight.bench import model_tail
    text = (root / "cells" / "optical_sensor" / "optical_sensor.v").read_text()
    match = re.search(r"parameter real TAIL_NS = ([0-9.]+);", text)
    assert match, "no TAIL_NS parameter"
    assert float(match.group(1)) == model_tail(root / "doc" / "optical_sensor_characterisation.csv")
