`timescale 1ns / 1ps

module ctrl_reset;

  localparam real PERIOD = 50.0;
  localparam int  CONVERSION = 84;
  localparam int  CALIBRATION = 16 * CONVERSION;

  // every input starts unknown
  logic        clk, rst_n, start, cal_req, h, l;
  logic        tap2, rfw_n, rfp_n, cmp_en, valid, busy;
  logic [31:0] w_n, p_n;
  logic [9:0]  code;
  bit          running = 1'b0;

  always #(PERIOD / 2)
    if (running) clk = !clk;

  // tap2 of the switch network's delay line at tt
  assign #0.82 tap2 = clk;

  hemcyc_ctrl ctrl (.*);

  // every output, a little after every edge of clk and tap2
  int unknown_outputs = 0;
  int samples = 0;
  bit armed = 1'b0;

  task automatic note(input bit unknown, input string name, inout string list);
    if (unknown) begin
      unknown_outputs++;
      list = {list, " ", name};
    end
  endtask

  task automatic sample;
    string list;
    list = "";
    samples++;
    note(^w_n === 1'bx, "w_n", list);
    note(^p_n === 1'bx, "p_n", list);
    note(^rfw_n === 1'bx, "rfw_n", list);
    note(^rfp_n === 1'bx, "rfp_n", list);
    note(^cmp_en === 1'bx, "cmp_en", list);
    note(^code === 1'bx, "code", list);
    note(^valid === 1'bx, "valid", list);
    note(^busy === 1'bx, "busy", list);
    if (list != "")
      $display("unknown at %.3f ns:%s", $realtime, list);
  endtask

  always @(clk or tap2)
    if (armed) begin
      #0.1;
      sample();
    end

  // The comparator holds a decision from the strobe at the falling edge until just after the
  // rising edge that registers it. The rest of the time h and l are unknown.
  always @(negedge clk)
    if (rst_n === 1'b1 && cmp_en === 1'b1)
      case ($urandom % 3)
        0: {h, l} = 2'b00;
        1: {h, l} = 2'b01;
        default: {h, l} = 2'b11;
      endcase

  always @(posedge clk) begin
    #1;
    h = 1'bx;
    l = 1'bx;
  end

  // what the sequence went through, so that a run that skipped a part cannot pass
  int valids = 0;
  int busy_run = 0;
  int longest_busy = 0;

  always @(posedge clk) begin
    #0.1;
    if (valid === 1'b1) valids++;
    busy_run = (busy === 1'b1) ? busy_run + 1 : 0;
    if (busy_run > longest_busy) longest_busy = busy_run;
  end

  task automatic pulse_start;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic pulse_cal;
    @(negedge clk) cal_req = 1'b1;
    @(negedge clk) cal_req = 1'b0;
  endtask

  task automatic reset_before_tap2(input int clocks);
    @(posedge clk);
    #0.6;
    rst_n = 1'b0;
    repeat (clocks) @(negedge clk);
    rst_n = 1'b1;
  endtask

  initial begin
    // power-up: reset goes low with every other input unknown, and the check starts one clock later
    #1;
    rst_n = 1'b0;
    #(PERIOD);
    armed = 1'b1;
    sample();
    #(PERIOD);

    // inputs driven, reset still low
    clk     = 1'b0;
    start   = 1'b0;
    cal_req = 1'b0;
    running = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // count, one conversion, one calibration
    repeat (20) @(negedge clk);
    pulse_start();
    repeat (CONVERSION + 4) @(negedge clk);
    pulse_cal();
    repeat (CALIBRATION + 4) @(negedge clk);

    // reset in a conversion, then a start in the count
    pulse_start();
    repeat (30) @(negedge clk);
    reset_before_tap2(2);
    repeat (4) @(negedge clk);
    pulse_start();
    repeat (16 + CONVERSION + 4) @(negedge clk);

    // reset in a calibration
    pulse_cal();
    repeat (5 * CONVERSION) @(negedge clk);
    reset_before_tap2(1);
    repeat (20) @(negedge clk);

    if (valids != 2 || longest_busy < CALIBRATION)
      $fatal(1, "ctrl_reset: %0d codes and %0d busy clocks, so the sequence did not run", valids, longest_busy);
    $display("%0d samples of eight outputs", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
