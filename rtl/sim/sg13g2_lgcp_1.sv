//------------------------------------------------------------------------------
// sg13g2_lgcp_1.sv  Simulation model of the kit's clock gate
//------------------------------------------------------------------------------
// The co-simulation builds this in place of the kit's model, which would
// bring the whole cell library with its UDPs and timing checks into the
// build of the d_cosim library. The flow never reads it.
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic enable;

    // latch open while the clock is low
    always_latch
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;

endmodule
