// jerram_model: timed behavioural model of the jerram macro (jerram_core)
// Every operation starts on CLK rise: a write stores the selected data at the selected
// address, a read drives DOUT once, t_acc later, along the replica path that times SAE in
// the transistors. Setup and hold of the selected inputs are checked against CLK rise with
// time stamps, and a violation puts X into the store on a write and onto DOUT on a read.
`timescale 1ns / 1ps
`default_nettype none

module jerram_model #(
    // replica path, which times DOUT (defaults: the typical corner's parameters as
    // model_agreement printed them in the clean-clone CI of commit d1d2bb9)
    parameter real T_CLK_RWL  = 0.9528e-9, // s, CLK pin to far-end RWL 50%
    parameter real C_REP      = 84.14e-15, // F, replica bitline with its added load
    parameter real DV_REP     = 0.6140,    // V, replica bitline swing to the detector trip, wordline kick included
    parameter real K          = 2.0,       // replica cells discharging together
    parameter real I_CELL     = 77.144e-6, // A, read stack current of one cell over the swing
    parameter real I_KEEP     = 1.391e-6,  // A, keeper current over the swing
    parameter real T_DET      = 0.4604e-9, // s, replica bitline at the trip to DONE 50%
    parameter real T_DONE_SAE = 0.1577e-9, // s, DONE 50% to SAE 50%
    parameter real T_SAE_DOUT = 0.3612e-9, // s, SAE 50% to DOUT 50% into 20 fF
    // data path, checked against SAE only
    parameter real C_RBL      = 22.45e-15, // F, data bitline with its periphery
    parameter real DV_TRIP    = 0.4972,    // V, data bitline swing to the sense trip
    // input timing
    parameter real T_SETUP    = 0.5e-9,    // s, every input to CLK rise
    parameter real T_HOLD     = 0.3e-9     // s, every input after CLK rise
) (
    input  wire        CLK, CEN, WEN,
    input  wire [3:0]  A,
    input  wire [15:0] DIN,
    output reg  [15:0] DOUT,
    input  wire        TEST_EN,
    input  wire        TCEN, TWEN,
    input  wire [3:0]  TA,
    input  wire [15:0] TD
);

    // access time
    // A keeper that outpulls the replica cells never lets DONE rise: the read gives X.
    localparam bit REP_TRIPS = K * I_CELL > I_KEEP;
    localparam real T_REP = REP_TRIPS ? C_REP * DV_REP / (K * I_CELL - I_KEEP) : 0.0;
    localparam real T_ACC = T_CLK_RWL + T_REP + T_DET + T_DONE_SAE + T_SAE_DOUT;
    localparam real T_ACC_AFTER_HOLD = (T_ACC > T_HOLD) ? T_ACC - T_HOLD : 0.0;

    // The data column's latch input comes through the same detector delay as DONE, so
    // only the bitline terms and the DONE-to-SAE delay are compared.
    localparam real T_DATA = C_RBL * DV_TRIP / I_CELL + T_DET;
    localparam bit SAE_EARLY = T_DATA > T_REP + T_DET + T_DONE_SAE;

    localparam real NS = 1.0e9;

    reg [15:0] mem [0:15];

    // input time stamps, one a bit
    realtime t_test_en = -1.0e9, t_cen = -1.0e9, t_wen = -1.0e9, t_tcen = -1.0e9, t_twen = -1.0e9;
    realtime t_a [0:3], t_ta [0:3], t_din [0:15], t_td [0:15];

    always @(TEST_EN) t_test_en = $realtime;
    always @(CEN)     t_cen     = $realtime;
    always @(WEN)     t_wen     = $realtime;
    always @(TCEN)    t_tcen    = $realtime;
    always @(TWEN)    t_twen    = $realtime;

    for (genvar b = 0; b < 4; b++) begin : g_address
        initial begin t_a[b] = -1.0e9; t_ta[b] = -1.0e9; end
        always @(A[b])  t_a[b]  = $realtime;
        always @(TA[b]) t_ta[b] = $realtime;
    end

    for (genvar b = 0; b < 16; b++) begin : g_data
        initial begin t_din[b] = -1.0e9; t_td[b] = -1.0e9; end
        always @(DIN[b]) t_din[b] = $realtime;
        always @(TD[b])  t_td[b]  = $realtime;
    end

    function automatic bit violated(input realtime t_change, input realtime t_rise);
        violated = (t_change > t_rise - T_SETUP * NS) && (t_change <= t_rise + T_HOLD * NS);
    endfunction

    // test mux
    // A bit whose input broke setup or hold is X; a violation on TEST_EN only matters
    // where the two sources differ.
    function automatic [15:0] select(input reg mode, input reg mode_bad,
                                     input reg [15:0] functional, input reg [15:0] functional_bad,
                                     input reg [15:0] test, input reg [15:0] test_bad);
        reg [15:0] f, t;
        for (int i = 0; i < 16; i++) begin
            f[i] = functional_bad[i] ? 1'bx : functional[i];
            t[i] = test_bad[i] ? 1'bx : test[i];
        end
        if (mode_bad || (mode !== 1'b0 && mode !== 1'b1))
            for (int i = 0; i < 16; i++) select[i] = (f[i] === t[i]) ? f[i] : 1'bx;
        else
            select = mode ? t : f;
    endfunction

    // words an unknown address may select
    function automatic bit may_match(input reg [3:0] word, input reg [3:0] address);
        may_match = 1'b1;
        for (int b = 0; b < 4; b++)
            if ((address[b] === 1'b0 || address[b] === 1'b1) && address[b] !== word[b])
                may_match = 1'b0;
    endfunction

    // a write that may or may not have happened leaves only the bits it would not change
    function automatic [15:0] merge(input reg [15:0] old_word, input reg [15:0] new_word);
        for (int b = 0; b < 16; b++)
            merge[b] = (old_word[b] === new_word[b]) ? old_word[b] : 1'bx;
    endfunction

    realtime t_rise;
    reg test_en_s, cen_s, wen_s, tcen_s, twen_s;
    reg [3:0] a_s, ta_s;
    reg [15:0] din_s, td_s;
    reg mode_bad;
    reg [3:0] a_bad, ta_bad;
    reg [15:0] din_bad, td_bad;
    reg cen_m, wen_m;
    reg [3:0] a_m;
    reg [15:0] d_m;

    initial DOUT = 16'hxxxx;

    always @(posedge CLK) begin
        t_rise = $realtime;
        test_en_s = TEST_EN; cen_s = CEN; wen_s = WEN; a_s = A; din_s = DIN;
        tcen_s = TCEN; twen_s = TWEN; ta_s = TA; td_s = TD;

        // the input latches close at CLK rise; wait out the hold window
        #(T_HOLD * NS);
        mode_bad = violated(t_test_en, t_rise);
        for (int i = 0; i < 16; i++) begin
            din_bad[i] = violated(t_din[i], t_rise);
            td_bad[i]  = violated(t_td[i], t_rise);
        end
        for (int i = 0; i < 4; i++) begin
            a_bad[i]  = violated(t_a[i], t_rise);
            ta_bad[i] = violated(t_ta[i], t_rise);
        end
        cen_m = select(test_en_s, mode_bad, {15'd0, cen_s}, {15'd0, violated(t_cen, t_rise)},
                       {15'd0, tcen_s}, {15'd0, violated(t_tcen, t_rise)}) & 16'h0001;
        wen_m = select(test_en_s, mode_bad, {15'd0, wen_s}, {15'd0, violated(t_wen, t_rise)},
                       {15'd0, twen_s}, {15'd0, violated(t_twen, t_rise)}) & 16'h0001;
        a_m   = select(test_en_s, mode_bad, {12'd0, a_s}, {12'd0, a_bad},
                       {12'd0, ta_s}, {12'd0, ta_bad}) & 16'h000f;
        d_m   = select(test_en_s, mode_bad, din_s, din_bad, td_s, td_bad);

        if (cen_m !== 1'b1) begin
            // write, or a write that may have happened
            if (wen_m !== 1'b1) begin
                if (cen_m === 1'b0 && wen_m === 1'b0 && ^a_m !== 1'bx)
                    mem[a_m] = d_m;
                else
                    for (int i = 0; i < 16; i++)
                        if (may_match(i[3:0], a_m)) mem[i] = merge(mem[i], d_m);
            end

            // read, or a read that may have happened
            if (wen_m !== 1'b0) begin
                if (cen_m === 1'b0 && wen_m === 1'b1 && ^a_m !== 1'bx && REP_TRIPS && !SAE_EARLY)
                    DOUT <= #(T_ACC_AFTER_HOLD * NS) mem[a_m];
                else
                    DOUT <= #(T_ACC_AFTER_HOLD * NS) 16'hxxxx;
            end
        end
    end

endmodule

`default_nettype wire
