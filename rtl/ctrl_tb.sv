`timescale 1ns / 1ps

module ctrl_tb;

  `include "hemcyc_phases.svh"

  localparam real LSB = 0.8 / 1024;
  localparam real PERIOD = 50.0;
  localparam int  CONVERSION = 84;
  localparam int  CALIBRATION = 16 * CONVERSION;

  // every scenario ends well inside this, so reaching it means the bench is stuck
  localparam int  CLOCK_LIMIT = 60000;

  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, cal_req = 1'b0;
  logic        h, l, tap2, rfw_n, rfp_n, cmp_en, valid, busy;
  logic [31:0] w_n, p_n;
  logic [9:0]  code;
  real         vid = 0.0, estimate;

  always #(PERIOD / 2) clk = !clk;

  // tap2 of the switch network's delay line at tt
  assign #0.82 tap2 = clk;

  hemcyc_ctrl ctrl (.*);
  hemcyc_model column (.*);

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %.3f ns: %s", $realtime, what);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) fail(what);
  endtask

  task automatic noise(input real level);
    column.noise_input = level;
    column.noise_summing = level;
    column.noise_plates = level;
    column.noise_ota = level;
  endtask

  // mean offset of 16 codes against 511.25 in quarter LSBs, rounded half up and saturated
  function automatic int offset_of(input int sum);
    int quarters;
    quarters = int'($floor((sum - 8180) / 4.0 + 0.5));
    return quarters > 511 ? 511 : quarters < -512 ? -512 : quarters;
  endfunction

  function automatic int correction_of(input int offset);
    return int'($floor(offset / 4.0 + 0.5));
  endfunction

  function automatic int clip(input int value);
    return value < 0 ? 0 : value > 1023 ? 1023 : value;
  endfunction

  function automatic int ideal_code(input real level);
    return int'($floor(511.75 + level / LSB));
  endfunction

  // PH2 is the first phase whose word tells a calibration from a conversion of vin
  function automatic logic [31:0] shorted(input logic [31:0] word);
    return (word & ~(B1I | B2I)) | ((word & B1I) != 0 ? B1Z : 0) | ((word & B2I) != 0 ? B2Z : 0);
  endfunction

  logic [31:0] idle_word, sampling_ph1, shorted_ph1, sampling_ph2, shorted_ph2;

  // W as it stood after tap2's fall, which P must take at the next tap2
  logic [31:0] w_seen;
  logic        rfw_seen;

  always @(negedge tap2) begin
    #1;
    w_seen   = ~w_n;
    rfw_seen = rfw_n;
  end

  // conversions as the bench sees them on P and the comparator
  typedef enum {NONE, SAMPLING, SHORTED} kind_t;

  kind_t       kind = NONE;
  kind_t       first_kind = NONE;
  int          clocks = 0;
  int          first_at = 0;
  logic [31:0] p_before = '0;
  int          decisions = 0;
  int          phase_clocks = 0;
  logic [9:0]  hs, ls;
  logic        busy_before = 1'b0;

  // results: counts, and the code and clock of the last of each
  int          conversions = 0;
  int          calibrations = 0;
  int          last_code, converted_at;
  int          cal_sum = 0, cal_count = 0, last_cal_sum;
  int          calibrated_at, busy_rose_at, busy_fell_at;
  int          offset_due = 0;
  logic [9:0]  offset_before = '0;

  always @(posedge clk) begin
    bit ending, written;
    int raw;
    clocks++;
    if (clocks > CLOCK_LIMIT)
      $fatal(1, "ctrl_tb: still running after %0d clocks", CLOCK_LIMIT);

    if (rst_n === 1'b1)
      check(~w_n === w_seen && rfw_n === rfw_seen, "W moved between tap2's fall and the edge");

    // the decision that this edge registers
    ending = 1'b0;
    if (rst_n === 1'b1 && cmp_en === 1'b1 && kind != NONE) begin
      check(^{h, l} !== 1'bx, "unknown decision");
      hs = {hs[8:0], h};
      ls = {ls[8:0], l};
      decisions++;
      ending = decisions == 10;
    end

    // after tap2, when the outputs have all moved
    #5;
    written = 1'b0;
    if (rst_n === 1'b1) begin
      check(^{w_n, p_n, rfw_n, rfp_n, cmp_en, code, valid, busy} !== 1'bx, "unknown output");
      check(~p_n === w_seen && rfp_n === rfw_seen, $sformatf("P %08h, W was %08h", ~p_n, w_seen));
      if (kind != NONE)
        phase_clocks++;

      if (ending) begin
        raw = int'(hs) + int'((ls & ~hs) >> 1);
        check(phase_clocks == CONVERSION, $sformatf("conversion of %0d clocks", phase_clocks));
        if (kind == SHORTED) begin
          check(valid === 1'b0, "valid after a calibration conversion");
          cal_sum += raw;
          cal_count++;
          if (cal_count == 16) begin
            offset_due    = offset_of(cal_sum);
            last_cal_sum  = cal_sum;
            cal_sum       = 0;
            cal_count     = 0;
            calibrated_at = clocks;
            calibrations++;
            written       = 1'b1;
          end
        end else begin
          check(valid === 1'b1, "no valid after a conversion");
          check(code === 10'(clip(raw - correction_of(offset_due))),
                $sformatf("code %0d from raw %0d with offset %0d", code, raw, offset_due));
          last_code    = code;
          converted_at = clocks;
          conversions++;
        end
        kind = NONE;
      end else begin
        check(valid === 1'b0, "valid without the end of a conversion");
      end

      // the register is checked where it is written and wherever it moves
      if (written || ctrl.offset !== offset_before)
        check(ctrl.offset === 10'(offset_due), $sformatf("offset register %0d, expected %0d", ctrl.offset, offset_due));
      offset_before = ctrl.offset;

      // PH2 must come after PH1's word, with busy already high
      if (~p_n === sampling_ph2 || ~p_n === shorted_ph2) begin
        check(kind == NONE, "a conversion began inside another");
        kind         = (~p_n === shorted_ph2) ? SHORTED : SAMPLING;
        check(p_before === (kind == SHORTED ? shorted_ph1 : sampling_ph1) && busy_before,
              $sformatf("PH2 after %08h, not after PH1", p_before));
        first_kind   = kind;
        first_at     = clocks - 1;
        decisions    = 0;
        phase_clocks = 1;
      end
      p_before = ~p_n;
      if (kind != NONE)
        check(busy === 1'b1, "busy low in a conversion");
      if (busy_before && !busy) begin
        check(ending, "busy fell inside a conversion");
        busy_fell_at = clocks;
      end
      if (!busy_before && busy)
        busy_rose_at = clocks;
      busy_before = busy;
    end
  end

  // the register is cleared and a calibration in progress is dropped
  always @(negedge rst_n) begin
    kind          = NONE;
    decisions     = 0;
    cal_sum       = 0;
    cal_count     = 0;
    offset_due    = 0;
    offset_before = '0;
    busy_before   = 1'b0;
    p_before      = '0;
  end

  // Waits are bounded in clocks, so that a missing event is a failed check. Each returns 6 ns after
  // the edge that the monitor has just recorded, before the model ends the phase that began there.
  task automatic wait_conversions(input int target, input int bound, input string what);
    for (int i = 0; i < bound && conversions < target; i++) begin
      @(posedge clk);
      #6;
    end
    check(conversions >= target, {"no code: ", what});
  endtask

  task automatic wait_calibrations(input int target, input int bound, input string what);
    for (int i = 0; i < bound && calibrations < target; i++) begin
      @(posedge clk);
      #6;
    end
    check(calibrations >= target, {"no calibration: ", what});
  endtask

  task automatic wait_decisions(input int target, input int bound);
    for (int i = 0; i < bound && !(kind == SAMPLING && decisions >= target); i++) begin
      @(posedge clk);
      #6;
    end
    check(kind == SAMPLING && decisions >= target, "conversion did not reach its last cycle");
  endtask

  task automatic pulse_start;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic pulse_cal;
    @(negedge clk) cal_req = 1'b1;
    @(negedge clk) cal_req = 1'b0;
  endtask

  // A code is held to the ideal transfer moved by the column's own offset, less the correction that
  // the register applies. The offset is the mean of the power-up calibration codes less 511.25,
  // because code 511 spans -0.75 to +0.25 LSB of input.
  real column_offset = 0.0;

  task automatic check_level(input real level, input int code_seen, input string what, inout int worst);
    int error;
    error = code_seen - (ideal_code(level + column_offset * LSB) - correction_of(offset_due));
    if (error < 0) error = -error;
    if (error > worst) worst = error;
    check(error <= 1, $sformatf("%s: %.4f V gives %0d, ideal %0d, column offset %.2f LSB, correction %0d",
                                what, level, code_seen, ideal_code(level), column_offset, correction_of(offset_due)));
  endtask

  task automatic convert(input real level, input string what, inout int worst);
    int done;
    vid = level;
    repeat (4) @(negedge clk);
    done = conversions;
    pulse_start();
    wait_conversions(done + 1, 2 * CONVERSION, what);
    if (conversions > done)
      check_level(level, last_code, what, worst);
  endtask

  real inputs [8] = '{-0.3, 0.35, -0.05, 0.2, -0.38, 0.1, 0.0, 0.3};

  // a request raised some ns after clk's fall and lowered a period later, and the clock it came in
  task automatic request_at(input real offset, input bit go, input bit cal, output int raised);
    @(negedge clk);
    #(offset);
    raised  = clocks;
    start   = go;
    cal_req = cal;
    #(PERIOD);
    start   = 1'b0;
    cal_req = 1'b0;
  endtask

  // the PH2 that follows a request, within four clocks
  task automatic wait_first(input int raised);
    for (int i = 0; i < 4 && first_at <= raised; i++) begin
      @(posedge clk);
      #6;
    end
  endtask

  real offsets [4] = '{0.5, 5.0, 12.0, 24.5};

  initial begin
    int  worst, done, first_valid, raised, finished, first_offset;

    idle_word    = table_word(IDLE, B1Z, B2Z);
    sampling_ph1 = table_word(PH1, B1Z, B2Z);
    shorted_ph1  = shorted(sampling_ph1);
    sampling_ph2 = table_word(PH2, B1Z, B2Z);
    shorted_ph2  = shorted(sampling_ph2);
    worst = 0;

    // power-up, with a calibration and a start requested in the count and a large input that the
    // shorted calibration must not see
    vid = 0.2;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check(!ctrl.ready, "count over too early");
    cal_req = 1'b1;
    start   = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    start   = 1'b0;
    wait_calibrations(1, CALIBRATION + 40, "at power-up");
    noise(0.0);
    column_offset = last_cal_sum / 16.0 - 511.25;
    check(calibrated_at - busy_rose_at == CALIBRATION, $sformatf("busy rose %0d clocks before the register",
                                                                  calibrated_at - busy_rose_at));
    wait_conversions(1, CONVERSION + 2, "start held in the count");
    check(converted_at - calibrated_at == CONVERSION, "held start not served after the calibration");
    check(busy_rose_at == calibrated_at - CALIBRATION && busy_fell_at == converted_at,
          "busy not high from the calibration to the end of the held start");
    check_level(vid, last_code, "held start", worst);
    $display("power-up calibration: 16 codes sum to %0d, offset register %0d quarter LSB", last_cal_sum, ctrl.offset);
    first_offset = offset_due;

    // the parameters must give the column an offset that the calibration can be seen to remove
    check(offset_due >= 8 || offset_due <= -8, $sformatf("offset of %0d quarter LSB is under 2 LSB", offset_due));

    // codes over the range, without noise
    for (int i = 0; i <= 78; i++)
      convert(-0.39 + 0.01 * i, "range", worst);
    $display("range: worst error %0d LSB over 79 inputs", worst);

    // back to back with start held, each input set early in the last cycle of the conversion before
    done = conversions;
    vid = inputs[0];
    repeat (4) @(negedge clk);
    @(negedge clk) start = 1'b1;
    for (int k = 0; k < 8; k++) begin
      if (k < 7) begin
        wait_decisions(9, 2 * CONVERSION);
        vid = inputs[k + 1];
      end
      wait_conversions(done + k + 1, 2 * CONVERSION, "back to back");
      if (k == 0)
        first_valid = converted_at;
      if (k == 6)
        start = 1'b0;
      check_level(inputs[k], last_code, $sformatf("back to back %0d", k), worst);
    end
    check(converted_at - first_valid == 7 * CONVERSION, "back-to-back conversions not 84 clocks apart");
    check(conversions == done + 8, $sformatf("%0d codes from 8 back-to-back conversions", conversions - done));
    repeat (2 * CONVERSION) @(negedge clk);
    check(conversions == done + 8 && !busy, "conversions went on after start fell");

    // reset in a conversion: outputs back to their reset values and the register cleared
    vid = 0.15;
    repeat (4) @(negedge clk);
    pulse_start();
    repeat (40) @(posedge clk);
    #0.6;
    rst_n = 1'b0;
    #1;
    check(~w_n === idle_word && ~p_n === idle_word && {rfw_n, rfp_n, cmp_en, valid, busy} === 5'b11000
          && code === 10'd0, "outputs in reset");
    check(ctrl.offset === 10'sd0, "register in reset");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int i = 0; i < 40 && !ctrl.ready; i++)
      @(negedge clk);
    check(ctrl.ready && !busy, "count after the reset");
    convert(0.15, "after the reset", worst);

    // cal_req in a conversion: its code comes out, then the calibration, then the new register
    vid = -0.25;
    repeat (4) @(negedge clk);
    done = conversions;
    pulse_start();
    repeat (40) @(negedge clk);
    pulse_cal();
    wait_conversions(done + 1, CONVERSION, "cal_req in a conversion");
    noise(1.0);
    check_level(-0.25, last_code, "conversion with cal_req", worst);
    wait_calibrations(2, CALIBRATION + 4, "after the conversion");
    check(calibrated_at - converted_at == CALIBRATION, "calibration did not follow the conversion");
    check(busy_fell_at == calibrated_at, "busy did not fall with the register write");
    check(!busy, "busy after the calibration");
    check(ctrl.offset !== 10'sd0, "register still cleared");
    noise(0.0);
    convert(0.05, "after the second calibration", worst);

    // a start in a calibration waits for it
    noise(1.0);
    done = conversions;
    pulse_cal();
    repeat (5 * CONVERSION) @(negedge clk);
    pulse_start();
    check(conversions == done, "start served inside the calibration");
    wait_calibrations(3, CALIBRATION, "with a start");
    noise(0.0);
    wait_conversions(done + 1, CONVERSION + 2, "start in the calibration");
    check(converted_at - calibrated_at == CONVERSION, "start not served after the calibration");
    check_level(vid, last_code, "start in the calibration", worst);

    // Requests from just after clk's fall to just before its rise. Each is registered at the next
    // rising edge, so PH1 comes with the second.
    noise(0.0);
    foreach (offsets[i]) begin
      vid = inputs[i];
      repeat (4) @(negedge clk);
      done = conversions;
      request_at(offsets[i], 1'b1, 1'b0, raised);
      wait_first(raised);
      check(first_kind == SAMPLING && first_at == raised + 2,
            $sformatf("start %.1f ns after the fall: PH1 %0d clocks later", offsets[i], first_at - raised));
      wait_conversions(done + 1, CONVERSION + 4, "start at an offset");
      check_level(vid, last_code, $sformatf("start %.1f ns after the fall", offsets[i]), worst);
    end

    // cal_req beside a start: a calibration of vcm first, which a large input must not move, and
    // then the conversion
    foreach (offsets[i]) begin
      vid = 0.3;
      repeat (4) @(negedge clk);
      done = conversions;
      finished = calibrations;
      request_at(offsets[i], 1'b1, 1'b1, raised);
      wait_first(raised);
      check(first_kind == SHORTED, $sformatf("cal_req and start %.1f ns after the fall: vin sampled", offsets[i]));
      check(first_at == raised + 2,
            $sformatf("cal_req and start %.1f ns after the fall: PH1 %0d clocks later", offsets[i], first_at - raised));
      wait_calibrations(finished + 1, CALIBRATION + 4, "beside a start");
      check(conversions == done, "start served before the calibration");
      check(offset_due - first_offset <= 4 && first_offset - offset_due <= 4,
            $sformatf("offset register %0d after a calibration at 0.3 V, %0d at power-up", offset_due, first_offset));
      wait_conversions(done + 1, CONVERSION + 2, "start beside cal_req");
      check(converted_at - calibrated_at == CONVERSION, "start beside cal_req not served after the calibration");
      check_level(vid, last_code, $sformatf("start beside cal_req %.1f ns after the fall", offsets[i]), worst);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
