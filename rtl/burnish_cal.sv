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
    output logic       strobe,
    output logic       done
);

    typedef enum logic [2:0] {
        WAIT_CORE  = 3'd0,
        SETTLE     = 3'd1,
        SEARCH     = 3'd2,
        POWER_DOWN = 3'd3,
        FINISHED   = 3'd4
    } state_t;

    localparam logic [6:0] MID_CODE = 7'd64;

    state_t     state;
    logic [3:0] count;
    logic [2:0] bit_index;
    logic [1:0] ok_sync;

    // ok synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ok_sync <= 2'b00;
        else        ok_sync <= {ok_sync[0], ok};
    end

    // search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= WAIT_CORE;
            count     <= 4'd0;
            bit_index <= 3'd6;
            trim      <= MID_CODE;
            en        <= 1'b1;
            strobe    <= 1'b0;
            done      <= 1'b0;
        end else begin
            count  <= count + 4'd1;
            strobe <= (state == SEARCH) && (count == 4'd14);

            case (state)
                WAIT_CORE: begin
                    count <= 4'd0;
                    if (ok_sync[1]) state <= SETTLE;
                end

                // Code 64 is held here so that the trial of t6 starts without a step.
                SETTLE: begin
                    if (count == 4'd15) begin
                        state     <= SEARCH;
                        bit_index <= 3'd6;
                        trim      <= MID_CODE;
                    end
                end

                // V(PIN) above VREF means too much current, so the bit is kept.
                SEARCH: begin
                    if (count == 4'd15) begin
                        trim[bit_index] <= cmp;
                        if (bit_index == 3'd0) begin
                            state <= POWER_DOWN;
                            en    <= 1'b0;
                        end else begin
                            bit_index            <= bit_index - 3'd1;
                            trim[bit_index - 1]  <= 1'b1;
                        end
                    end
                end

                // The replica and comparator power-down kicks the mirror
                // gates, so done waits 16 cycles for the branches to settle.
                POWER_DOWN: begin
                    if (count == 4'd15) begin
                        state <= FINISHED;
                        done  <= 1'b1;
                    end
                end

                FINISHED: begin
                    count <= 4'd0;
                end

                default: state <= WAIT_CORE;
            endcase
        end
    end

endmodule
