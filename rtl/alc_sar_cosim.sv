// ============================================================================
// alc_sar_cosim.sv  alc_sar with one input and one output vector for d_cosim
// ============================================================================

`timescale 1ns/1ps

// d_cosim takes a vector's bits from its MSB down, so an instance lists
//   inputs  [cmp gain alc start rst_n clk]
//   outputs [gain_sw strobe done half code6 code5 code4 code3 code2 code1 code0]
module alc_sar_cosim (
    input  logic [5:0]  in,
    output logic [10:0] out
);

    alc_sar sar (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .start   (in[2]),
        .alc     (in[3]),
        .gain    (in[4]),
        .cmp     (in[5]),
        .code    (out[6:0]),
        .half    (out[7]),
        .done    (out[8]),
        .strobe  (out[9]),
        .gain_sw (out[10])
    );

endmodule
