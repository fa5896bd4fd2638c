//------------------------------------------------------------------------------
// burnish_cal_power_tb.sv  Switching activity of the routed FSM
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module burnish_cal_power_tb;

    localparam real PERIOD      = 1000.0;      // ns, 1 MHz
    localparam int  TARGET      = 49;          // code of the tt power-up
    localparam int  IDLE_CYCLES = 400;
    localparam int  STEP_CYCLES = 80;
    localparam int  MAX_CYCLES  = 2000;

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       ok     = 1'b0;
    logic       track  = 1'b0;
    logic       cmp;

    logic       latch  = 1'b0;
    logic       marker = 1'b0;
    int         target = TARGET;
    int         cycles = 0;
    string      window;
    string      file;

    `include "burnish_cal_dut.svh"

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) cycles++;

    initial begin
        wait (cycles >= MAX_CYCLES);
        $fatal(1, "cycle bound of %0d reached before the window ended", MAX_CYCLES);
    end

    // Every code up to the target trips the comparator. up and down move
    // the replica by one code.
    always @(posedge strobe)
        latch <= int'(trim) - int'(up) + int'(down) <= target;

    assign cmp = en & latch;

    //--------------------------------------------------------------------------
    // Windows
    //--------------------------------------------------------------------------
    // The dump opens at the window's start, and the marker, which lies
    // outside the FSM's scope, closes it with a last time stamp.
    task automatic open_window;
        $dumpfile(file);
        $dumpvars(0, dut, marker);
    endtask

    task automatic close_window;
        marker = 1'b1;
        $display("window %s: %0d ns", window, $time);
        $finish(0);
    endtask

    initial begin
        if (!$value$plusargs("window=%s", window) || !$value$plusargs("vcd=%s", file))
            $fatal(1, "usage: +window=search|idle|track +vcd=FILE");
        if (window != "search" && window != "idle" && window != "track")
            $fatal(1, "unknown window %s", window);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        ok = 1'b1;

        // the seven bits, while hold is high
        @(posedge hold);
        if (window == "search") begin
            open_window();
            @(negedge hold);
            close_window();
        end

        // after done, the gate closed
        wait (done === 1'b1);
        if (trim !== TARGET[6:0])
            $fatal(1, "search ended on code %0d, expected %0d", trim, TARGET);
        repeat (10) @(negedge clk);
        if (window == "idle") begin
            open_window();
            repeat (IDLE_CYCLES) @(negedge clk);
            close_window();
        end

        // one tracking step to a target a code higher
        target = TARGET + 1;
        track  = 1'b1;
        @(posedge en);
        open_window();
        repeat (STEP_CYCLES) @(posedge clk);
        @(negedge clk);
        if (trim !== target[6:0])
            $fatal(1, "tracking step ended on code %0d, expected %0d", trim, target);
        close_window();
    end

endmodule
