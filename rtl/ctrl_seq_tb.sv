`timescale 1ns / 1ps

module ctrl_seq_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        cal_req = 1'b0;
  logic        h = 1'b0;
  logic        l = 1'b0;
  logic        tap2;
  logic [31:0] w_n, p_n;
  logic        rfw_n, rfp_n;
  logic        cmp_en;
  logic [9:0]  code;
  logic        valid;
  logic        busy;

  hemcyc_ctrl dut (.*);

  always #25 clk = ~clk;

  // tap2 of the delay line in swnet
  localparam real TAP2 = 0.8;
  assign #(TAP2) tap2 = clk;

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
    "sr a1x b1o a2c b2i a3c b3z a4c b4z r1c q1o r2c q2o",
    "a1c b1o a2s b2o a3c b3z a4c b4z r1c q1o r2c q2o",
    "xr sr a3c b3z a4c b4z",
    "sr a1x b1(VR) a3x b3o a4c b4z",
    "a1c b1z a2s b2(VR) a4s b4o",
    "xr sr a1c b1z a2c b2z",
    "sr a1c b1z a2c b2z r1x q1o",
    "a1c b1o a2c b2o r1c q1z r2s q2o",
    "xr sr r1c q1z r2c q2z",
    "sr a1x b1o b2o a3x b3z b4z r1c q1o r2c q2o",
    "a1c b1o a2s b2o a3c b3z a4s b4z r1c q1o r2c q2o"
  };

  localparam int IDLE = 0, PH1 = 1, PH2 = 2, PH3 = 3, PH4 = 4, PH7 = 7, PHA = 10, PHC = 12;
  localparam int STARTUP = 16;

  int passed = 0;
  int failed = 0;

  // expected result of the clock after a conversion
  logic       valid_due = 1'b0;
  logic [9:0] code_held = '0;

  // offset register in quarter LSBs, and the calibration in progress
  int offset_due = 0;
  int cal_sum = 0;
  int cal_done = 0;

  int calibration_codes [16];

  // a start or cal_req for one clock after the conversion clock named by poke_clock
  int poke_clock = -1;
  bit poke_start = 1'b0;
  bit poke_cal = 1'b0;

  // outputs expected before the present edge
  logic [31:0] p_before;
  logic        rf_before = 1'b0;
  logic        enable_before = 1'b0;

  // The tap2 registers leave reset at the second rise of tap2 after rst_n, so the first two idle
  // clocks after a reset have no refresh.
  int synchronising = 2;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic logic [31:0] bit_of(input string name);
    for (int i = 0; i < 32; i++)
      if (names[i] == name)
        return 32'd1 << i;
    $fatal(1, "unknown switch %s", name);
  endfunction

  // vr is "p", "n" or "z". Each word is parsed once and kept, because parsing at every edge is slow.
  logic [31:0] known_words [128];
  bit          known [128];

  function automatic logic [31:0] expected_word(input int phase, input string vr, input bit cal);
    int key;
    key = phase * 8 + (vr == "p" ? 4 : vr == "n" ? 2 : 0) + cal;
    if (!known[key]) begin
      known_words[key] = parse_word(phase, vr, cal);
      known[key] = 1'b1;
    end
    return known_words[key];
  endfunction

  function automatic logic [31:0] parse_word(input int phase, input string vr, input bit cal);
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

  // mean offset of 16 codes against 511.25 in quarter LSBs, rounded half up and saturated
  function automatic int offset_of(input int sum);
    int quarters;
    quarters = int'($floor((sum - 8180) / 4.0 + 0.5));
    return quarters > 511 ? 511 : quarters < -512 ? -512 : quarters;
  endfunction

  function automatic logic [9:0] corrected(input logic [9:0] raw, input int offset);
    int result;
    result = int'(raw) - int'($floor(offset / 4.0 + 0.5));
    return result < 0 ? 10'd0 : result > 1023 ? 10'd1023 : 10'(result);
  endfunction

  // 511 in the form of a zero input, every other code with l wherever h
  task automatic decisions_for(input int target, output logic [9:0] hs, output logic [9:0] ls);
    hs = (target == 511) ? 10'd0 : 10'(target);
    ls = (target == 511) ? 10'h3ff : 10'(target);
  endtask

  // Called at a rising edge. W has held the phase's word since tap2's fall, and P, rfp and cmp_en
  // move at tap2's rise.
  task automatic check_edge(input int phase, input string vr, input bit cal, input logic refresh, input string where);
    logic [31:0] after;
    logic        enable;
    after  = expected_word(phase, vr, cal);
    enable = phase == PH3 || phase == PHC;

    #(TAP2 / 2);
    check(~w_n === after && rfw_n === !refresh,
          $sformatf("%s: W %08h before tap2, table gives %08h", where, ~w_n, after));
    check(~p_n === p_before && rfp_n === !rf_before && cmp_en === enable_before,
          {where, ": P, rfp or cmp_en moved before tap2"});

    #(1.0 - TAP2 / 2);
    check(^{w_n, p_n, rfw_n, rfp_n, cmp_en, code, valid, busy} !== 1'bx, {where, ": unknown output"});
    check(dut.offset === 10'(offset_due), $sformatf("%s: offset %0d, expected %0d", where, dut.offset, offset_due));
    check(~p_n === after, $sformatf("%s: P %08h, table gives %08h", where, ~p_n, after));
    check(~w_n === after && rfw_n === !refresh, {where, ": W moved before tap2's fall"});
    check(rfp_n === !refresh, {where, ": rfp"});
    check(cmp_en === enable, {where, ": cmp_en"});
    check(busy === (phase != IDLE), {where, ": busy"});
    check(valid === valid_due, {where, ": valid"});
    if (valid_due)
      check(code === code_held, $sformatf("%s: code %0d, expected %0d", where, code, code_held));
    else
      check(code === code_held, {where, ": code did not hold"});

    p_before      = after;
    rf_before     = refresh;
    enable_before = enable;
  endtask

  // one clock of idle, entered from the previous clock; rf toggles in idle
  task automatic idle_clock;
    @(posedge clk);
    check_edge(IDLE, "z", 1'b0, synchronising == 0 && !rf_before, "idle");
    if (synchronising > 0)
      synchronising--;
    valid_due = 1'b0;
    @(negedge clk);
    {h, l} = 2'($urandom);
  endtask

  // hs and ls hold the decisions with the first one as msb. Entered just after a negedge, in
  // the clock before PH1 when held, and left after the negedge of the last PHC. held means the
  // request is already in: from the count, from an earlier poke, from the calibration itself or
  // from chain, which requests the next conversion in the last PHB. Otherwise the request goes in
  // first, and the edge that registers it is one more idle clock.
  task automatic convert(input logic [9:0] hs, input logic [9:0] ls, input bit cal, input bit chain, input bit held);
    int    phase, cycle, decision;
    string vr;
    if (!held) begin
      start   = !cal;
      cal_req = cal;
      idle_clock();
      start   = 1'b0;
      cal_req = 1'b0;
    end
    vr = "z";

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
      check_edge(phase, vr, cal, phase == PH1 || phase == PH4 || phase == PH7 || phase == PHA,
                 $sformatf("clock %0d phase %0d", clock, phase));
      valid_due = 1'b0;

      // a calibration ignores cal_req, so it carries noise there
      @(negedge clk);
      start   = (poke_start && clock == poke_clock) || (chain && clock == 82);
      cal_req = (clock == poke_clock) ? poke_cal : cal && 1'($urandom);

      // decisions only count at the end of PH3 and PHC, so the comparator lines carry noise elsewhere
      if (phase == PH3 || phase == PHC) begin
        decision = (phase == PH3) ? 0 : cycle + 1;
        h = hs[9 - decision];
        l = ls[9 - decision];
      end else begin
        {h, l} = 2'($urandom);
      end
    end

    start      = 1'b0;
    cal_req    = 1'b0;
    poke_clock = -1;
    if (cal) begin
      cal_sum += combine(hs, ls);
      cal_done++;
      if (cal_done == 16) begin
        offset_due = offset_of(cal_sum);
        cal_sum    = 0;
        cal_done   = 0;
      end
    end else begin
      valid_due = 1'b1;
      code_held = corrected(combine(hs, ls), offset_due);
    end
  endtask

  // 16 calibration conversions of the codes in calibration_codes
  task automatic calibrate(input bit chain, input bit held);
    logic [9:0] hs, ls;
    for (int i = 0; i < 16; i++) begin
      decisions_for(calibration_codes[i], hs, ls);
      convert(hs, ls, 1'b1, i == 15 && chain, held || i > 0);
    end
  endtask

  // codes near 511 whose sum exceeds 16 * 511.25 by excess
  task automatic codes_near_zero(input int excess);
    int sum = 0;
    for (int i = 0; i < 15; i++) begin
      calibration_codes[i] = 511 + int'($urandom % 17) - 8;
      sum += calibration_codes[i];
    end
    calibration_codes[15] = 8180 + excess - sum;
  endtask

  task automatic convert_code(input int target, input bit chain, input bit held);
    logic [9:0] hs, ls;
    decisions_for(target, hs, ls);
    convert(hs, ls, 1'b0, chain, held);
  endtask

  // idle clocks of the start-up count, entered and left just after a negedge; start and cal_req
  // go in for one clock after the clock named by at, and a start given before stays up
  task automatic count_clocks(input int at, input bit go, input bit cal);
    for (int clock = 1; clock <= STARTUP; clock++) begin
      idle_clock();
      if (at > 0 && clock == at) begin
        start   = go;
        cal_req = cal;
      end else if (at > 0 && clock == at + 1) begin
        start   = 1'b0;
        cal_req = 1'b0;
      end
    end
  endtask

  // outputs of reset: the idle word on W and P, no refresh, and nothing else asserted
  function automatic bit reset_outputs();
    return ~w_n === expected_word(IDLE, "z", 1'b0) && ~p_n === expected_word(IDLE, "z", 1'b0)
           && {rfw_n, rfp_n, cmp_en, busy, valid} === 5'b11000 && code === 10'd0;
  endfunction

  // W moves only at tap2's fall and P only at tap2's rise, and P takes the W of half a clock before
  realtime     tap2_rose = -1.0, tap2_fell = -1.0;
  logic [31:0] w_seen;
  logic        rfw_seen;

  always @(negedge tap2) begin
    tap2_fell = $realtime;
    #0.1;
    w_seen   = ~w_n;
    rfw_seen = rfw_n;
  end

  always @(posedge tap2) begin
    tap2_rose = $realtime;
    #0.1;
    if (rst_n === 1'b1 && tap2_fell >= 0.0)
      check(~p_n === w_seen && rfp_n === rfw_seen,
            $sformatf("P %08h after tap2, W was %08h at tap2's fall", ~p_n, w_seen));
  end

  always @(w_n or rfw_n)
    if (rst_n === 1'b1)
      check($realtime == tap2_fell, "W moved away from tap2's fall");

  always @(p_n or rfp_n or cmp_en)
    if (rst_n === 1'b1)
      check($realtime == tap2_rose, "P or cmp_en moved away from tap2's rise");

  // clocks from PH1 to the last PHC, counted apart from the sequence above
  int since_ph1 = 0;
  int conversion_clocks = 0;

  always @(posedge clk) begin
    #1;
    if (valid)
      conversion_clocks = since_ph1;
    if (~p_n === expected_word(PH1, "z", 1'b0) || ~p_n === expected_word(PH1, "z", 1'b1))
      since_ph1 = 1;
    else
      since_ph1++;
  end

  logic [9:0] hs, ls;

  // excess of the 16 codes over 16 * 511.25, the register it gives and the correction in LSBs
  int rounding [8][3] = '{
    '{2, 1, 0}, '{-2, 0, 0}, '{-3, -1, 0}, '{5, 1, 0},
    '{6, 2, 1}, '{-6, -1, 0}, '{-10, -2, 0}, '{-14, -3, -1}
  };

  initial begin
    p_before = expected_word(IDLE, "z", 1'b0);

    // reset before any clock or tap edge
    #0.1;
    rst_n = 1'b0;
    #0.9;
    check(reset_outputs(), "outputs in reset");
    @(negedge clk);
    @(negedge clk);
    #1;
    check(reset_outputs(), "outputs in reset after clocks");
    rst_n = 1'b1;

    // start and cal_req in count clock 10: the calibration runs when the count ends, then the start
    count_clocks(10, 1'b1, 1'b1);
    codes_near_zero(23);
    calibrate(1'b0, 1'b1);
    check(offset_due == 6, "bench offset of +23/16 LSB");
    convert_code(729, 1'b0, 1'b1);
    idle_clock();
    check(conversion_clocks == 84, $sformatf("conversion took %0d clocks", conversion_clocks));
    check(code === 10'd727, $sformatf("729 after the calibration gives %0d, expected 727", code));
    idle_clock();

    // rounding of the register and of the correction, halves upward
    foreach (rounding[i]) begin
      codes_near_zero(rounding[i][0]);
      calibrate(1'b0, 1'b0);
      check(offset_due == rounding[i][1], $sformatf("bench offset for excess %0d", rounding[i][0]));
      idle_clock();
      check(dut.offset === 10'(rounding[i][1]),
            $sformatf("excess %0d gives offset %0d, expected %0d", rounding[i][0], dut.offset, rounding[i][1]));
      convert_code(600, 1'b0, 1'b0);
      idle_clock();
      check(code === 10'(600 - rounding[i][2]),
            $sformatf("600 with offset %0d gives %0d, expected %0d", rounding[i][1], code, 600 - rounding[i][2]));
    end

    // saturation at both ends, and codes clipped by the correction
    foreach (calibration_codes[i]) calibration_codes[i] = 1023;
    calibrate(1'b0, 1'b0);
    idle_clock();
    check(dut.offset === 10'sd511, "top saturation");
    convert_code(1023, 1'b0, 1'b0);
    idle_clock();
    check(code === 10'd895, $sformatf("1023 with offset 511 gives %0d", code));
    convert_code(100, 1'b0, 1'b0);
    idle_clock();
    check(code === 10'd0, $sformatf("100 with offset 511 gives %0d", code));
    foreach (calibration_codes[i]) calibration_codes[i] = 0;
    calibrate(1'b0, 1'b0);
    idle_clock();
    check(dut.offset === -10'sd512, "bottom saturation");
    convert_code(0, 1'b0, 1'b0);
    idle_clock();
    check(code === 10'd128, $sformatf("0 with offset -512 gives %0d", code));
    convert_code(1000, 1'b0, 1'b0);
    idle_clock();
    check(code === 10'd1023, $sformatf("1000 with offset -512 gives %0d", code));

    // no offset for the cases below, and a start at the end of the calibration goes straight on
    foreach (calibration_codes[i]) calibration_codes[i] = i < 4 ? 512 : 511;
    calibrate(1'b1, 1'b0);

    // example of the combination: B1 = 1001000100, B0 = 0100101010
    hs = 10'b1001000100;
    ls = 10'b0100101010 | hs;  // l is high wherever h is
    convert(hs, ls, 1'b0, 1'b0, 1'b1);
    check(dut.offset === 10'sd0, "zero offset");
    check(combine(hs, ls) == 10'd729, "bench combination of the example");
    idle_clock();
    check(conversion_clocks == 84, $sformatf("conversion took %0d clocks", conversion_clocks));
    check(code === 10'd729, $sformatf("example gives %0d, expected 729", code));
    idle_clock();

    // zero input, every decision h=0 l=1
    convert(10'b0000000000, 10'b1111111111, 1'b0, 1'b0, 1'b0);
    idle_clock();
    check(code === 10'd511, $sformatf("zero input gives %0d, expected 511", code));

    // every VR case, including h=1 with l=0
    hs = 10'b1100110011;
    ls = 10'b1010101010;
    convert(hs, ls, 1'b0, 1'b0, 1'b0);
    idle_clock();
    check(code === combine(hs, ls), "h=1 with l=0 counts as p");

    // full scale at both ends
    convert(10'b1111111111, 10'b1111111111, 1'b0, 1'b0, 1'b0);
    idle_clock();
    check(code === 10'd1023, $sformatf("top gives %0d", code));
    convert(10'b0000000000, 10'b0000000000, 1'b0, 1'b0, 1'b0);
    idle_clock();
    check(code === 10'd0, $sformatf("bottom gives %0d", code));

    // back to back, cal_req in the second conversion: its code comes out, then the calibration,
    // and a start at the end of that conversion waits for the calibration
    convert_code(511, 1'b1, 1'b0);
    poke_clock = 40;
    poke_cal   = 1'b1;
    poke_start = 1'b0;
    convert_code(300, 1'b1, 1'b1);
    check(conversion_clocks == 84, $sformatf("first of two took %0d clocks", conversion_clocks));
    codes_near_zero(-41);
    calibrate(1'b0, 1'b1);
    check(offset_due == -10, "bench offset of -41/16 LSB");
    check(code === 10'd300 && conversion_clocks == 84, $sformatf("second of two gives %0d", code));
    convert_code(729, 1'b0, 1'b1);
    idle_clock();
    check(conversion_clocks == 84, $sformatf("conversion after the calibration took %0d clocks", conversion_clocks));
    check(code === 10'd731, $sformatf("729 with offset -10 gives %0d, expected 731", code));
    idle_clock();

    // a start in the calibration is served after it
    codes_near_zero(0);
    for (int i = 0; i < 16; i++) begin
      logic [9:0] cal_hs, cal_ls;
      decisions_for(calibration_codes[i], cal_hs, cal_ls);
      if (i == 6) begin
        poke_clock = 17;
        poke_start = 1'b1;
        poke_cal   = 1'b0;
      end
      convert(cal_hs, cal_ls, 1'b1, 1'b0, i > 0);
    end
    convert_code(729, 1'b0, 1'b1);
    idle_clock();
    check(code === 10'd729, $sformatf("start in the calibration gives %0d, expected 729", code));
    idle_clock();

    // asynchronous reset in a calibration: the register is cleared and the calibration dropped
    foreach (calibration_codes[i]) calibration_codes[i] = 1023;
    calibrate(1'b0, 1'b0);
    idle_clock();
    check(dut.offset === 10'sd511, "offset before the reset");
    cal_req = 1'b1;
    repeat (300) @(negedge clk);
    cal_req = 1'b0;
    @(posedge clk);
    #(TAP2 / 2);
    rst_n = 1'b0;
    #0.1;
    check(reset_outputs() && dut.offset === 10'sd0, "reset in a calibration");
    @(negedge clk);
    rst_n = 1'b1;
    code_held     = '0;
    offset_due    = 0;
    cal_sum       = 0;
    cal_done      = 0;
    p_before      = expected_word(IDLE, "z", 1'b0);
    rf_before     = 1'b0;
    enable_before = 1'b0;
    synchronising = 2;
    count_clocks(0, 1'b0, 1'b0);
    convert_code(729, 1'b0, 1'b0);
    idle_clock();
    check(code === 10'd729, "conversion after a reset in a calibration");
    idle_clock();

    // asynchronous reset in a conversion, between an edge and its tap2
    start = 1'b1;
    repeat (10) @(negedge clk);
    start = 1'b0;
    @(posedge clk);
    #(TAP2 / 2);
    rst_n = 1'b0;
    #0.1;
    check(reset_outputs(), "reset in a conversion");
    @(negedge clk);
    rst_n = 1'b1;
    code_held     = '0;
    p_before      = expected_word(IDLE, "z", 1'b0);
    rf_before     = 1'b0;
    enable_before = 1'b0;
    synchronising = 2;

    // a start held through the whole count
    start = 1'b1;
    count_clocks(0, 1'b0, 1'b0);
    start = 1'b0;
    convert(10'b1001000100, 10'b1101101110, 1'b0, 1'b0, 1'b1);
    idle_clock();
    check(code === 10'd729, "conversion after a reset");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "ctrl_seq_tb failed");
    $finish;
  end

endmodule
