import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from bench import BenchError, corner_file, knee, macro_stages, printed_values, stage_parameters  # noqa: E402
from sweep import fitted_range  # noqa: E402


def delay(t0, v0, k, v):
    return t0 * (v0 - k) / (v - k)


def stage_run(k_wl=0.9, k_sae=0.8, k_rise=0.7, k_fall=0.75, low=1.4, high=1.95, droop=0.1):
    """Figures of a stages deck whose stages follow the model's equations exactly."""
    values = {"vdd_low": low, "vdd_high": high, "vwl_low": low - droop, "vwl_high": high - droop,
              "droop_00_mv": 1.0, "droop_01_mv": 60.0, "droop_10_mv": 1000 * droop, "droop_11_mv": 150.0}
    for run, v in (("low", low), ("high", high)):
        for bit in (0, 1):
            values[f"clk_wl_read{bit}_{run}_ns"] = delay(1.8, low, k_wl, v)
            values[f"wl_sae_read{bit}_{run}_ns"] = delay(0.9, low - droop, k_sae, v - droop)
        values[f"sae_q_read1_{run}_ns"] = delay(0.6, low, k_rise, v)
        values[f"sae_q_read0_{run}_ns"] = delay(0.9, low, k_fall, v)
    return values


# KNEE

@pytest.mark.parametrize("order", ["low first", "high first"])
def test_knee_of_a_known_curve(order):
    points = [(delay(2.0, 1.4, 0.85, 1.4), 1.4), (delay(2.0, 1.4, 0.85, 1.95), 1.95)]
    if order == "high first":
        points.reverse()
    (t_a, v_a), (t_b, v_b) = points
    assert knee(t_a, v_a, t_b, v_b) == pytest.approx(0.85, abs=1e-9)


def test_knee_refuses_a_delay_that_grows_with_supply():
    with pytest.raises(BenchError):
        knee(1.0, 1.4, 2.0, 1.95)


def test_knee_refuses_equal_runs():
    with pytest.raises(BenchError):
        knee(1.0, 1.4, 1.0, 1.95)


# PARAMETERS

def test_parameters_recover_each_stage():
    params = stage_parameters(stage_run())
    assert params["CLK_WL_NS"] == pytest.approx(1.8)
    assert params["CLK_WL_KNEE"] == pytest.approx(0.9)
    assert params["WL_SAE_KNEE"] == pytest.approx(0.8)
    assert params["SAE_Q_RISE_NS"] == pytest.approx(0.6)
    assert params["SAE_Q_FALL_NS"] == pytest.approx(0.9)
    assert params["SAE_Q_RISE_KNEE"] == pytest.approx(0.7)
    assert params["SAE_Q_FALL_KNEE"] == pytest.approx(0.75)
    assert params["RUN_VWL"] == pytest.approx(1.3)


def test_parameters_at_a_corner_above_the_second_supply():
    params = stage_parameters(stage_run(low=1.95, high=1.4))
    assert params["RUN_VDD"] == pytest.approx(1.95)
    assert params["CLK_WL_KNEE"] == pytest.approx(0.9)


def test_fitted_supply_range_is_that_of_the_two_runs_in_either_order():
    for low, high in ((1.4, 1.95), (1.95, 1.4)):
        params = stage_parameters(stage_run(low=low, high=high))
        assert (params["FIT_VDD_MIN"], params["FIT_VDD_MAX"]) == (pytest.approx(1.4), pytest.approx(1.95))


def test_missing_figure_fails():
    values = stage_run()
    del values["sae_q_read0_high_ns"]
    with pytest.raises(BenchError, match="sae_q_read0_high_ns"):
        stage_parameters(values)


# PRINTED FIGURES

def test_printed_values_read_ngspice_and_icarus_lines():
    text = "Circuit: x\nt_wl               =  2.176563e-08\nclk_wl_read0_low_ns = 1.7654\naccess_ns = 3.5240\n"
    values = printed_values(text, "log")
    assert values == {"t_wl": pytest.approx(2.176563e-08), "clk_wl_read0_low_ns": 1.7654, "access_ns": 3.524}


