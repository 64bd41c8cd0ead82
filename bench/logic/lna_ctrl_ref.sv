// Reference model of lna_ctrl, written from the plan's mode table and wake sequence rather
// than from the design: one process on the ungated clock, counting states instead of gating.
//
//   RST_N low       all outputs low at once; the controller restarts on the second rising
//                   edge of CLK after RST_N rises, and EN_REQ's first sample is the third
//   asleep          EN, FAST, LG, READY all low
//   waking          EN rises on the edge after EN_REQ's second sample reads 1; FAST stays
//                   high for n_fast cycles, READY rises n_ready cycles after EN
//   awake           LG is the complement of GAIN_REQ as sampled two edges before
//   EN_REQ sampled low at the second stage: everything low on the next edge
module lna_ctrl_ref #(
    parameter int N_FAST  = 32,
    parameter int N_READY = 40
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
    int   released;        // rising edges since RST_N rose, up to 2
    logic en_first, en_second;
    logic gain_first, gain_second;
    int   cycles_awake;    // edges since EN rose; -1 asleep

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            released     <= 0;
            en_first     <= 0;
            en_second    <= 0;
            gain_first   <= 1;
            gain_second  <= 1;
            cycles_awake <= -1;
        end else if (released < 2) begin
            released <= released + 1;
        end else begin
            en_first    <= EN_REQ;
            en_second   <= en_first;
            gain_first  <= GAIN_REQ;
            gain_second <= gain_first;
            if (!en_second)              cycles_awake <= -1;
            else if (cycles_awake < 0)   cycles_awake <= 0;
            else if (cycles_awake < N_READY) cycles_awake <= cycles_awake + 1;
        end
    end

    // LG is sampled as a register: it takes the gain synchroniser's value of the last edge.
    logic lg_reg;
    always @(posedge CLK or negedge RST_N)
        if (!RST_N)              lg_reg <= 0;
        else if (released < 2)   lg_reg <= 0;
        else                     lg_reg <= en_second & ~gain_second;

    assign EN    = cycles_awake >= 0;
    assign FAST  = cycles_awake >= 0 && cycles_awake < N_FAST;
    assign READY = cycles_awake >= N_READY;
    assign LG    = EN & lg_reg;
endmodule
