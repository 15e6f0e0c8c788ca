import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import loop

ROOT = Path(__file__).resolve().parents[1]
CYCLES = 4000

# The converter, integral path and LMS of the RTL, driven with the model's own codes and residues.
BENCH = r"""
`timescale 1ns / 1ps
module model_rtl_tb;
    localparam real PERIOD = 6.667;
    logic ref_clk = 1'b0;
    logic rst_n = 1'b1;
    logic cmp;
    logic sample, code_valid, sum_valid, acquire, at_limit, failed;
    logic [5:0] dac, code, latest;
    logic [7:0] code_sum, fine, fine_whole;
    logic [13:0] gain;
    logic [15:0] residue = '0;
    integer converting = 0;
    integer inputs, outputs, sampled, next_residue, k;

    sar_ctrl converter (.ref_clk(ref_clk), .rst_n(rst_n), .cmp(cmp), .sample(sample), .dac(dac),
                        .code(code), .code_valid(code_valid));
    integral #(.FINE(FINE_PRESET), .FRACTION(16'd0)) integrator (
        .ref_clk(ref_clk), .rst_n(rst_n), .code(code), .code_valid(code_valid), .hold(1'b0), .load(1'b0),
        .rearm(1'b0), .fine_preset(8'd0), .fraction_preset(16'd0), .latest(latest), .code_sum(code_sum),
        .sum_valid(sum_valid), .fine(fine), .fine_whole(fine_whole), .acquire(acquire));
    lms #(.GAIN(GAIN_PRESET)) calibration (
        .ref_clk(ref_clk), .rst_n(rst_n), .sample(sample), .residue(residue), .code_valid(code_valid),
        .latest(latest), .code_sum(code_sum), .sum_valid(sum_valid), .enable(1'b1), .load(1'b0),
        .load_value(14'd0), .gain(gain), .at_limit(at_limit), .failed(failed));

    // the comparator answers for the code that the model converted
    assign cmp = converting > dac;

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    initial begin
        inputs = $fopen("inputs.txt", "r");
        outputs = $fopen("outputs.txt", "w");
        #0.5 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
        for (k = 0; k < CYCLES; k++) begin
            @(posedge ref_clk);
            #1;
            void'($fscanf(inputs, "%d %d\n", sampled, next_residue));
            if (sampled >= 0)
                converting = sampled;
            residue = next_residue[15:0];
            $fwrite(outputs, "%0d", fine);
            @(negedge ref_clk);
            #1 $fwrite(outputs, " %0d\n", gain);
        end
        $fclose(outputs);
        $finish;
    end
endmodule
"""


def plan_parameters():
    with open(ROOT / "tests/cases/model_params_plan.json") as handle:
        params = json.load(handle)
    params.pop("_note")
    return params


@pytest.mark.parametrize("ratio, preset", [(29.375, 1.1), (29.25, 0.9), (29.5, 1.15)])
def test_model_logic_matches_the_rtl(tmp_path, ratio, preset):
    params = plan_parameters()
    fcw = loop.word(ratio)
    gain = int(round(loop.ideal_gain(params, fcw) * preset))
    # a start error that drives the converter to its end codes arms the acquisition gear
    run = loop.Run(cycles=CYCLES, fcw=fcw, gain=gain, fine=120, phase_error=80e-12, seed=11)
    result = loop.simulate(params, run)
    residues = ((np.arange(CYCLES) + 2) * (fcw % loop.FRACTION_ONE)) % loop.FRACTION_ONE
    np.savetxt(tmp_path / "inputs.txt", np.column_stack([result.code, residues]), fmt="%d")
    source = BENCH.replace("CYCLES", str(CYCLES)).replace("FINE_PRESET", "8'd120").replace("GAIN_PRESET", f"14'd{gain}")
    (tmp_path / "model_rtl_tb.sv").write_text(source)
    rtl = [str(ROOT / f"rtl/{name}.sv") for name in ("sar_ctrl", "integral", "lms")]
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "model_rtl_tb.sv", *rtl], cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, timeout=300)
    rtl_fine, rtl_gain = np.loadtxt(tmp_path / "outputs.txt", dtype=np.int64, unpack=True)
    assert len(rtl_fine) == CYCLES
    assert np.ptp(result.fine) > 2 and len(np.unique(result.gain)) > 5
    np.testing.assert_array_equal(rtl_fine, result.fine)
    # the gain launched in cycle k reaches the model's DTC four cycles later
    np.testing.assert_array_equal(rtl_gain[:-4], result.gain[4:])
