import subprocess
import textwrap
from pathlib import Path

import pytest

from jerram import model_agreement as ma

ROOT = Path(__file__).resolve().parent.parent


def test_figures_take_plain_lines_only():
    log = textwrap.dedent("""\
        t_clk               =  1.050396e-09 from=  0.0 to=  5e-09
        t_det = 3.75021E-10
        t_det = 3.8e-10
        note = not a number
    """)
    assert ma.figures(log) == {"t_det": 3.8e-10}


def test_set_params_needs_the_default():
    deck = ".param v_trip = 0.70\n.param t_ramp = 0.5n\n"
    assert ".param v_trip = 0.66" in ma.set_params(deck, {"v_trip": 0.66})
    with pytest.raises(ma.SimulationError):
        ma.set_params(deck, {"v_missing": 1.0})


def test_swing_mean_of_a_line():
    volts = [0.0, 0.25, 0.5, 0.75, 1.0]
    values = [2.0 * v for v in volts]
    assert ma.swing_mean(volts, values, 0.5, 1.0) == pytest.approx(1.5)
    assert ma.swing_mean(volts, values, 0.6, 0.9) == pytest.approx(1.5)


def test_trip_is_interpolated():
    volts = [0.6, 0.7, 0.8]
    so = [1.2, 0.8, 0.0]
    assert ma.trip_voltage(volts, so, 1.2) == pytest.approx(0.725)
    with pytest.raises(ma.SimulationError):
        ma.trip_voltage(volts, [1.2, 1.1, 1.0], 1.2)


def test_state_sets_every_cell_and_latch():
    text = ma.state_lines(0x5A3C, drawn=True)
    assert text.count(".ic v(xcore.xarray.xc_r") == 256
    assert ".ic v(xcore.xarray.xc_r15_c2_q)={vdd}" in text
    assert ".ic v(xcore.xarray.xc_r14_c2_q)=0" in text
    assert ".ic v(xcore.xcol2.xsense.q)=0" in text
    assert ".ic v(xcore.xcol0.xsense.q)={vdd}" in text
    assert ".ic v(xcore.xrep.xcol.xsense.q)=0" in text
    assert "xc_r0_c0.q" in ma.state_lines(0x5A3C, drawn=False)
    drawn = ma.state_lines(0x5A3C, drawn=True, column_drawn=True)
    assert ".ic v(xcore.xcol2.xsense_q)=0" in drawn
    assert ".ic v(xcore.xrep.xcol.xsense_q)=0" in drawn


# model in Icarus

FUNCTIONAL_BENCH = """\
`timescale 1ns / 1ps
`default_nettype none
module functional_tb;
    reg clk = 0, cen = 1, wen = 1, test_en = 0, tcen = 1, twen = 1;
    reg [3:0] a = 0, ta = 0;
    reg [15:0] din = 0, td = 0;
    wire [15:0] dout;
    integer errors = 0;
    realtime t_rise;
    jerram_model dut(.CLK(clk), .CEN(cen), .WEN(wen), .A(a), .DIN(din), .DOUT(dout),
                     .TEST_EN(test_en), .TCEN(tcen), .TWEN(twen), .TA(ta), .TD(td));
    always #10 clk = ~clk;
    initial begin
        for (int i = 0; i < 16; i++) begin
            @(negedge clk); cen = 0; wen = 0; a = i; din = 16'h1111 * i ^ 16'ha5c3;
        end
        for (int i = 0; i < 16; i++) begin
            @(negedge clk); cen = 0; wen = 1; a = i;
            @(negedge clk); cen = 1;
            if (dout !== (16'h1111 * i ^ 16'ha5c3)) errors++;
        end
        // DOUT holds through a write and an idle cycle
        @(negedge clk); cen = 0; wen = 0; a = 2; din = 16'h0000;
        @(negedge clk); cen = 1;
        @(negedge clk);
        if (dout !== (16'h1111 * 15 ^ 16'ha5c3)) errors++;
        // access time
        @(negedge clk); cen = 0; wen = 1; a = 3;
        @(posedge clk); t_rise = $realtime;
        @(dout);
        $display("t_acc_ns = %0.4f", $realtime - t_rise);
        // hold violation on the address of a write: X in the words it may select
        @(negedge clk); cen = 0; wen = 0; a = 4'b0101; din = 16'hffff;
        @(posedge clk); #0.1 a = 4'b0111;
        @(negedge clk); cen = 1;
        if (^dut.mem[5] !== 1'bx || ^dut.mem[7] !== 1'bx) errors++;
        if (dut.mem[4] !== (16'h1111 * 4 ^ 16'ha5c3) || dut.mem[0] !== 16'ha5c3) errors++;
        // setup violation on a read: X on DOUT
        @(negedge clk); cen = 0; wen = 1; a = 1; #9.8 a = 6;
        @(negedge clk); cen = 1;
        if (^dout !== 1'bx) errors++;
        // test port
        @(negedge clk); test_en = 1; tcen = 0; twen = 0; ta = 9; td = 16'hbeef;
        @(negedge clk); twen = 1;
        @(negedge clk); tcen = 1;
        if (dout !== 16'hbeef) errors++;
        $display("errors = %0d", errors);
        $finish;
    end
endmodule
"""


