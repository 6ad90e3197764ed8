// The outputs are split in vectors of at most 32 bits because the vlnggen shim tests output bits
// with an int shift, which fails above bit 31.
module hemcyc_cosim (
  input  logic [6:0]  din,
  output logic [31:0] dwn,
  output logic [31:0] dpn,
  output logic [14:0] dout
);

  hemcyc_ctrl ctrl (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .start   (din[2]),
    .cal_req (din[3]),
    .h       (din[4]),
    .l       (din[5]),
    .tap2    (din[6]),
    .w_n     (dwn),
    .p_n     (dpn),
    .cmp_en  (dout[0]),
    .rfw_n   (dout[1]),
    .rfp_n   (dout[2]),
    .code    (dout[12:3]),
    .valid   (dout[13]),
    .busy    (dout[14])
  );

endmodule
