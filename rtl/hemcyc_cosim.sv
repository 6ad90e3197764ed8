// The outputs are split in two vectors because the vlnggen shim tests output bits with an int
// shift, which fails above bit 31.
module hemcyc_cosim (
  input  logic [7:0]  din,
  output logic [31:0] dsw,
  output logic [13:0] dout
);

  hemcyc_ctrl ctrl (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .start   (din[2]),
    .cal_req (din[3]),
    .h       (din[4]),
    .l       (din[5]),
    .tap1    (din[6]),
    .tap2    (din[7]),
    .sw      (dsw),
    .rf      (dout[1]),
    .cmp_en  (dout[0]),
    .code    (dout[11:2]),
    .valid   (dout[12]),
    .busy    (dout[13])
  );

endmodule