def test_garbled_output_fails():
    with pytest.raises(BenchError):
        printed_values("Error: no such vector\nsegmentation fault\n", "log")


# MODEL

def test_model_reads_back_at_its_equations(tmp_path):
    params = stage_parameters(stage_run())
    (tmp_path / "sram16x16_corner.svh").write_text(corner_file(params, "test"))
    sources = [str(ROOT / "model" / "sram16x16.sv"), str(ROOT / "model" / "access_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "m.vvp")] + sources, check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "m.vvp"), "+vdd=1.4"], capture_output=True, text=True,
                         check=True).stdout
    values = printed_values(out, "model")
    assert values["read1_ns"] == pytest.approx(1.8 + 0.9 + 0.6, abs=2e-3)
    assert values["read0_ns"] == pytest.approx(1.8 + 0.9 + 0.9, abs=2e-3)
    assert values["access_ns"] == pytest.approx(3.6, abs=2e-3)



@pytest.mark.parametrize("vdd", ["1.35", "2.0"])
def test_model_refuses_a_supply_outside_its_runs(tmp_path, vdd):
    params = stage_parameters(stage_run())
    (tmp_path / "sram16x16_corner.svh").write_text(corner_file(params, "test"))
    sources = [str(ROOT / "model" / "sram16x16.sv"), str(ROOT / "model" / "access_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "m.vvp")] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "m.vvp"), f"+vdd={vdd}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "read xxxx where ffff was written" in result.stdout + result.stderr


def test_sweep_takes_the_fitted_range_from_the_corner_file():
    text = corner_file(stage_parameters(stage_run(low=1.8, high=1.4)), "test")
    assert fitted_range(text, "test") == (pytest.approx(1.4), pytest.approx(1.8))
    with pytest.raises(BenchError, match="FIT_VDD_MAX"):
        fitted_range(text.replace("FIT_VDD_MAX", "OTHER"), "test")


def test_droop_scale_from_the_two_runs():
    values = stage_run()
    values["vwl_high"] = values["vdd_high"] - 0.2  # droop 0.1 V at 1.4 V, 0.2 V at 1.95 V
    params = stage_parameters(values)
    assert params["DROOP_SCALE_PER_V"] == pytest.approx(1.0 / 0.55)


def test_word_line_above_supply_fails():
    values = stage_run()
    values["vwl_low"] = values["vdd_low"] + 0.01
    with pytest.raises(BenchError, match="VWL"):
        stage_parameters(values)


# STAGES ON THE MACRO

def test_macro_stages_take_the_mean_and_the_slower_read():
    values = {"macro_clk_wl_read0_ns": 2.0, "macro_clk_wl_read1_ns": 1.0, "macro_wl_sae_read0_ns": 0.8,
              "macro_wl_sae_read1_ns": 1.2, "macro_sae_q_read0_ns": 0.6, "macro_sae_q_read1_ns": 0.9}
    stages = macro_stages(values)
    assert stages == {"clk_wl_ns": pytest.approx(1.5), "wl_sae_ns": pytest.approx(1.0), "sae_q_ns": pytest.approx(0.9)}
    values["macro_sae_q_read0_ns"], values["macro_sae_q_read1_ns"] = 0.9, 0.6
    assert macro_stages(values)["sae_q_ns"] == pytest.approx(0.9)


def test_macro_stage_missing_fails():
    with pytest.raises(BenchError, match="macro_wl_sae_read1_ns"):
        macro_stages({"macro_clk_wl_read0_ns": 2.0, "macro_clk_wl_read1_ns": 1.0, "macro_wl_sae_read0_ns": 0.8,
                      "macro_sae_q_read0_ns": 0.6, "macro_sae_q_read1_ns": 0.9})
