//------------------------------------------------------------------------------
// burnish_cal_tb.sv  Self-checking testbench of the calibration FSM
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module burnish_cal_tb;

    //--------------------------------------------------------------------------
    // Timing and analog side
    //--------------------------------------------------------------------------
    localparam real        PERIOD        = 1000.0;     // ns, 1 MHz
    localparam int         SYNC_CYCLES   = 2;
    localparam int         SETTLE_CYCLES = 16;
    localparam int         BIT_CYCLES    = 16;
    localparam int         BITS          = 7;
    localparam int         SEARCH_CYCLES = BITS * BIT_CYCLES;
    localparam int         DONE_CYCLES   = 32;
    localparam int         RUN_CYCLES    = SYNC_CYCLES + SETTLE_CYCLES + SEARCH_CYCLES + DONE_CYCLES;
    localparam int         HOLD_CYCLES   = 24;
    localparam int         LATE_CYCLES   = 1000;
    localparam int         MAX_CYCLES    = 100000;
    localparam int         SHOWN         = 100;
    localparam int         LOST_CYCLES   = 5;
    localparam logic [6:0] WAIT_CODE     = 7'd0;
    localparam logic [6:0] MID_CODE      = 7'd64;

    localparam real        REXT          = 400e3;      // Ohm
    localparam real        INOM          = 1e-6;       // A at Rnom
    localparam real        FIXED         = 0.6;        // fixed part of the array, in Rnom
    localparam real        OFFSET        = 10e-3;      // V, about three codes

    logic       clk   = 1'b0;
    logic       rst_n;
    logic       ok    = 1'b0;
    logic       cmp;
    logic [6:0] trim;
    logic       en;
    logic       hold;
    logic       strobe;
    logic       done;
    logic       err;

    int failures = 0;
    int cycles   = 0;

    burnish_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .ok     (ok),
        .cmp    (cmp),
        .trim   (trim),
        .en     (en),
        .hold   (hold),
        .strobe (strobe),
        .done   (done),
        .err    (err)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) cycles++;

    initial begin
        wait (cycles >= MAX_CYCLES);
        $fatal(1, "cycle bound of %0d reached before the checks finished", MAX_CYCLES);
    end

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %0d us: %s", $time / 1000, message);
    endtask

    //--------------------------------------------------------------------------
    // Replica, resistor pin and comparator
    //--------------------------------------------------------------------------
    // The core current falls as the code adds resistance, 1 LSB = Rnom/127.
    function automatic real pin_voltage(input int code);
        return INOM * REXT / (FIXED + code / 127.0);
    endfunction

    real  vref   = 0.4;
    real  offset = 0.0;
    logic latch  = 1'b0;

    // The latch decides at the rising strobe and holds its decision through
    // the reset phase. en low forces the output low.
    always @(posedge strobe)
        latch <= pin_voltage(trim) > vref + offset;

    assign cmp = en & latch;

    //--------------------------------------------------------------------------
    // Reference search
    //--------------------------------------------------------------------------
    // The search ends on the highest code whose current still trips the
    // comparator, or on code 0 if none does.
    function automatic int ideal_code(input real threshold);
        int code;
        code = 0;
        for (int trial = 0; trial < 128; trial++)
            if (pin_voltage(trial) > threshold)
                code = trial;
        return code;
    endfunction

    // threshold halfway between a code and the next, so the search lands on it
    function automatic real threshold_for(input int code);
        if (code < 127)
            return (pin_voltage(code) + pin_voltage(code + 1)) / 2.0;
        return pin_voltage(127) - (pin_voltage(126) - pin_voltage(127)) / 2.0;
    endfunction

    //--------------------------------------------------------------------------
    // Cycle monitor
    //--------------------------------------------------------------------------
    // Outputs are read at each rising edge, before the FSM updates them, so
    // they belong to the cycle that this edge ends. age counts the edges since
    // the first edge that sampled ok high after reset, or is -1 before it.
    // The monitor keeps its own copy of the FSM's ok synchroniser: the FSM
    // leaves the wait when the second stage is high, and starts again when
    // the second and third stages are both low after the wait.
    int         age     = -1;
    logic       waiting = 1'b1;
    logic [2:0] ok_seen = 3'b000;
    int         restarts = 0;
    logic [6:0] last    = WAIT_CODE;
    logic       decision;

    task automatic expect_outputs(input logic [6:0] code, input logic enable,
                                  input logic strobed, input logic finished,
                                  input string where);
        if (trim !== code || en !== enable || strobe !== strobed || done !== finished
                || hold !== 1'b0 || err !== 1'b0)
            fail($sformatf("%s: trim %0d en %b strobe %b done %b hold %b err %b, expected %0d %b %b %b 0 0",
                           where, trim, en, strobe, done, hold, err, code, enable, strobed, finished));
    endtask

    always @(posedge clk) begin
        int cycle;
        int trial;
        int position;
        int index;
        logic [6:0] below;

        if (rst_n !== 1'b1) begin
            age     = -1;
            waiting = 1'b1;
            ok_seen = 3'b000;
            expect_outputs(WAIT_CODE, 1'b1, 1'b0, 1'b0, "in reset");
        end else begin
            if (age >= 0)
                age++;

            cycle = age - 1;
            trial = cycle - SYNC_CYCLES - SETTLE_CYCLES;

            // waiting for ok at code 0, then settling at code 64
            if (age < 0 || cycle < SYNC_CYCLES)
                expect_outputs(WAIT_CODE, 1'b1, 1'b0, 1'b0, "waiting for ok");
            else if (trial < 0)
                expect_outputs(MID_CODE, 1'b1, 1'b0, 1'b0, "settling");

            // one bit every 16 cycles, strobed on the 16th
            else if (trial < SEARCH_CYCLES) begin
                index    = BITS - 1 - trial / BIT_CYCLES;
                position = trial % BIT_CYCLES;
                below    = (7'd1 << index) - 7'd1;

                if (en !== 1'b1 || done !== 1'b0 || hold !== 1'b1 || err !== 1'b0)
                    fail($sformatf("bit %0d: en %b done %b hold %b err %b during the search",
                                   index, en, done, hold, err));
                if (strobe !== (position == BIT_CYCLES - 1))
                    fail($sformatf("bit %0d cycle %0d: strobe %b", index, position + 1, strobe));
                if (trim[index] !== 1'b1 || (trim & below) !== 7'd0)
                    fail($sformatf("bit %0d cycle %0d: trial code %b", index, position + 1, trim));

                if (position != 0 && trim !== last)
                    fail($sformatf("bit %0d cycle %0d: trim moved from %b to %b inside the bit",
                                   index, position + 1, last, trim));
                if (position == 0 && index < BITS - 1) begin
                    if (trim[index + 1] !== decision)
                        fail($sformatf("bit %0d: kept %b, the comparator gave %b",
                                       index + 1, trim[index + 1], decision));
                    if ((trim >> (index + 2)) !== (last >> (index + 2)))
                        fail($sformatf("bit %0d: decided bits moved from %b to %b",
                                       index, last, trim));
                end
                if (trial == 0 && trim !== MID_CODE)
                    fail($sformatf("bit 6: trial code %b, expected 64", trim));

                if (position == BIT_CYCLES - 1)
                    decision = cmp;
            end

            // en and hold drop after t0, done rises 32 cycles later, err with it
            else begin
                if (trial == SEARCH_CYCLES) begin
                    if (trim[0] !== decision)
                        fail($sformatf("bit 0: kept %b, the comparator gave %b", trim[0], decision));
                    if ((trim >> 1) !== (last >> 1))
                        fail($sformatf("after t0: decided bits moved from %b to %b", last, trim));
                end else if (trim !== last)
                    fail($sformatf("after the search: trim moved from %b to %b", last, trim));

                if (en !== 1'b0 || strobe !== 1'b0 || hold !== 1'b0)
                    fail($sformatf("after the search: en %b strobe %b hold %b", en, strobe, hold));
                if (done !== (trial >= SEARCH_CYCLES + DONE_CYCLES))
                    fail($sformatf("%0d cycles after en fell: done %b", trial - SEARCH_CYCLES, done));
                if (err !== (done && (trim == WAIT_CODE || trim == 7'd127)))
                    fail($sformatf("after the search: err %b with done %b on code %0d", err, done, trim));
            end

            // the FSM's own step at this edge
            if (waiting) begin
                if (ok_seen[1] === 1'b1) begin
                    waiting = 1'b0;
                    age     = SYNC_CYCLES;
                end
            end else if (ok_seen[1] === 1'b0 && ok_seen[2] === 1'b0) begin
                waiting = 1'b1;
                age     = -1;
                restarts++;
            end
            ok_seen = {ok_seen[1:0], ok};
        end

        last = trim;
    end

    //--------------------------------------------------------------------------
    // Power-up steps
    //--------------------------------------------------------------------------
    task automatic hold_reset;
        @(negedge clk);
        rst_n = 1'b0;
        ok    = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic power_up(input int ok_delay);
        hold_reset();
        repeat (ok_delay) @(negedge clk);
        ok = 1'b1;
    endtask

    // Reset pulse with ok held high, as at a second power-up of a running core
    task automatic reset_pulse;
        rst_n = 1'b0;
        #1;
        expect_outputs(WAIT_CODE, 1'b1, 1'b0, 1'b0, "right after rst_n fell");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic wait_done(input string label);
        int waited;
        waited = 0;
        while (done !== 1'b1 && waited < RUN_CYCLES + HOLD_CYCLES) begin
            @(negedge clk);
            waited++;
        end
        if (done !== 1'b1)
            fail($sformatf("%s: no done within %0d cycles of ok", label, waited));
        repeat (HOLD_CYCLES) @(negedge clk);
    endtask

    // err marks a search that ended on either end of the range
    task automatic check_code(input real threshold, input string label);
        int expected;
        expected = ideal_code(threshold);
        if (trim !== expected[6:0])
            fail($sformatf("%s: code %0d, expected %0d (threshold %.5f V)",
                           label, trim, expected, threshold));
        if (err !== (expected == 0 || expected == 127))
            fail($sformatf("%s: err %b on code %0d", label, err, expected));
    endtask

    task automatic calibrate(input real threshold, input real comparator_offset,
                             input int ok_delay, input string label);
        vref   = threshold;
        offset = comparator_offset;
        power_up(ok_delay);
        wait_done(label);
        check_code(threshold + comparator_offset, label);
    endtask

    //--------------------------------------------------------------------------
    // Runs
    //--------------------------------------------------------------------------
    initial begin
        bit   reached [128];
        int   nominal;
        int   code;
        real  threshold;

        // power-on reset, asserted after time zero so that its edge is seen
        #(PERIOD * 0.1) rst_n = 1'b0;

        // every threshold, one per final code
        for (int target = 0; target < 128; target++) begin
            threshold = threshold_for(target);
            if (ideal_code(threshold) != target)
                fail($sformatf("reference search lands on %0d for code %0d", ideal_code(threshold), target));
            calibrate(threshold, 0.0, 3, $sformatf("threshold %0d", target));
            if (trim === target[6:0])
                reached[target] = 1'b1;
        end
        for (int target = 0; target < 128; target++)
            if (!reached[target])
                fail($sformatf("code %0d never reached", target));

        // out of range both ways
        calibrate(pin_voltage(0) + 0.01,   0.0, 3, "threshold above code 0");
        calibrate(pin_voltage(127) - 0.01, 0.0, 3, "threshold below code 127");

        // comparator offset of each sign
        for (int target = 10; target < 128; target += 25) begin
            threshold = threshold_for(target);
            nominal   = ideal_code(threshold);

            calibrate(threshold, OFFSET, 3, $sformatf("threshold %0d, offset +10 mV", target));
            if (trim >= nominal)
                fail($sformatf("offset +10 mV: code %0d, expected below %0d", trim, nominal));

            calibrate(threshold, -OFFSET, 3, $sformatf("threshold %0d, offset -10 mV", target));
            if (trim <= nominal)
                fail($sformatf("offset -10 mV: code %0d, expected above %0d", trim, nominal));
        end

        // ok long after reset
        calibrate(threshold_for(49), 0.0, LATE_CYCLES, "late ok");

        // ok pulse between two edges, never sampled
        vref = threshold_for(77);
        hold_reset();
        repeat (20) @(negedge clk);
        #(PERIOD * 0.1) ok = 1'b1;
        #(PERIOD * 0.3) ok = 1'b0;
        repeat (20) @(negedge clk);
        ok = 1'b1;
        wait_done("unsampled ok pulse");
        check_code(vref, "unsampled ok pulse");

        // ok low for one cycle while settling, and again in bit 3: no restart
        vref = threshold_for(90);
        code = restarts;
        power_up(3);
        repeat (SYNC_CYCLES + 8) @(negedge clk);
        ok = 1'b0;
        @(negedge clk) ok = 1'b1;
        repeat (SETTLE_CYCLES + 3 * BIT_CYCLES) @(negedge clk);
        ok = 1'b0;
        @(negedge clk) ok = 1'b1;
        wait_done("ok dips");
        check_code(vref, "ok dips");
        if (restarts != code)
            fail("ok dips: a one-cycle dip restarted the search");

        // core lost for several cycles in the middle of bit 3, in a strobe
        // cycle of bit 1, and after done: each starts a new search
        for (int step = 0; step < 3; step++) begin
            vref = threshold_for(30 + 35 * step);
            code = restarts;
            power_up(3);
            case (step)
                0: repeat (SYNC_CYCLES + SETTLE_CYCLES + 3 * BIT_CYCLES + 7)  @(negedge clk);
                1: repeat (SYNC_CYCLES + SETTLE_CYCLES + 6 * BIT_CYCLES - 2)  @(negedge clk);
                2: repeat (RUN_CYCLES + 4)                                    @(negedge clk);
            endcase
            if (step == 2 && done !== 1'b1)
                fail("core lost after done: done is not high when ok falls");
            ok = 1'b0;
            repeat (LOST_CYCLES) @(negedge clk);
            if (done !== 1'b0 || en !== 1'b1 || trim !== WAIT_CODE)
                fail($sformatf("core lost %0d: done %b en %b trim %0d while ok is low",
                               step, done, en, trim));
            ok = 1'b1;
            wait_done($sformatf("core lost %0d", step));
            check_code(vref, $sformatf("core lost %0d", step));
            if (restarts != code + 1)
                fail($sformatf("core lost %0d: %0d restarts, expected one", step, restarts - code));
        end

        // reset inside a bit, in a strobe cycle and while done waits
        for (int step = 0; step < 3; step++) begin
            code = 20 + 41 * step;
            vref = threshold_for(127 - code);
            power_up(2);
            case (step)
                0: repeat (SYNC_CYCLES + SETTLE_CYCLES + 3 * BIT_CYCLES + 6) @(posedge clk);
                1: repeat (SYNC_CYCLES + SETTLE_CYCLES + 5 * BIT_CYCLES)     @(posedge clk);
                2: repeat (SYNC_CYCLES + SETTLE_CYCLES + SEARCH_CYCLES + 9)  @(posedge clk);
            endcase
            #(PERIOD * 0.3);
            if (step == 1 && strobe !== 1'b1)
                fail("reset 1 does not fall in a strobe cycle");
            if (step == 2 && (en !== 1'b0 || done !== 1'b0))
                fail("reset 2 does not fall between en and done");
            vref = threshold_for(code);
            reset_pulse();
            wait_done($sformatf("reset %0d", step));
            check_code(vref, $sformatf("reset %0d", step));
        end

        // second power-up after done, ok still high
        vref = threshold_for(5);
        @(posedge clk);
        #(PERIOD * 0.3);
        reset_pulse();
        wait_done("second power-up");
        check_code(vref, "second power-up");

        if (failures > SHOWN)
            $display("%0d further failures not shown", failures - SHOWN);
        $display("%0d cycles run", cycles);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
