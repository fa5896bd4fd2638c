//------------------------------------------------------------------------------
// burnish_cal_dut.svh  FSM outputs and instance shared by the testbenches
//------------------------------------------------------------------------------
// The including module declares clk, rst_n, ok, track and cmp.

    logic [6:0] trim;
    logic       en;
    logic       hold;
    logic       strobe;
    logic       up;
    logic       down;
    logic [3:0] band;
    logic       done;
    logic       err;

    burnish_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .ok     (ok),
        .track  (track),
        .cmp    (cmp),
        .trim   (trim),
        .en     (en),
        .hold   (hold),
        .strobe (strobe),
        .up     (up),
        .down   (down),
        .band   (band),
        .done   (done),
        .err    (err)
    );
