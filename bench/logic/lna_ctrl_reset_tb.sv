// lna_ctrl reset test

// From power-up, with every flop and the gate's latch unknown, RST_N falls while EN_REQ and
// GAIN_REQ are still unknown and CLK runs. Every output must be known 1 ns after RST_N falls
// and at every sample after that, twice a cycle. The requests become known one cycle before
// the release, because an unknown request after it may rightly give an unknown output. A
// wake, a gain change and a second reset while awake follow, the last with the requests
// unknown again. The testbench prints unknown_outputs (samples at which any output is X or
// Z) and samples.
`timescale 1ns / 1ps
module lna_ctrl_reset_tb;
    localparam real PERIOD = 31.25;

    logic CLK = 0, RST_N = 1'bx, EN_REQ = 1'bx, GAIN_REQ = 1'bx;
    logic EN, FAST, LG, READY;

    lna_ctrl dut (.CLK, .RST_N, .EN_REQ, .GAIN_REQ, .EN, .FAST, .LG, .READY);

    always #(PERIOD / 2) CLK = ~CLK;

    int unknown_outputs = 0, samples = 0;
    bit checking = 0;

    task automatic sample(string where);
        samples++;
        if ((^{EN, FAST, LG, READY}) === 1'bx) begin  // the XOR of the bits is X where any bit is X or Z
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("unknown at %0.2f ns (%s): EN FAST LG READY = %b%b%b%b",
                         $realtime, where, EN, FAST, LG, READY);
        end
    endtask

    always @(CLK) if (checking) begin
        #(PERIOD / 4);
        sample("cycle");
    end

    logic [3:0] after_reset;

    initial begin
        #(PERIOD * 3.3);
        RST_N = 0;                   // from unknown to low, requests still unknown
        #1;
        after_reset = {EN, FAST, LG, READY};
        checking = 1;
        sample("reset");
        #(PERIOD * 10);
        EN_REQ = 0;
        GAIN_REQ = 1;
        #(PERIOD);
        RST_N = 1;
        #(PERIOD * 0.4);
        sample("release");
        #(PERIOD * 10);
        EN_REQ = 1;
        #(PERIOD * 20);
        GAIN_REQ = 0;
        #(PERIOD * 40);
        RST_N = 0;                   // reset while awake
        #1 sample("reset while awake");
        EN_REQ = 1'bx;
        GAIN_REQ = 1'bx;
        #(PERIOD * 3);
        EN_REQ = 1;
        GAIN_REQ = 0;
        #(PERIOD);
        RST_N = 1;
        #(PERIOD * 60);
        EN_REQ = 0;
        #(PERIOD * 10);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("samples = %0d", samples);
        $display("outputs 1 ns after RST_N fell: EN FAST LG READY = %b", after_reset);
        $finish;
    end
endmodule
