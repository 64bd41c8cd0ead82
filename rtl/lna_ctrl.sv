// LNA control logic

module lna_ctrl #(
    parameter int N_FAST  = 32,  // FAST high for 1 us at 32 MHz: BIAS settles in about 0.4 us
    parameter int N_READY = 40   // READY 0.25 us after FAST falls, 1.25 us into the wake
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN_REQ,
    input  logic GAIN_REQ,
    output logic EN,
    output logic FAST,
    output logic LG,
    output logic READY
);
    localparam int W = $clog2(N_READY + 1);

    logic [1:0] rst_sync;   // reset synchroniser
    logic       rst_n_s;    // RST_N, released on a clock edge
    logic [1:0] en_sync;    // EN_REQ synchroniser
    logic       en_s;
    logic [1:0] gain_sync;  // GAIN_REQ synchroniser
    logic       gain_s;
    logic [W-1:0] count;    // cycles since EN rose, held at N_READY once READY rises
    logic       gclk;
    logic       gate_en;

    assign rst_n_s = rst_sync[1];
    assign en_s    = en_sync[1];
    assign gain_s  = gain_sync[1];

    // Every flop sits behind one clock gate, which opens only while some flop would change,
    // because a flop that takes the clock costs about 0.95 uA at 32 MHz, and an ungated
    // synchroniser brings the clock buffers that balance it against the gated flops. The gate
    // stays shut while RST_N is low. The three requests reach it without a synchroniser, as nothing behind a shut
    // gate could see them. A late or short edge from the gate's latch then reaches only
    // flops whose D equals their Q, and the first stage of a synchroniser.
    assign gate_en = RST_N & ( ~rst_n_s                  // a reset being released
                             | (EN_REQ ^ en_sync[0])     // a request on its way in
                             | (en_sync[0] ^ en_s)
                             | (en_s ^ EN)               // going to sleep or waking
                             | (EN & ~READY)             // the wake count
                             | (GAIN_REQ ^ gain_sync[0]) // a gain request on its way in
                             | (gain_sync[0] ^ gain_s)
                             | (EN & (LG ^ ~gain_s)));   // the gain register to follow

    OPENROAD_CLKGATE u_gate (.CK(CLK), .E(gate_en), .GCK(gclk));

    always_ff @(posedge gclk or negedge RST_N)
        if (!RST_N) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    always_ff @(posedge gclk or negedge rst_n_s)
        if (!rst_n_s) en_sync <= 2'b00;
        else          en_sync <= {en_sync[0], EN_REQ};

    always_ff @(posedge gclk or negedge rst_n_s)
        if (!rst_n_s) gain_sync <= 2'b11;   // high gain, as the core is drawn
        else          gain_sync <= {gain_sync[0], GAIN_REQ};

    always_ff @(posedge gclk or negedge rst_n_s)
        if (!rst_n_s) begin
            EN    <= 1'b0;
            FAST  <= 1'b0;
            LG    <= 1'b0;
            READY <= 1'b0;
            count <= '0;
        end else if (!en_s) begin           // asleep, or EN_REQ dropped: all off at once
            EN    <= 1'b0;
            FAST  <= 1'b0;
            LG    <= 1'b0;
            READY <= 1'b0;
            count <= '0;
        end else if (!EN) begin             // the first cycle of a wake
            EN    <= 1'b1;
            FAST  <= 1'b1;
            LG    <= ~gain_s;
        end else begin
            LG <= ~gain_s;
            if (!READY) begin
                count <= count + 1'b1;
                if (count == W'(N_FAST - 1))  FAST  <= 1'b0;
                if (count == W'(N_READY - 1)) READY <= 1'b1;
            end
        end
endmodule
