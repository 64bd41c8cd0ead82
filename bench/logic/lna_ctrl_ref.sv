// Reference model of lna_ctrl

// Written from the mode table and the wake sequence rather than from the design: one process
// on the ungated clock, counting edges. After RST_N rises the controller restarts on the
// second rising edge, so EN_REQ's first sample is the third. EN rises on the edge after the
// second synchroniser stage reads 1, FAST stays high for N_FAST cycles and READY rises
// N_READY cycles after EN. LG is the complement of GAIN_REQ two edges before, while awake.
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
