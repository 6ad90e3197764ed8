// Two columns' controllers in one d_cosim instance. The vlnggen shim frees its VerilatedContext
// when setup returns and keeps the last outputs in static arrays, so a second d_cosim instance of
// a Verilator library corrupts the first and ngspice crashes. One instance holds both, and no
// output vector is wider than 32 bits because the shim tests output bits with an int shift.
module hemcyc_pair_cosim (
  input  logic [8:0]  din,
  output logic [31:0] dwn_a,
  output logic [31:0] dpn_a,
  output logic [14:0] dout_a,
  output logic [31:0] dwn_b,
  output logic [31:0] dpn_b,
  output logic [14:0] dout_b
);

  hemcyc_ctrl ctrl_a (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .start   (din[2]),
    .cal_req (din[3]),
    .tap2    (din[4]),
    .h       (din[5]),
    .l       (din[6]),
    .w_n     (dwn_a),
    .p_n     (dpn_a),
    .cmp_en  (dout_a[0]),
    .rfw_n   (dout_a[1]),
    .rfp_n   (dout_a[2]),
    .code    (dout_a[12:3]),
    .valid   (dout_a[13]),
    .busy    (dout_a[14])
  );

  hemcyc_ctrl ctrl_b (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .start   (din[2]),
    .cal_req (din[3]),
    .tap2    (din[4]),
    .h       (din[7]),
    .l       (din[8]),
    .w_n     (dwn_b),
    .p_n     (dpn_b),
    .cmp_en  (dout_b[0]),
    .rfw_n   (dout_b[1]),
    .rfp_n   (dout_b[2]),
    .code    (dout_b[12:3]),
    .valid   (dout_b[13]),
    .busy    (dout_b[14])
  );

endmodule
