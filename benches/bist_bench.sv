// bist_bench: March C- controller around the timed model, reset test and one injected fault at a time
`timescale 1ns / 1ps
`default_nettype none

// The slow build stretches the model's SAE-to-DOUT delay so that read access is near the
// 6 ns limit, and runs the clock at 40% duty, so that each read is compared 8 ns after
// CLK rise. It leaves out the coupling faults, because a late compare shows up as a wrong
// address for the stuck-at and transition faults already.
`ifdef SLOW_ACCESS
  `define MODEL_PARAMETERS #(.T_SAE_DOUT(4.85e-9))
  `define HIGH_NS 8.0
  `define LOW_NS 12.0
`else
  `define MODEL_PARAMETERS
  `define HIGH_NS 10.0
  `define LOW_NS 10.0
`endif

module bist_bench;

    localparam realtime HIGH = `HIGH_NS;
    localparam realtime LOW  = `LOW_NS;
    localparam realtime T_HOLD_MACRO = 0.3;    // ns, the macro's hold budget
    localparam int      RUN_LIMIT    = 1000;   // cycles; a March C- run over five backgrounds is 800
    localparam int      OPERATIONS   = 400;    // writes, and reads, of one run

    // fault kinds
    localparam int STUCK = 0, TRANSITION = 1, INVERSION = 2, IDEMPOTENT = 3, STATE = 4;

    // clock
    logic CLK = 1'b0;
    always begin
        #(LOW)  CLK = 1'b1;
        #(HIGH) CLK = 1'b0;
    end

    // controller and model
    logic TEST_EN, BIST_START;
    wire [15:0] DOUT;
    wire TCEN, TWEN, BIST_DONE, BIST_FAIL;
    wire [3:0] TA, BIST_ADDR;
    wire [15:0] TD;

    jerram_bist bist (
        .CLK(CLK), .TEST_EN(TEST_EN), .BIST_START(BIST_START), .DOUT(DOUT),
        .TCEN(TCEN), .TWEN(TWEN), .TA(TA), .TD(TD),
        .BIST_DONE(BIST_DONE), .BIST_FAIL(BIST_FAIL), .BIST_ADDR(BIST_ADDR));

    // test port wires
    // A transport delay, zero except in the hold case, where it moves every port change
    // to 0.2 ns after the CLK rise that follows the launch.
    realtime port_delay = 0.0;
    logic [21:0] port_launched, port_at_macro;
    assign port_launched = {TCEN, TWEN, TA, TD};
    always @(port_launched) port_at_macro <= #(port_delay) port_launched;

    jerram_model `MODEL_PARAMETERS dut (
        .CLK(CLK), .CEN(1'b1), .WEN(1'b1), .A(4'd0), .DIN(16'd0), .DOUT(DOUT),
        .TEST_EN(TEST_EN),
        .TCEN(port_at_macro[21]), .TWEN(port_at_macro[20]),
        .TA(port_at_macro[19:16]), .TD(port_at_macro[15:0]));

    // bench state
    int failures = 0;
    int injected = 0, caught = 0, missed = 0;
    int shard = 0, shards = 1, fault_number = 0;
    int writes = 0, reads = 0;
    bit saw_unknown = 0, watch_unknown = 0;
    realtime t_rise = 0.0, t_access = 0.0;

    always @(posedge CLK) begin
        t_rise = $realtime;
        if (port_at_macro[21] === 1'b0 && port_at_macro[20] === 1'b0) writes++;
        if (port_at_macro[21] === 1'b0 && port_at_macro[20] === 1'b1) reads++;
    end

    always @(DOUT) begin
        if ($realtime - t_rise > t_access) t_access = $realtime - t_rise;
        if (watch_unknown && ^DOUT === 1'bx) saw_unknown = 1;
    end

    // Icarus 13 evaluates !$isunknown() as 0 in conditions and assignments, so unknown
    // bits are found by a reduction.
    function automatic bit outputs_known();
        outputs_known = (^{TCEN, TWEN, TA, TD, BIST_DONE, BIST_FAIL, BIST_ADDR} !== 1'bx);
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("CHECK FAILED: %s (t = %0.1f ns)", what, $realtime);
        end
    endtask

    // fault in force
    bit armed = 0;
    int kind, aggressor_word, aggressor_bit, victim_word, victim_bit;
    logic rising, value;   // transition direction (1 = 0 to 1), forced value or aggressor state
    logic [15:0] shadow [0:15];

    function automatic logic [15:0] with_bit(input logic [15:0] word, input int b, input logic v);
        with_bit = word;
        with_bit[b] = v;
    endfunction

    // The bench keeps the last seen value of each word, so that a change can be taken
    // apart into bit transitions. It updates that copy before it corrects the store, so
    // its own correction is seen as no change.
    task automatic set_victim(input logic v);
        logic [15:0] word;
        word = with_bit(dut.mem[victim_word], victim_bit, v);
        if (word !== dut.mem[victim_word]) begin
            shadow[victim_word] = word;
            dut.mem[victim_word] = word;
        end
    endtask

    task automatic word_changed(input int w);
        logic [15:0] old_word, new_word;
        old_word = shadow[w];
        new_word = dut.mem[w];
        if (new_word === old_word) return;
        shadow[w] = new_word;
        if (watch_unknown && ^new_word === 1'bx) saw_unknown = 1;
        if (!armed) return;

        case (kind)
            STUCK:
                if (w == victim_word) set_victim(value);
            TRANSITION:
                if (w == victim_word && old_word[victim_bit] === !rising && new_word[victim_bit] === rising)
                    set_victim(!rising);
            INVERSION:
                if (w == aggressor_word && old_word[aggressor_bit] === !rising && new_word[aggressor_bit] === rising)
                    set_victim(!dut.mem[victim_word][victim_bit]);
            IDEMPOTENT:
                if (w == aggressor_word && old_word[aggressor_bit] === !rising && new_word[aggressor_bit] === rising)
                    set_victim(value);
            STATE:
                if ((w == aggressor_word || w == victim_word) && dut.mem[aggressor_word][aggressor_bit] === rising)
                    set_victim(value);
        endcase
    endtask

    for (genvar g = 0; g < 16; g++) begin : watch
        always @(dut.mem[g]) word_changed(g);
    end

    // one run
    task automatic cycles(input int n);
        repeat (n) @(posedge CLK);
        #1;
    endtask

    task automatic clear_store;
        for (int w = 0; w < 16; w++) dut.mem[w] = 16'hxxxx;
        #0;
        for (int w = 0; w < 16; w++) shadow[w] = dut.mem[w];
    endtask

    // With stop_at_fail the run ends at the first BIST_FAIL, with its address read there.
    task automatic run_march(input bit stop_at_fail, output bit done, output bit failed,
                             output logic [3:0] address);
        int n;
        BIST_START = 1'b1;
        cycles(1);
        BIST_START = 1'b0;
        n = 0;
        while (BIST_DONE !== 1'b1 && !(stop_at_fail && BIST_FAIL === 1'b1) && n < RUN_LIMIT) begin
            cycles(1);
            n++;
        end
        done = (BIST_DONE === 1'b1);
        failed = (BIST_FAIL === 1'b1);
        address = BIST_ADDR;
    endtask

    task automatic reset_and_arm(input bit arm);
        TEST_EN = 1'b0;
        cycles(2);
        clear_store;
        if (arm) begin
            armed = 1;
            if (kind == STUCK) set_victim(value);
        end
        TEST_EN = 1'b1;
        cycles(3);
    endtask

    function automatic string fault_name(input int k, input int aw, input int ab, input int vw,
                                         input int vb, input logic r, input logic v);
        string up;
        up = r ? "up" : "down";
        case (k)
            STUCK:      fault_name = $sformatf("stuck%0d_w%0d_b%0d", v, vw, vb);
            TRANSITION: fault_name = $sformatf("transition_%s_w%0d_b%0d", up, vw, vb);
            INVERSION:  fault_name = $sformatf("inversion_%s_w%0d_b%0d_to_w%0d_b%0d", up, aw, ab, vw, vb);
            IDEMPOTENT: fault_name = $sformatf("idempotent_%s_%0d_w%0d_b%0d_to_w%0d_b%0d", up, v, aw, ab, vw, vb);
            default:    fault_name = $sformatf("state_%0d_%0d_w%0d_b%0d_to_w%0d_b%0d", r, v, aw, ab, vw, vb);
        endcase
    endfunction

    // The controller must name the victim's word: only the victim cell ever holds a wrong
    // bit, so the first failing read is always a read of the victim's word, whatever
    // word the aggressor is in.
    // A stuck-at or transition fault runs the whole March, so that BIST_DONE after a
    // failure and BIST_ADDR holding the first failing word are checked on every cell. A
    // coupling fault's run ends at its first BIST_FAIL: the controller sees only DOUT,
    // so what it does after a failure is the same whatever the fault.
    // Fault number n runs only in shard n mod shards (+shard=, +shards=), so that the
    // fault list can be split over several simulators; the union is the same.
    task automatic inject(input int k, input int aw, input int ab, input int vw, input int vb,
                          input logic r, input logic v);
        bit done, failed, stop_at_fail;
        logic [3:0] address;
        string name;
        fault_number++;
        if ((fault_number - 1) % shards != shard) return;
        kind = k; aggressor_word = aw; aggressor_bit = ab; victim_word = vw; victim_bit = vb;
        rising = r; value = v;
        name = fault_name(k, aw, ab, vw, vb, r, v);
        stop_at_fail = (k != STUCK && k != TRANSITION);
        reset_and_arm(1);
        run_march(stop_at_fail, done, failed, address);
        armed = 0;
        injected++;
        check(done || (stop_at_fail && failed), {name, ": BIST_DONE never rose"});
        if (failed) begin
            caught++;
            check(address === vw[3:0], $sformatf("%s: BIST_ADDR = %0d, the victim's word is %0d", name, address, vw));
        end else begin
            missed++;
            $display("MISSED %s", name);
        end
    endtask

    task automatic all_couplings(input int aw, input int ab, input int vw, input int vb);
        for (int r = 0; r < 2; r++) begin
            inject(INVERSION, aw, ab, vw, vb, r, 0);
            for (int v = 0; v < 2; v++) begin
                inject(IDEMPOTENT, aw, ab, vw, vb, r, v);
                inject(STATE, aw, ab, vw, vb, r, v);
            end
        end
    endtask

    // reset test, fault-free runs, clearing by TEST_EN = 0 and by a new start
    task automatic fixed_tests;
        bit done, failed;
        logic [3:0] address;

        // reset test
        BIST_START = 1'b0;
        #1 TEST_EN = 1'b0;
        #1 check(outputs_known(),
                 "unknown output with TEST_EN = 0 at power-up");
        check(TCEN === 1'b1 && BIST_DONE === 1'b0 && BIST_FAIL === 1'b0 && BIST_ADDR === 4'd0,
              "TEST_EN = 0 at power-up: not idle and cleared");
        cycles(2);
        BIST_START = 1'b1;
        TEST_EN = 1'b1;
        cycles(5);
        check(outputs_known(),
              "unknown output after reset release");
        check(TCEN === 1'b1, "a run started with BIST_START already high at reset release");
        BIST_START = 1'b0;
        cycles(1);

        // fault-free run
        writes = 0;
        reads = 0;
        clear_store;
        run_march(0, done, failed, address);
        check(done, "fault-free run: BIST_DONE never rose");
        check(!failed, $sformatf("fault-free run: BIST_FAIL rose at word %0d", address));
`ifdef SLOW_ACCESS
        check(t_access > 5.5, $sformatf("slow build: read access %0.2f ns, not near the 6 ns limit", t_access));
`endif
        check(writes == OPERATIONS && reads == OPERATIONS,
              $sformatf("fault-free run: %0d writes and %0d reads, expected %0d each", writes, reads, OPERATIONS));
        check(outputs_known(),
              "unknown output after the fault-free run");

        // TEST_EN = 0 in the middle of a failing run clears the results at once
        kind = STUCK; victim_word = 5; victim_bit = 9; value = 1'b1;
        reset_and_arm(1);
        BIST_START = 1'b1;
        cycles(1);
        BIST_START = 1'b0;
        cycles(300);
        check(BIST_FAIL === 1'b1 && BIST_ADDR === 4'd5, "stuck cell in word 5 not flagged in the first 300 cycles");
        TEST_EN = 1'b0;
        #1 check(outputs_known(),
                 "unknown output after TEST_EN = 0");
        check(TCEN === 1'b1 && BIST_DONE === 1'b0 && BIST_FAIL === 1'b0 && BIST_ADDR === 4'd0,
              "TEST_EN = 0 in a run: not idle and cleared");
        armed = 0;

        // a new start clears an earlier failure
        reset_and_arm(1);
        run_march(0, done, failed, address);
        armed = 0;
        check(failed && address === 4'd5, "stuck cell in word 5 not flagged");
        clear_store;
        BIST_START = 1'b1;
        cycles(1);
        @(negedge CLK);
        #1;
        check(BIST_FAIL === 1'b0 && BIST_DONE === 1'b0 && BIST_ADDR === 4'd0, "a new start did not clear the results");
        BIST_START = 1'b0;
        for (int n = 0; n < RUN_LIMIT && BIST_DONE !== 1'b1; n++) cycles(1);
        check(BIST_DONE === 1'b1 && BIST_FAIL === 1'b0, "fault-free run after a failing one: not done, or BIST_FAIL rose");
    endtask

    task automatic hold_case;
        bit done, failed;
        logic [3:0] address;

        // hold broken by 0.1 ns on the test port
        port_delay = LOW + T_HOLD_MACRO - 0.1;
        reset_and_arm(0);
        saw_unknown = 0;
        watch_unknown = 1;
        run_march(0, done, failed, address);
        watch_unknown = 0;
        check(saw_unknown, "hold broken by 0.1 ns: the model showed no X");
        check(failed, "hold broken by 0.1 ns: BIST_FAIL stayed 0");
        port_delay = 0.0;
    endtask

    initial begin
        BIST_START = 1'b0;
        void'($value$plusargs("shard=%d", shard));
        void'($value$plusargs("shards=%d", shards));
        check(shards >= 1 && shard >= 0 && shard < shards,
              $sformatf("shard %0d of %0d does not exist", shard, shards));
        if (shard == 0) fixed_tests;

        // stuck-at and transition faults, every cell
        for (int w = 0; w < 16; w++)
            for (int b = 0; b < 16; b++)
                for (int v = 0; v < 2; v++) begin
                    inject(STUCK, w, b, w, b, 0, v);
                    inject(TRANSITION, w, b, w, b, v, 0);
                end

`ifndef SLOW_ACCESS
        // coupling between words: same column and a different column
        // By default the aggressor is the next word up, the next down and the word eight
        // away from every victim, which puts it on either side of the victim for every
        // March element; ALL_WORD_PAIRS takes every ordered pair (five times as many).
        for (int vw = 0; vw < 16; vw++)
            for (int aw = 0; aw < 16; aw++)
`ifdef ALL_WORD_PAIRS
                if (aw != vw) begin
`else
                if (aw == (vw + 1) % 16 || aw == (vw + 15) % 16 || aw == (vw + 8) % 16) begin
`endif
                    all_couplings(aw, vw, vw, vw);
                    all_couplings(aw, aw, vw, vw);
                end

        // coupling inside a word, every ordered bit pair, spread over the words
        for (int ab = 0; ab < 16; ab++)
            for (int vb = 0; vb < 16; vb++)
                if (ab != vb) all_couplings((ab + vb) % 16, ab, (ab + vb) % 16, vb);
`endif

        if (shard == 0) hold_case;

        $display("bench_failures = %0d", failures);
        $display("faults_injected = %0d", injected);
        $display("faults_caught = %0d", caught);
        $display("faults_missed = %0d", missed);
        $display("t_access_ns = %0.3f", t_access);
        $finish;
    end

endmodule

`default_nettype wire
