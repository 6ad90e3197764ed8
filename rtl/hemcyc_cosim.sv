// The outputs are split in two vectors because the vlnggen shim tests output bits with an int
// shift, which fails above bit 31.
module hemcyc_cosim (
  input  logic [5:0]  din,
  output logic [31:0] dsw,
  output logic [12:0] dout
);

  hemcyc_ctrl ctrl (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .start   (din[2]),
    .cal_req (din[3]),
    .h       (din[4]),
    .l       (din[5]),
    .sw      (dsw),
    .cmp_en  (dout[0]),
    .code    (dout[10:1]),
    .valid   (dout[11]),
    .busy    (dout[12])
  );

endmodule
