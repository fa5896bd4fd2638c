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
    localparam int         WAKE_CYCLES   = 32;
    localparam int         LOWER_CYCLES  = 16;
    localparam int         REST_CYCLES   = 32;
    localparam int         STEP_CYCLES   = WAKE_CYCLES + LOWER_CYCLES + REST_CYCLES;
    localparam int         TRACK_HIGH    = 4;
    localparam int         STEP_WAIT     = STEP_CYCLES + SYNC_CYCLES + 2;
    localparam int         QUIET_CYCLES  = 2000;
    localparam int         TRAIN_EDGES   = 4;
    localparam logic [6:0] WAIT_CODE     = 7'd0;
    localparam logic [6:0] MID_CODE      = 7'd64;

    localparam real        REXT          = 400e3;      // Ohm
    localparam real        INOM          = 1e-6;       // A at Rnom
    localparam real        FIXED         = 0.6;        // fixed part of the array, in Rnom
    localparam real        OFFSET        = 10e-3;      // V, about three codes

    logic       clk   = 1'b0;
    logic       rst_n;
    logic       ok    = 1'b0;
    logic       track = 1'b0;
    logic       cmp;

    int failures = 0;
    int cycles   = 0;

    `include "burnish_cal_dut.svh"

    // band pieces of each trim code, as the FSM reads them
    `include "burnish_band.svh"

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
    // the reset phase. en low forces the output low. up and down switch a
    // replica finger that moves the replica by one LSB at the present code,
    // as the code below or above would.
    always @(posedge strobe)
        latch <= pin_voltage(int'(trim) - int'(up) + int'(down)) > vref + offset;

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
    // The monitor keeps its own copy of the FSM's ok and track synchronisers:
    // the FSM leaves the wait when the second ok stage is high, starts again
    // when the second and third ok stages are both low after the wait, and
    // starts a tracking step after done when the second track stage is high
    // and the third low. step counts the cycles of a tracking step, 0 outside.
    int         age        = -1;
    logic       waiting    = 1'b1;
    logic [2:0] ok_seen    = 3'b000;
    logic [2:0] track_seen = 3'b000;
    int         restarts   = 0;
    int         step       = 0;
    int         steps      = 0;
    logic [6:0] last       = WAIT_CODE;
    logic [6:0] settled    = WAIT_CODE;
    logic       decision;
    logic       raised;
    logic       lowered;
    logic       gate_due   = 1'b0;
    logic       gate_known = 1'b0;
    bit         band_read [128];

    task automatic expect_outputs(input logic [6:0] code, input logic enable,
                                  input logic strobed, input logic finished,
                                  input string where);
        if (trim !== code || en !== enable || strobe !== strobed || done !== finished
                || hold !== 1'b0 || err !== 1'b0 || up !== 1'b0 || down !== 1'b0 || band !== 4'd0)
            fail($sformatf("%s: trim %0d en %b strobe %b done %b hold %b err %b up %b down %b band %0d, expected %0d %b %b %b 0 0 0 0 0",
                           where, trim, en, strobe, done, hold, err, up, down, band,
                           code, enable, strobed, finished));
    endtask

    always @(posedge clk) begin
        int cycle;
        int trial;
        int position;
        int index;
        logic [6:0] below;
        logic idle;
        logic rise;
        logic lost;
        logic ends;
        logic lowering;

        if (rst_n !== 1'b1) begin
            age        = -1;
            waiting    = 1'b1;
            ok_seen    = 3'b000;
            track_seen = 3'b000;
            step       = 0;
            gate_known = 1'b0;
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

                if (en !== 1'b1 || done !== 1'b0 || hold !== 1'b1 || err !== 1'b0
                        || up !== 1'b0 || down !== 1'b0 || band !== 4'd0)
                    fail($sformatf("bit %0d: en %b done %b hold %b err %b up %b down %b band %0d during the search",
                                   index, en, done, hold, err, up, down, band));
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
            else if (step == 0) begin
                if (trial == SEARCH_CYCLES) begin
                    if (trim[0] !== decision)
                        fail($sformatf("bit 0: kept %b, the comparator gave %b", trim[0], decision));
                    if ((trim >> 1) !== (last >> 1))
                        fail($sformatf("after t0: decided bits moved from %b to %b", last, trim));
                    settled = trim;
                end else if (trim !== settled)
                    fail($sformatf("after the search: trim %b, expected %b", trim, settled));

                if (en !== 1'b0 || strobe !== 1'b0 || hold !== 1'b0 || up !== 1'b0 || down !== 1'b0
                        || band !== 4'd0)
                    fail($sformatf("after the search: en %b strobe %b hold %b up %b down %b band %0d",
                                   en, strobe, hold, up, down, band));
                if (done !== (trial >= SEARCH_CYCLES + DONE_CYCLES))
                    fail($sformatf("%0d cycles after en fell: done %b", trial - SEARCH_CYCLES, done));
                if (err !== (done && (trim == WAIT_CODE || trim == 7'd127)))
                    fail($sformatf("after the search: err %b with done %b on code %0d", err, done, trim));
            end

            // tracking step: replica raised for 32 cycles, lowered for 16,
            // each strobed on its last cycle, then 32 cycles powered down
            else begin
                if (trim !== settled || done !== 1'b1 || hold !== 1'b0
                        || err !== (settled == WAIT_CODE || settled == 7'd127))
                    fail($sformatf("step cycle %0d: trim %0d done %b hold %b err %b, expected %0d 1 0 %b",
                                   step, trim, done, hold, err, settled,
                                   settled == WAIT_CODE || settled == 7'd127));
                if (en !== (step <= WAKE_CYCLES + LOWER_CYCLES)
                        || up !== (step <= WAKE_CYCLES)
                        || down !== (step > WAKE_CYCLES && step <= WAKE_CYCLES + LOWER_CYCLES)
                        || strobe !== (step == WAKE_CYCLES || step == WAKE_CYCLES + LOWER_CYCLES))
                    fail($sformatf("step cycle %0d: en %b up %b down %b strobe %b",
                                   step, en, up, down, strobe));

                // the pieces of the code being read leave with the base
                lowering = step > WAKE_CYCLES && step <= WAKE_CYCLES + LOWER_CYCLES;
                if (band !== (lowering ? band_code(settled) : 4'd0))
                    fail($sformatf("step cycle %0d on code %0d: band %0d, expected %0d",
                                   step, settled, band, lowering ? band_code(settled) : 4'd0));
                else if (lowering)
                    band_read[settled] = 1'b1;

                if (step == WAKE_CYCLES)
                    raised = cmp;
                if (step == WAKE_CYCLES + LOWER_CYCLES)
                    lowered = cmp;
            end

            // The gate must pass this edge exactly when the FSM has work at
            // it; the falling edge below counts what passed.
            idle       = !waiting && step == 0 && trial >= SEARCH_CYCLES + DONE_CYCLES;
            rise       = track_seen[1] === 1'b1 && track_seen[2] === 1'b0;
            lost       = ok_seen[1] === 1'b0 && ok_seen[2] === 1'b0;
            gate_due   = !idle || rise || lost;
            gate_known = 1'b1;

            // the FSM's own step at this edge
            ends = step == STEP_CYCLES;
            if (waiting) begin
                if (ok_seen[1] === 1'b1) begin
                    waiting = 1'b0;
                    age     = SYNC_CYCLES;
                end
            end else if (lost) begin
                waiting = 1'b1;
                age     = -1;
                step    = 0;
                restarts++;
            end else if (ends) begin
                // A below the band moves the code down, B above it moves it up.
                step = 0;
                steps++;
                if (!raised)
                    settled = (settled == WAIT_CODE) ? settled : settled - 7'd1;
                else if (lowered)
                    settled = (settled == 7'd127) ? settled : settled + 7'd1;
            end else if (step > 0)
                step++;
            else if (idle && rise)
                step = 1;
            ok_seen    = {ok_seen[1:0], ok};
            track_seen = {track_seen[1:0], track};
        end

        last = trim;
    end

    //--------------------------------------------------------------------------
    // Clock gate
    //--------------------------------------------------------------------------
    int gated_edges = 0;
    int gated_mark  = 0;
    int wakes       = 0;
    int strobes     = 0;

    always @(posedge dut.gated_clk) gated_edges++;
    always @(posedge en)            wakes++;
    always @(posedge strobe)        strobes++;

    // shortest spacing of two wake-ups after done, in cycles, 0 before two
    realtime wake_last     = -1.0;
    int      wake_shortest = 0;

    always @(posedge en)
        if (done === 1'b1) begin
            if (wake_last >= 0.0 && (wake_shortest == 0 || $realtime - wake_last < wake_shortest * PERIOD))
                wake_shortest = $rtoi(($realtime - wake_last) / PERIOD + 0.5);
            wake_last = $realtime;
        end

    always @(negedge clk) begin
        if (gate_known && rst_n === 1'b1 && gated_edges - gated_mark != int'(gate_due))
            fail($sformatf("gated clock: %0d edges at the last rising edge, %0d due",
                           gated_edges - gated_mark, gate_due));
        gated_mark = gated_edges;
    end

    // The enable may change only while the clock is low, half a cycle clear
    // of the rising edge that closes the cell's latch.
    always @(dut.gate_open)
        if (clk !== 1'b0)
            fail($sformatf("clock gate enable went to %b while the clock was high", dut.gate_open));

    //--------------------------------------------------------------------------
    // Band pieces against the down base
    //--------------------------------------------------------------------------
    // band may move only in a time step in which down moves too. Each change
    // is held until the next change of band or the next falling clock edge,
    // by which time down has settled.
    realtime band_moved = -1.0;
    realtime down_moved = -1.0;

    task automatic check_band_moved;
        if (band_moved >= 0.0 && band_moved != down_moved)
            fail($sformatf("band moved at %.1f ns without down (down last moved at %.1f ns)",
                           band_moved, down_moved));
        band_moved = -1.0;
    endtask

    always @(band) begin
        if (band_moved != $realtime)
            check_band_moved();
        band_moved = $realtime;
    end

    always @(down) down_moved = $realtime;

    always @(negedge clk) check_band_moved();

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
    // Tracking steps
    //--------------------------------------------------------------------------
    // track rises at a falling edge and falls a few cycles later
    task automatic pulse_track;
        @(negedge clk) track = 1'b1;
        repeat (TRACK_HIGH) @(negedge clk);
        track = 1'b0;
    endtask

    // one step against a moved target, with the code it must give
    task automatic track_step(input real threshold, input int expected, input string label);
        int wakes_before;
        int strobes_before;
        int steps_before;
        int gated_before;

        vref           = threshold;
        wakes_before   = wakes;
        strobes_before = strobes;
        steps_before   = steps;
        gated_before   = gated_edges;
        pulse_track();
        repeat (STEP_WAIT) @(negedge clk);

        if (steps != steps_before + 1 || wakes != wakes_before + 1)
            fail($sformatf("%s: %0d steps and %0d wake-ups, expected one each",
                           label, steps - steps_before, wakes - wakes_before));
        if (strobes != strobes_before + 2)
            fail($sformatf("%s: %0d strobes, expected 2", label, strobes - strobes_before));
        if (gated_edges != gated_before + STEP_CYCLES + 1)
            fail($sformatf("%s: %0d gated clock edges, expected %0d",
                           label, gated_edges - gated_before, STEP_CYCLES + 1));
        if (trim !== expected[6:0])
            fail($sformatf("%s: code %0d, expected %0d", label, trim, expected));
        if (err !== (expected == 0 || expected == 127))
            fail($sformatf("%s: err %b on code %0d", label, err, expected));
        if (en !== 1'b0 || up !== 1'b0 || down !== 1'b0 || done !== 1'b1)
            fail($sformatf("%s: en %b up %b down %b done %b after the step", label, en, up, down, done));
    endtask

    // Two rising edges of track, the second gap cycles after the first.
    task automatic track_pair(input real threshold, input int gap, input int expected,
                              input int wakeups, input string label);
        int wakes_before;

        vref         = threshold;
        wakes_before = wakes;
        pulse_track();
        repeat (gap - TRACK_HIGH - 1) @(negedge clk);
        pulse_track();
        repeat (2 * STEP_WAIT) @(negedge clk);

        if (wakes != wakes_before + wakeups)
            fail($sformatf("%s: %0d wake-ups, expected %0d", label, wakes - wakes_before, wakeups));
        if (trim !== expected[6:0])
            fail($sformatf("%s: code %0d, expected %0d", label, trim, expected));
    endtask

    // TRAIN_EDGES rising edges of track, gap cycles apart, with the steps
    // they started and the shortest spacing of those steps
    task automatic track_train(input real threshold, input int gap,
                               output int started, output int shortest);
        int wakes_before;

        vref          = threshold;
        wakes_before  = wakes;
        wake_last     = -1.0;
        wake_shortest = 0;
        for (int pulse = 0; pulse < TRAIN_EDGES; pulse++) begin
            pulse_track();
            repeat (gap - TRACK_HIGH - 1) @(negedge clk);
        end
        repeat (STEP_WAIT) @(negedge clk);
        started  = wakes - wakes_before;
        shortest = wake_shortest;
    endtask

    //--------------------------------------------------------------------------
    // Runs
    //--------------------------------------------------------------------------
    initial begin
        bit   reached [128];
        int   nominal;
        int   code;
        int   gated;
        int   rising [4];
        int   falling [6];
        int   started;
        int   shortest;
        int   spacing;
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

        //----------------------------------------------------------------------
        // Tracking after done
        //----------------------------------------------------------------------
        // track held low: no wake-up and no clock behind the gate
        calibrate(threshold_for(40), 0.0, 3, "before tracking");
        code  = wakes;
        gated = gated_edges;
        repeat (QUIET_CYCLES) @(negedge clk);
        if (wakes != code || gated_edges != gated || trim !== 7'd40 || done !== 1'b1)
            fail($sformatf("track held low: %0d wake-ups, %0d gated edges, code %0d, done %b",
                           wakes - code, gated_edges - gated, trim, done));

        // master inside the band: the code stays
        track_step(threshold_for(40), 40, "inside the band");
        track_step(threshold_for(39), 40, "inside the band, target one code below");

        // target three codes up, then five codes down from there
        rising = '{41, 42, 43, 43};
        foreach (rising[k])
            track_step(threshold_for(43), rising[k], $sformatf("target 43, step %0d", k + 1));
        falling = '{42, 41, 40, 39, 38, 38};
        foreach (falling[k])
            track_step(threshold_for(37), falling[k], $sformatf("target 37, step %0d", k + 1));

        // either end holds against a target beyond it, with err
        calibrate(pin_voltage(0) + 0.01, 0.0, 3, "tracking from code 0");
        track_step(pin_voltage(0) + 0.01, 0, "target above code 0");
        track_step(threshold_for(2), 1, "target 2 from code 0");
        track_step(threshold_for(2), 2, "target 2 from code 1");
        calibrate(pin_voltage(127) - 0.01, 0.0, 3, "tracking from code 127");
        track_step(pin_voltage(127) - 0.01, 127, "target below code 127");
        track_step(threshold_for(124), 126, "target 124 from code 127");
        track_step(threshold_for(124), 125, "target 124 from code 126");
        track_step(threshold_for(124), 125, "target 124 at code 125");

        // A second edge inside a step or in its last cycle is dropped, and
        // one a cycle later starts the next step.
        calibrate(threshold_for(60), 0.0, 3, "before close edges");
        track_pair(threshold_for(65), 24,              61, 1, "second edge in the wake-up");
        track_pair(threshold_for(65), STEP_CYCLES,     62, 1, "second edge in the last cycle");
        track_pair(threshold_for(65), STEP_CYCLES + 1, 64, 2, "second edge after the step");

        // an edge during the search, and track still high at done, give no step
        vref = threshold_for(70);
        power_up(3);
        repeat (SYNC_CYCLES + SETTLE_CYCLES + 20) @(negedge clk);
        pulse_track();
        repeat (20) @(negedge clk);
        track = 1'b1;
        wait_done("track during the search");
        check_code(vref, "track during the search");
        code = wakes;
        repeat (STEP_WAIT) @(negedge clk);
        track = 1'b0;
        repeat (STEP_WAIT) @(negedge clk);
        if (wakes != code || trim !== 7'd70)
            fail($sformatf("track during the search: %0d wake-ups after done, code %0d",
                           wakes - code, trim));
        track_step(threshold_for(72), 71, "first edge after done");

        // one-cycle ok dip inside a step: the step goes on
        calibrate(threshold_for(80), 0.0, 3, "before an ok dip");
        code = restarts;
        vref = threshold_for(83);
        @(negedge clk) track = 1'b1;
        repeat (SYNC_CYCLES + 30) @(negedge clk);
        track = 1'b0;
        ok    = 1'b0;
        @(negedge clk) ok = 1'b1;
        repeat (STEP_WAIT) @(negedge clk);
        if (restarts != code || trim !== 7'd81)
            fail($sformatf("ok dip in a step: %0d restarts, code %0d, expected 0 and 81",
                           restarts - code, trim));

        // core lost in step cycle 20, 40 and 60: the search starts again
        for (int phase = 0; phase < 3; phase++) begin
            calibrate(threshold_for(80), 0.0, 3, $sformatf("before core lost in a step %0d", phase));
            code = restarts;
            vref = threshold_for(84 + phase);
            @(negedge clk) track = 1'b1;
            repeat (SYNC_CYCLES + 20 + 20 * phase) @(negedge clk);
            track = 1'b0;
            ok    = 1'b0;
            repeat (LOST_CYCLES) @(negedge clk);
            if (done !== 1'b0 || en !== 1'b1 || trim !== WAIT_CODE || up !== 1'b0 || down !== 1'b0)
                fail($sformatf("core lost in a step %0d: done %b en %b trim %0d up %b down %b while ok is low",
                               phase, done, en, trim, up, down));
            ok = 1'b1;
            wait_done($sformatf("core lost in a step %0d", phase));
            check_code(vref, $sformatf("core lost in a step %0d", phase));
            if (restarts != code + 1)
                fail($sformatf("core lost in a step %0d: %0d restarts, expected one",
                               phase, restarts - code));
        end

        // reset in the lowered phase of a step, with the clock high
        calibrate(threshold_for(100), 0.0, 3, "before reset in a step");
        @(negedge clk) track = 1'b1;
        repeat (SYNC_CYCLES + 40) @(negedge clk);
        track = 1'b0;
        if (down !== 1'b1)
            fail("reset in a step does not fall in the lowered phase");
        @(posedge clk);
        #(PERIOD * 0.3);
        vref = threshold_for(20);
        reset_pulse();
        wait_done("reset in a step");
        check_code(vref, "reset in a step");

        //----------------------------------------------------------------------
        // Band pieces and step rate
        //----------------------------------------------------------------------
        // one step from every code, 0 to 127, against a target beyond 127
        calibrate(pin_voltage(0) + 0.01, 0.0, 3, "before the walk");
        for (int from = 0; from < 128; from++)
            track_step(pin_voltage(127) - 0.01, (from < 127) ? from + 1 : 127,
                       $sformatf("walk from code %0d", from));
        for (int from = 0; from < 128; from++)
            if (!band_read[from])
                fail($sformatf("band never read in a step from code %0d", from));

        // An edge inside a step is dropped, so below the spacing every other
        // edge of a train starts a step, and from it every edge does.
        calibrate(threshold_for(60), 0.0, 3, "before the step trains");
        spacing = 0;
        for (int gap = STEP_CYCLES - 1; gap <= STEP_CYCLES + 2; gap++) begin
            track_train(threshold_for(60), gap, started, shortest);
            if (spacing == 0 && started == TRAIN_EDGES) begin
                spacing = gap;
                if (shortest != gap)
                    fail($sformatf("train %0d cycles apart: steps %0d cycles apart", gap, shortest));
            end else if (spacing == 0 && started != (TRAIN_EDGES + 1) / 2)
                fail($sformatf("train %0d cycles apart: %0d steps from %0d edges, expected %0d",
                               gap, started, TRAIN_EDGES, (TRAIN_EDGES + 1) / 2));
            else if (spacing != 0 && started != TRAIN_EDGES)
                fail($sformatf("train %0d cycles apart: %0d steps from %0d edges",
                               gap, started, TRAIN_EDGES));
            if (trim !== 7'd60)
                fail($sformatf("train %0d cycles apart: code %0d, expected 60", gap, trim));
        end
        if (spacing != STEP_CYCLES + 1)
            fail($sformatf("fastest step rate: one step every %0d cycles, expected %0d",
                           spacing, STEP_CYCLES + 1));
        $display("fastest step rate: one step every %0d cycles", spacing);

        if (failures > SHOWN)
            $display("%0d further failures not shown", failures - SHOWN);
        $display("%0d cycles run", cycles);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
