// Two columns' controllers in one d_cosim instance. The vlnggen shim frees its VerilatedContext
// when setup returns and keeps the last outputs in static arrays, so a second d_cosim instance of
// a Verilator library corrupts the first and ngspice crashes. One instance holds both.
module hemcyc_pair_cosim (
  input  logic [9:0]  din,
  output logic [31:0] dsw_a,
  output logic [13:0] dout_a,
  output logic [31:0] dsw_b,
  output logic [13:0] dout_b
);

  hemcyc_ctrl ctrl_a (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .start   (din[2]),
    .cal_req (din[3]),
    .h       (din[6]),
    .l       (din[7]),
    .tap1    (din[4]),
    .tap2    (din[5]),
    .sw      (dsw_a),
    .rf      (dout_a[1]),
    .cmp_en  (dout_a[0]),
    .code    (dout_a[11:2]),
    .valid   (dout_a[12]),
    .busy    (dout_a[13])
  );

  hemcyc_ctrl ctrl_b (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .start   (din[2]),
    .cal_req (din[3]),
    .h       (din[8]),
    .l       (din[9]),
    .tap1    (din[4]),
    .tap2    (din[5]),
    .sw      (dsw_b),
    .rf      (dout_b[1]),
    .cmp_en  (dout_b[0]),
    .code    (dout_b[11:2]),
    .valid   (dout_b[12]),
    .busy    (dout_b[13])
  );

endmodule
