// lna_ctrl against its reference model

// The design and its reference model take the same inputs, directed sequences first, then
// seeded random ones, and every comparison at which any output differs counts as one failure. Comparisons fall in the middle of each clock cycle, and
// 1 ns after each assertion of RST_N, which must act without a clock edge. Inputs change
// away from CLK's rising edges, as an asynchronous source's would in most cycles; the
// synchronisers' behaviour at a coincident edge is not what this bench checks.
//
// Prints: failures, comparisons, ready_with_fast (comparisons at which the design showed
// READY and FAST high together), ready_cycles (comparisons with READY high) and lg_changes
// (LG edges while awake), the last two to show that the sequences reached those states.
`timescale 1ns / 1ps
module lna_ctrl_tb;
    localparam real PERIOD = 31.25;  // 32 MHz
    localparam int  RANDOM_CYCLES = 100000;

    logic CLK = 0, RST_N = 1, EN_REQ = 0, GAIN_REQ = 1;
    logic EN, FAST, LG, READY;
    logic EN_R, FAST_R, LG_R, READY_R;

    lna_ctrl     dut (.CLK, .RST_N, .EN_REQ, .GAIN_REQ, .EN, .FAST, .LG, .READY);
    lna_ctrl_ref ref_model (.CLK, .RST_N, .EN_REQ, .GAIN_REQ,
                            .EN(EN_R), .FAST(FAST_R), .LG(LG_R), .READY(READY_R));

    always #(PERIOD / 2) CLK = ~CLK;

    int seed = 20261224;  // fixed: every run draws the same sequences

    // a draw from lo to hi, from the bench's own seeded generator
    function automatic int draw(int lo, int hi);
        return lo + int'($unsigned($random(seed)) % (hi - lo + 1));
    endfunction

    int failures = 0, comparisons = 0, ready_with_fast = 0, ready_cycles = 0, lg_changes = 0;
    logic lg_last = 0;

    task automatic compare(string where);
        comparisons++;
        if ({EN, FAST, LG, READY} !== {EN_R, FAST_R, LG_R, READY_R}) begin
            failures++;
            if (failures <= 10)
                $display("differs at %0.2f ns (%s): design EN FAST LG READY = %b%b%b%b, model %b%b%b%b",
                         $realtime, where, EN, FAST, LG, READY, EN_R, FAST_R, LG_R, READY_R);
        end
        if (READY === 1 && FAST === 1) ready_with_fast++;
        if (READY === 1) ready_cycles++;
        if (EN === 1 && LG !== lg_last) lg_changes++;
        lg_last = LG;
    endtask

    // compare in the middle of every high phase, away from both edges of CLK
    always @(posedge CLK) begin
        #(PERIOD / 4);
        compare("cycle");
    end

    // Wait n cycles; inputs then change a quarter period after a falling edge.
    task automatic cycles(int n);
        repeat (n) @(negedge CLK);
        #(PERIOD / 8);
    endtask

    task automatic reset_now();
        RST_N = 0;
        #1 compare("reset");
    endtask

    int n, what;

    initial begin
        // directed: reset from power-up, a whole wake in high gain, sleep
        #1 reset_now();
        #(PERIOD * 2.3);
        RST_N = 1;
        cycles(5);
        EN_REQ = 1;
        cycles(60);
        EN_REQ = 0;
        cycles(10);
        // a wake in low gain, with the gain changed during the count and after READY
        GAIN_REQ = 0;
        cycles(3);
        EN_REQ = 1;
        cycles(12);
        GAIN_REQ = 1;
        cycles(10);
        GAIN_REQ = 0;
        cycles(40);
        GAIN_REQ = 1;
        cycles(6);
        GAIN_REQ = 0;
        cycles(1);
        GAIN_REQ = 1;   // a request shorter than two cycles
        cycles(8);
        // EN_REQ dropped during the count, with FAST high and then after FAST fell
        EN_REQ = 0;
        cycles(6);
        EN_REQ = 1;
        cycles(15);
        EN_REQ = 0;
        cycles(4);
        EN_REQ = 1;
        cycles(36);
        EN_REQ = 0;
        cycles(1);
        EN_REQ = 1;
        cycles(50);
        // RST_N while awake: asleep at once, restarts on its own once released
        reset_now();
        cycles(3);
        RST_N = 1;
        cycles(60);
        // RST_N during the count, and gain requests while in reset and asleep
        EN_REQ = 0;
        cycles(5);
        EN_REQ = 1;
        cycles(20);
        reset_now();
        GAIN_REQ = 0;
        cycles(2);
        GAIN_REQ = 1;
        cycles(2);
        RST_N = 1;
        cycles(2);
        EN_REQ = 0;
        GAIN_REQ = 0;
        cycles(20);
        GAIN_REQ = 1;
        cycles(20);

        // seeded random sequences: long and short requests, resets now and then
        for (int c = 0; c < RANDOM_CYCLES; ) begin
            n = 1 + draw(0, 3) * draw(0, 30);
            what = draw(0, 99);
            cycles(n);
            c += n;
            #(draw(0, 15000) / 1000.0);  // anywhere in the cycle but the rising edge
            if (what < 45)      EN_REQ = ~EN_REQ;
            else if (what < 97) GAIN_REQ = ~GAIN_REQ;
            else begin
                reset_now();
                cycles(draw(0, 3));
                RST_N = 1;
            end
        end
        cycles(60);

        $display("failures = %0d", failures);
        $display("comparisons = %0d", comparisons);
        $display("ready_with_fast = %0d", ready_with_fast);
        $display("ready_cycles = %0d", ready_cycles);
        $display("lg_changes = %0d", lg_changes);
        $finish;
    end
endmodule
