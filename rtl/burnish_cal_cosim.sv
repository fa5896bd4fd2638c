//------------------------------------------------------------------------------
// burnish_cal_cosim.sv  Vector wrapper of burnish_cal for d_cosim
//------------------------------------------------------------------------------
// vlnggen reorders scalar ports, so the analog side sees one vector each way.
// d_cosim lists a vector MSB first: [track cmp ok rst_n clk] and
// [band3 band2 band1 band0 down up err hold done strobe en t6 t5 t4 t3 t2 t1 t0].
module burnish_cal_cosim (
    input  logic [4:0]  pins_in,
    output logic [17:0] pins_out
);

    burnish_cal cal (
        .clk    (pins_in[0]),
        .rst_n  (pins_in[1]),
        .ok     (pins_in[2]),
        .cmp    (pins_in[3]),
        .track  (pins_in[4]),
        .trim   (pins_out[6:0]),
        .en     (pins_out[7]),
        .strobe (pins_out[8]),
        .done   (pins_out[9]),
        .hold   (pins_out[10]),
        .err    (pins_out[11]),
        .up     (pins_out[12]),
        .down   (pins_out[13]),
        .band   (pins_out[17:14])
    );

endmodule
