//------------------------------------------------------------------------------
// burnish_cal.sv  Trim search and background tracking of the bias core
//------------------------------------------------------------------------------
module burnish_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ok,
    input  logic       track,
    input  logic       cmp,
    output logic [6:0] trim,
    output logic       en,
    output logic       hold,
    output logic       strobe,
    output logic       up,
    output logic       down,
    output logic [3:0] band,
    output logic       done,
    output logic       err
);

    typedef enum logic [2:0] {
        WAIT_CORE  = 3'd0,
        SETTLE     = 3'd1,
        SEARCH     = 3'd2,
        POWER_DOWN = 3'd3,
        FINISHED   = 3'd4,
        TRACK_UP   = 3'd5,
        TRACK_DOWN = 3'd6,
        TRACK_REST = 3'd7
    } state_t;

    localparam logic [6:0] WAIT_CODE   = 7'd0;
    localparam logic [6:0] MID_CODE    = 7'd64;
    localparam logic [6:0] BOTTOM_CODE = 7'd0;
    localparam logic [6:0] TOP_CODE    = 7'd127;
    localparam logic [4:0] BIT_LAST    = 5'd15;
    localparam logic [4:0] DONE_LAST   = 5'd31;
    localparam logic [4:0] WAKE_LAST   = 5'd31;
    localparam logic [4:0] LOWER_LAST  = 5'd15;
    localparam logic [4:0] REST_LAST   = 5'd31;

    state_t     state;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic [2:0] ok_sync;
    logic [2:0] track_sync;
    logic       core_lost;
    logic       track_rise;
    logic       master_low;
    logic       master_high;
    logic [6:0] tracked;
    logic       gate_open;
    logic       gated_clk;

    // band pieces of each trim code, generated
    `include "burnish_band.svh"

    //--------------------------------------------------------------------------
    // Synchronisers on the free clock
    //--------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ok_sync    <= 3'b000;
            track_sync <= 3'b000;
        end else begin
            ok_sync    <= {ok_sync[1:0], ok};
            track_sync <= {track_sync[1:0], track};
        end
    end

    // ok low on two consecutive samples; a one-cycle glitch passes
    assign core_lost  = !ok_sync[1] && !ok_sync[2];
    assign track_rise = track_sync[1] && !track_sync[2];

    //--------------------------------------------------------------------------
    // Clock gate
    //--------------------------------------------------------------------------
    // The enable has no reset, so that it changes only while the clock is low.
    // The reset state asks for the open gate, which the first falling edge
    // then gives, and the registers behind the gate reset without a clock.
    always_ff @(negedge clk)
        gate_open <= (state != FINISHED) || track_rise || core_lost;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (gate_open)
    );

    //--------------------------------------------------------------------------
    // Tracking step result
    //--------------------------------------------------------------------------
    // one code a step, held at either end
    always_comb begin
        tracked = trim;
        if (master_low) begin
            if (trim != BOTTOM_CODE)
                tracked = trim - 7'd1;
        end else if (master_high) begin
            if (trim != TOP_CODE)
                tracked = trim + 7'd1;
        end
    end

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= WAIT_CORE;
            count       <= 5'd0;
            bit_index   <= 3'd6;
            trim        <= WAIT_CODE;
            en          <= 1'b1;
            hold        <= 1'b0;
            strobe      <= 1'b0;
            up          <= 1'b0;
            down        <= 1'b0;
            band        <= 4'd0;
            master_low  <= 1'b0;
            master_high <= 1'b0;
            done        <= 1'b0;
            err         <= 1'b0;
        end else if (state != WAIT_CORE && core_lost) begin
            // A core lost after the wait starts the calibration again.
            state     <= WAIT_CORE;
            count     <= 5'd0;
            bit_index <= 3'd6;
            trim      <= WAIT_CODE;
            en        <= 1'b1;
            hold      <= 1'b0;
            strobe    <= 1'b0;
            up        <= 1'b0;
            down      <= 1'b0;
            band      <= 4'd0;
            done      <= 1'b0;
            err       <= 1'b0;
        end else begin
            count  <= count + 5'd1;
            strobe <= (state == SEARCH) && (count == BIT_LAST - 5'd1);

            case (state)
                // Code 0 gives the waiting core the most current, well above
                // the start-up's threshold.
                WAIT_CORE: begin
                    count <= 5'd0;
                    if (ok_sync[1]) begin
                        state <= SETTLE;
                        trim  <= MID_CODE;
                    end
                end

                // Code 64 is held here so that the trial of t6 starts without a step.
                SETTLE: begin
                    if (count == BIT_LAST) begin
                        state     <= SEARCH;
                        count     <= 5'd0;
                        bit_index <= 3'd6;
                        hold      <= 1'b1;
                    end
                end

                // V(PIN) above VREF means too much current, so the bit is kept.
                SEARCH: begin
                    if (count == BIT_LAST) begin
                        count           <= 5'd0;
                        trim[bit_index] <= cmp;
                        if (bit_index == 3'd0) begin
                            state <= POWER_DOWN;
                            en    <= 1'b0;
                            hold  <= 1'b0;
                        end else begin
                            bit_index           <= bit_index - 3'd1;
                            trim[bit_index - 1] <= 1'b1;
                        end
                    end
                end

                // The power-down and the branch gates' join move the mirror
                // gates, so done waits 32 cycles for the branches to settle.
                POWER_DOWN: begin
                    if (count == DONE_LAST) begin
                        state <= FINISHED;
                        done  <= 1'b1;
                        err   <= (trim == WAIT_CODE) || (trim == TOP_CODE);
                    end
                end

                FINISHED: begin
                    count <= 5'd0;
                    if (track_rise) begin
                        state <= TRACK_UP;
                        en    <= 1'b1;
                        up    <= 1'b1;
                    end
                end

                // The replica, the pin and the comparator wake from off, so
                // the first decision waits 32 cycles. hold stays low
                // throughout, and the branches follow the master.
                TRACK_UP: begin
                    strobe <= (count == WAKE_LAST - 5'd1);
                    if (count == WAKE_LAST) begin
                        state      <= TRACK_DOWN;
                        count      <= 5'd0;
                        up         <= 1'b0;
                        down       <= 1'b1;
                        band       <= band_code(trim);
                        master_low <= !cmp;
                    end
                end

                TRACK_DOWN: begin
                    strobe <= (count == LOWER_LAST - 5'd1);
                    if (count == LOWER_LAST) begin
                        state       <= TRACK_REST;
                        count       <= 5'd0;
                        en          <= 1'b0;
                        down        <= 1'b0;
                        band        <= 4'd0;
                        master_high <= cmp;
                    end
                end

                // The code moves only once the replica is off and the power-down
                // has settled, so the two steps do not add up on the branches.
                TRACK_REST: begin
                    if (count == REST_LAST) begin
                        state <= FINISHED;
                        count <= 5'd0;
                        trim  <= tracked;
                        err   <= (tracked == BOTTOM_CODE) || (tracked == TOP_CODE);
                    end
                end
            endcase
        end
    end

endmodule
