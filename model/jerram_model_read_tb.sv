// jerram_model_read_tb: one read of row 15 after a read of row 0, CLK rise to DOUT
`timescale 1ns / 1ps
`default_nettype none

module jerram_model_read_tb #(
    parameter real T_CLK_RWL  = 0.9528e-9, // s
    parameter real C_REP      = 84.14e-15, // F
    parameter real DV_REP     = 0.6140,    // V
    parameter real K          = 2.0,       // cells
    parameter real I_CELL     = 77.144e-6, // A
    parameter real I_KEEP     = 1.391e-6,  // A
    parameter real T_DET      = 0.4604e-9, // s
    parameter real T_DONE_SAE = 0.1577e-9, // s
    parameter real T_SAE_DOUT = 0.3612e-9, // s
    parameter real C_RBL      = 22.45e-15, // F
    parameter real DV_TRIP    = 0.4972     // V
);

    localparam [15:0] WORD = 16'h5a3c;

    reg        clk = 1'b0, cen = 1'b1, wen = 1'b1;
    reg [3:0]  a = 4'd0;
    reg [15:0] din = 16'h0000;
    wire [15:0] dout;

    jerram_model #(
        .T_CLK_RWL(T_CLK_RWL), .C_REP(C_REP), .DV_REP(DV_REP), .K(K), .I_CELL(I_CELL),
        .I_KEEP(I_KEEP), .T_DET(T_DET), .T_DONE_SAE(T_DONE_SAE), .T_SAE_DOUT(T_SAE_DOUT),
        .C_RBL(C_RBL), .DV_TRIP(DV_TRIP)
    ) dut (
        .CLK(clk), .CEN(cen), .WEN(wen), .A(a), .DIN(din), .DOUT(dout),
        .TEST_EN(1'b0), .TCEN(1'b1), .TWEN(1'b1), .TA(4'd0), .TD(16'h0000)
    );

    // 50 MHz, half high
    always #10 clk = ~clk;

    task automatic cycle(input reg c, input reg w, input reg [3:0] addr, input reg [15:0] data);
        @(negedge clk);
        cen = c; wen = w; a = addr; din = data;
    endtask

    realtime t_rise, t_dout;
    initial begin
        cycle(1'b0, 1'b0, 4'd15, WORD);
        cycle(1'b0, 1'b0, 4'd0, ~WORD);
        cycle(1'b0, 1'b1, 4'd0, 16'h0000);
        cycle(1'b0, 1'b1, 4'd15, 16'h0000);
        @(posedge clk);
        t_rise = $realtime;
        @(dout or negedge clk);
        t_dout = $realtime;
        if (dout === WORD && t_dout > t_rise) begin
            $display("t_model_ns = %0.4f", t_dout - t_rise);
            // the model's own replica term and data column latch input (after RWL)
            $display("t_rep_model_ns = %0.4f", dut.T_REP * 1.0e9);
            $display("t_data_model_ns = %0.4f", dut.T_DATA * 1.0e9);
        end
        else
            $display("jerram_model_read_tb: read of row 15 gave %h at %0.3f ns", dout, t_dout);
        $finish;
    end

endmodule

`default_nettype wire
