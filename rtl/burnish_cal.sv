//------------------------------------------------------------------------------
// burnish_cal.sv  Power-up trim search of the bias core
//------------------------------------------------------------------------------
module burnish_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ok,
    input  logic       cmp,
    output logic [6:0] trim,
    output logic       en,
    output logic       hold,
    output logic       strobe,
    output logic       done,
    output logic       err
);

    typedef enum logic [2:0] {
        WAIT_CORE  = 3'd0,
        SETTLE     = 3'd1,
        SEARCH     = 3'd2,
        POWER_DOWN = 3'd3,
        FINISHED   = 3'd4
    } state_t;

    localparam logic [6:0] WAIT_CODE = 7'd0;
    localparam logic [6:0] MID_CODE  = 7'd64;
    localparam logic [6:0] TOP_CODE  = 7'd127;
    localparam logic [4:0] BIT_LAST  = 5'd15;
    localparam logic [4:0] DONE_LAST = 5'd31;

    state_t     state;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic [2:0] ok_sync;
    logic       core_lost;

    // ok synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ok_sync <= 3'b000;
        else        ok_sync <= {ok_sync[1:0], ok};
    end

    // ok low on two consecutive samples; a one-cycle glitch passes
    assign core_lost = !ok_sync[1] && !ok_sync[2];

    // search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= WAIT_CORE;
            count     <= 5'd0;
            bit_index <= 3'd6;
            trim      <= WAIT_CODE;
            en        <= 1'b1;
            hold      <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
            err       <= 1'b0;
        end else if (state != WAIT_CORE && core_lost) begin
            // A core lost after the wait starts the calibration again.
            state     <= WAIT_CORE;
            count     <= 5'd0;
            bit_index <= 3'd6;
            trim      <= WAIT_CODE;
            en        <= 1'b1;
            hold      <= 1'b0;
            strobe    <= 1'b0;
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
                end

                default: state <= WAIT_CORE;
            endcase
        end
    end

endmodule