def run_icarus(tmp_path, bench, top, *defines):
    (tmp_path / "bench.sv").write_text(bench)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(tmp_path / "sim.vvp"), *defines,
               str(ROOT / "model" / "jerram_model.sv"), str(tmp_path / "bench.sv")]
    subprocess.run(command, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "sim.vvp")], check=True,
                            capture_output=True, text=True)
    return ma.figures(result.stdout)


def run_read_bench(tmp_path, parameter):
    """The model's one-read bench with one parameter overridden (-P)."""
    command = ["iverilog", "-g2012", "-s", "jerram_model_read_tb", "-o", str(tmp_path / "r.vvp"),
               "-P", parameter, str(ROOT / "model" / "jerram_model.sv"),
               str(ROOT / "model" / "jerram_model_read_tb.sv")]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(tmp_path / "r.vvp")], check=True,
                          capture_output=True, text=True)


def test_model_reads_back_and_drives_x_on_violations(tmp_path):
    found = run_icarus(tmp_path, FUNCTIONAL_BENCH, "functional_tb")
    assert found["errors"] == 0
    # the default parameters in the access equation
    t_rep = 84.14e-15 * 0.6140 / (2.0 * 77.144e-6 - 1.391e-6)
    t_acc = 0.9528e-9 + t_rep + 0.4604e-9 + 0.1577e-9 + 0.3612e-9
    assert found["t_acc_ns"] == pytest.approx(t_acc * 1e9, abs=0.002)


def test_model_read_bench_takes_parameters(tmp_path):
    result = run_read_bench(tmp_path, "jerram_model_read_tb.K=1.0")
    t_rep = 84.14e-15 * 0.6140 / (1.0 * 77.144e-6 - 1.391e-6)
    t_acc = 0.9528e-9 + t_rep + 0.4604e-9 + 0.1577e-9 + 0.3612e-9
    found = ma.figures(result.stdout)
    assert found["t_model_ns"] == pytest.approx(t_acc * 1e9, abs=0.002)
    # the replica term as the model computes it, printed for the term-by-term table
    assert found["t_rep_model_ns"] == pytest.approx(t_rep * 1e9, abs=0.0001)


def test_late_data_column_drives_x(tmp_path):
    # a data bitline four times the replica's: its latch input comes after SAE
    result = run_read_bench(tmp_path, "jerram_model_read_tb.C_RBL=340e-15")
    assert "t_model_ns" not in ma.figures(result.stdout)
    assert "xxxx" in result.stdout


def test_keeper_that_wins_drives_x(tmp_path):
    result = run_read_bench(tmp_path, "jerram_model_read_tb.I_KEEP=200e-6")
    assert "t_model_ns" not in ma.figures(result.stdout)
