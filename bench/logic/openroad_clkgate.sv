// The platform's clock gate for Icarus. The stock flow maps OPENROAD_CLKGATE onto the kit's
// sg13g2_lgcp_1, whose function this is: a latch open while CK is low, then an AND. The kit's
// own Verilog model of that cell takes its latch's inputs from delayed signals of a timing
// check, which Icarus leaves undriven, so the benches use this one.
module OPENROAD_CLKGATE (
    input  logic CK,
    input  logic E,
    output logic GCK
);
    logic enable;
    always_latch
        if (!CK) enable = E;
    assign GCK = CK & enable;
endmodule
