//------------------------------------------------------------------------------
// burnish_cal_reset_tb.sv  Unknown outputs of the calibration FSM after reset
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module burnish_cal_reset_tb;

    localparam real PERIOD       = 1000.0;     // ns, 1 MHz
    localparam int  RESET_CYCLES = 4;
    localparam int  AFTER_CYCLES = 64;
    localparam int  MAX_CYCLES   = 1000;

    logic       clk;
    logic       rst_n;
    logic       ok;
    logic       track;
    logic       cmp;

    logic       running  = 1'b0;
    int         unknown  = 0;
    int         cycles   = 0;

    `include "burnish_cal_dut.svh"

    // clk stays unknown until the clock is started
    always begin
        wait (running);
        #(PERIOD / 2) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    always @(posedge clk) cycles++;

    initial begin
        wait (cycles >= MAX_CYCLES);
        $fatal(1, "cycle bound of %0d reached before the checks finished", MAX_CYCLES);
    end

    // Every output bit that is x or z counts once per check.
    task automatic count_unknown(input string where);
        logic [17:0] outputs;
        int          found;
        outputs = {band, down, up, err, hold, done, strobe, en, trim};
        found   = 0;
        for (int position = 0; position < $bits(outputs); position++)
            if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1)
                found++;
        if (found > 0)
            $display("UNKNOWN %s: err %b hold %b done %b strobe %b en %b trim %b up %b down %b band %b",
                     where, err, hold, done, strobe, en, trim, up, down, band);
        unknown += found;
    endtask

    initial begin
        // power-on reset with the clock, ok, track and cmp unknown
        #(PERIOD * 0.1) rst_n = 1'b0;
        #(PERIOD * 0.1) count_unknown("reset, clk stopped unknown");

        // clock running, ok, track and cmp unknown
        running = 1'b1;
        repeat (RESET_CYCLES) @(negedge clk);
        count_unknown("reset, ok, track and cmp unknown");

        // ok, track and cmp held at each level
        for (int level = 0; level < 8; level++) begin
            ok    = level[0];
            cmp   = level[1];
            track = level[2];
            repeat (RESET_CYCLES) @(negedge clk);
            count_unknown($sformatf("reset, ok %b cmp %b track %b", ok, cmp, track));
        end

        // release with ok, track and cmp unknown again
        ok    = 1'bx;
        cmp   = 1'bx;
        track = 1'bx;
        @(negedge clk) rst_n = 1'b1;
        for (int cycle = 1; cycle <= AFTER_CYCLES; cycle++) begin
            @(negedge clk);
            count_unknown($sformatf("cycle %0d after release", cycle));
        end

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
