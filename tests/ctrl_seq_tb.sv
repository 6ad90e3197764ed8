`timescale 1ns / 1ps

module ctrl_seq_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        cal_req = 1'b0;
  logic        h = 1'b0;
  logic        l = 1'b0;
  logic [31:0] sw;
  logic        cmp_en;
  logic [9:0]  code;
  logic        valid;
  logic        busy;

  hemcyc_ctrl dut (.*);

  always #25 clk = ~clk;

  // bit order of the control word
  string names [0:31] = '{
    "xr", "sr", "a1x", "a1c", "b1i", "b1o", "b1p", "b1n", "b1z",
    "a2s", "a2c", "b2i", "b2o", "b2p", "b2n", "b2z",
    "a3x", "a3c", "b3o", "b3z", "a4s", "a4c", "b4o", "b4z",
    "r1x", "r1c", "q1o", "q1z", "r2s", "r2c", "q2o", "q2z"
  };

  // closed switches of idle, PH1 to PH9, PHA, PHB and PHC
  string phase_table [0:12] = '{
    "xr sr a1c b1z a2c b2z a3c b3z a4c b4z r1c q1z r2c q2z",
    "xr sr a1c b1i a2c b2i a3c b3z a4c b4z r1c q1z r2c q2z",
    "sr a1x b1o a2c b2i a3c b3z a4c b4z r1c q1z r2c q2z",
    "a1c b1o a2s b2o a3c b3z a4c b4z r1c q1o r2c q2o",
    "xr sr a3c b3z a4c b4z",
    "sr a1x b1(VR) a3x b3o a4c b4z",
    "a1c b1z a2s b2(VR) a4s b4o",
    "xr sr a1c b1z a2c b2z",
    "sr a1c b1z a2c b2z r1x q1o",
    "a1c b1o a2c b2o r1c q1z r2s q2o",
    "xr sr r1c q1z r2c q2z",
    "sr a1x b1o a3x b3z r1c q1z r2c q2z",
    "a1c b1o a2s b2o a3c b3z a4s b4z r1c q1o r2c q2o"
  };

  localparam int IDLE = 0, PH1 = 1, PH2 = 2, PH3 = 3, PH4 = 4, PHC = 12;

  int passed = 0;
  int failed = 0;

  // expected result of the clock after a conversion
  logic       valid_due = 1'b0;
  logic [9:0] code_held = '0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  function automatic logic [31:0] bit_of(input string name);
    for (int i = 0; i < 32; i++)
      if (names[i] == name)
        return 32'd1 << i;
    $fatal(1, "unknown switch %s", name);
  endfunction

  // vr is "p", "n" or "z"
  function automatic logic [31:0] expected_word(input int phase, input string vr, input bit cal);
    string closed, token;
    logic [31:0] word;
    int first;
    closed = {phase_table[phase], " "};
    word = '0;
    first = 0;
    for (int i = 0; i < closed.len(); i++) begin
      if (closed[i] == " ") begin
        token = closed.substr(first, i - 1);
        first = i + 1;
        if (token == "b1(VR)")
          token = {"b1", vr};
        if (token == "b2(VR)")
          token = {"b2", vr};
        if (cal && (phase == PH1 || phase == PH2)) begin
          if (token == "b1i")
            token = "b1z";
          if (token == "b2i")
            token = "b2z";
        end
        word |= bit_of(token);
      end
    end
    return word;
  endfunction

  function automatic string vr_of(input logic high, input logic low);
    if (high)
      return "p";
    else if (low)
      return "z";
    else
      return "n";
  endfunction

  function automatic logic [9:0] combine(input logic [9:0] hs, input logic [9:0] ls);
    return (hs + ((ls & ~hs) >> 1));
  endfunction

  task automatic check_outputs(input int phase, input string vr, input bit cal, input string where);
    check(^{sw, cmp_en, code, valid, busy} !== 1'bx, {where, ": unknown output"});
    check(sw === expected_word(phase, vr, cal),
          $sformatf("%s: sw %08h, table gives %08h", where, sw, expected_word(phase, vr, cal)));
    check(cmp_en === (phase == PH3 || phase == PHC), {where, ": cmp_en"});
    check(busy === (phase != IDLE), {where, ": busy"});
    check(valid === valid_due, {where, ": valid"});
    if (valid_due)
      check(code === code_held, $sformatf("%s: code %0d, expected %0d", where, code, code_held));
    else
      check(code === code_held, {where, ": code did not hold"});
  endtask

  // one clock of idle, entered from the previous clock
  task automatic idle_clock;
    @(posedge clk);
    #1;
    check_outputs(IDLE, "z", 1'b0, "idle");
    valid_due = 1'b0;
    @(negedge clk);
    {h, l} = 2'($urandom);
  endtask

  // hs and ls hold the decisions with the first one as msb. Entered just after a negedge, in
  // the clock before PH1, and left after the negedge of the last PHC, so chain can request the
  // next conversion on time.
  task automatic convert(input logic [9:0] hs, input logic [9:0] ls, input bit cal, input bit chain);
    int    phase, cycle, decision;
    string vr;
    start   = 1'b1;
    cal_req = cal;
    vr      = "z";

    for (int clock = 0; clock < 84; clock++) begin
      if (clock < 3) begin
        phase = PH1 + clock;
        cycle = -1;
      end else begin
        phase = PH4 + (clock - 3) % 9;
        cycle = (clock - 3) / 9;
      end
      if (phase == PH4)
        vr = vr_of(hs[9 - cycle], ls[9 - cycle]);

      @(posedge clk);
      #1;
      check_outputs(phase, vr, cal, $sformatf("clock %0d phase %0d", clock, phase));
      valid_due = 1'b0;

      @(negedge clk);
      start   = 1'b0;
      cal_req = $urandom;

      // decisions only count at the end of PH3 and PHC, so the comparator lines carry noise elsewhere
      if (phase == PH3 || phase == PHC) begin
        decision = (phase == PH3) ? 0 : cycle + 1;
        h = hs[9 - decision];
        l = ls[9 - decision];
      end else begin
        {h, l} = 2'($urandom);
      end
    end

    start     = chain;
    cal_req   = 1'b0;
    valid_due = 1'b1;
    code_held = combine(hs, ls);
  endtask

  // clocks from PH1 to the last PHC, counted apart from the sequence above
  int since_ph1 = 0;
  int conversion_clocks = 0;

  always @(posedge clk) begin
    #1;
    if (valid)
      conversion_clocks = since_ph1;
    if (sw === expected_word(PH1, "z", 1'b0) || sw === expected_word(PH1, "z", 1'b1))
      since_ph1 = 1;
    else
      since_ph1++;
  end

  logic [9:0] hs, ls;

  initial begin
    // reset over two edges
    @(negedge clk);
    @(negedge clk);
    #1;
    check(^{sw, cmp_en, code, valid, busy} !== 1'bx, "unknown output in reset");
    check(sw === expected_word(IDLE, "z", 1'b0), "idle word in reset");
    rst_n = 1'b1;
    idle_clock();
    idle_clock();

    // example of the combination: B1 = 1001000100, B0 = 0100101010
    hs = 10'b1001000100;
    ls = 10'b0100101010 | hs;  // l is high wherever h is
    convert(hs, ls, 1'b0, 1'b0);
    check(combine(hs, ls) == 10'd729, "bench combination of the example");
    idle_clock();
    check(conversion_clocks == 84, $sformatf("conversion took %0d clocks", conversion_clocks));
    check(code === 10'd729, $sformatf("example gives %0d, expected 729", code));
    idle_clock();

    // zero input, every decision h=0 l=1
    convert(10'b0000000000, 10'b1111111111, 1'b0, 1'b0);
    idle_clock();
    check(code === 10'd511, $sformatf("zero input gives %0d, expected 511", code));

    // every VR case, including h=1 with l=0
    hs = 10'b1100110011;
    ls = 10'b1010101010;
    convert(hs, ls, 1'b0, 1'b0);
    idle_clock();
    check(code === combine(hs, ls), "h=1 with l=0 counts as p");

    // full scale at both ends
    convert(10'b1111111111, 10'b1111111111, 1'b0, 1'b0);
    idle_clock();
    check(code === 10'd1023, $sformatf("top gives %0d", code));
    convert(10'b0000000000, 10'b0000000000, 1'b0, 1'b0);
    idle_clock();
    check(code === 10'd0, $sformatf("bottom gives %0d", code));

    // back to back, the second one in calibration
    convert(10'b0000000000, 10'b1111111111, 1'b0, 1'b1);
    convert(10'b0111111111, 10'b1111111111, 1'b1, 1'b1);
    check(conversion_clocks == 84, $sformatf("first of three took %0d clocks", conversion_clocks));
    convert(10'b1001000100, 10'b1101101110, 1'b0, 1'b0);
    check(conversion_clocks == 84, $sformatf("second of three took %0d clocks", conversion_clocks));
    idle_clock();
    check(conversion_clocks == 84, $sformatf("third of three took %0d clocks", conversion_clocks));
    check(code === 10'd729, "third of three");
    idle_clock();

    // asynchronous reset in a conversion
    start = 1'b1;
    repeat (10) @(negedge clk);
    start = 1'b0;
    #5;
    rst_n = 1'b0;
    #1;
    check(sw === expected_word(IDLE, "z", 1'b0) && !busy && !valid && !cmp_en && code === 10'd0,
          "reset in a conversion");
    @(negedge clk);
    rst_n = 1'b1;
    code_held = '0;
    idle_clock();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "ctrl_seq_tb failed");
    $finish;
  end

endmodule
