module hemcyc_ctrl #(
  parameter int STARTUP = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cal_req,
  input  logic        h,
  input  logic        l,
  input  logic        tap2,
  output logic [31:0] w_n,
  output logic [31:0] p_n,
  output logic        rfw_n,
  output logic        rfp_n,
  output logic        cmp_en,
  output logic [9:0]  code,
  output logic        valid,
  output logic        busy
);

  localparam logic [3:0] LAST_CYCLE = 4'd8;

  `include "hemcyc_phases.svh"

  // vr_p and vr_z select +VR and 0, otherwise -VR
  function automatic logic [31:0] switch_word(phase_t phase, logic vr_p, logic vr_z, logic calibrating);
    logic [31:0] word;
    word = table_word(phase, vr_p ? B1P : vr_z ? B1Z : B1N, vr_p ? B2P : vr_z ? B2Z : B2N);
    // a calibration samples vcm where the table samples vin
    if (calibrating)
      word = (word & ~(B1I | B2I)) | ((word & B1I) != 0 ? B1Z : '0) | ((word & B2I) != 0 ? B2Z : '0);
    return word;
  endfunction

  phase_t      phase, phase_next;
  logic [3:0]  cycle, cycle_next;
  logic        calibrating, calibrating_next;
  logic [8:0]  b1_word, b0_word;
  logic [9:0]  b1_next, b0_next;
  logic        decide, last, vr_p, vr_z;

  // start-up count, and requests waiting for it or for a calibration
  logic [4:0]  count;
  logic        start_seen, cal_seen;
  logic        ready, start_held, cal_held, request, request_cal;
  logic        free, begin_cal, begin_conversion, cal_more, cal_done;

  // the next phase's word, refresh and comparator enable, registered at tap2's fall
  logic [31:0] word_next;
  logic        refresh, refresh_next, enable_next, enable;
  logic [1:0]  tap2_reset;

  // calibration: conversions done, sum of their raw codes, offset in quarter LSBs
  localparam logic [3:0] LAST_CAL = 4'd15;
  localparam logic signed [14:0] ZERO_SUM = 15'sd8180;
  logic [3:0]         conversions;
  logic [13:0]        sum, sum_next;
  logic signed [14:0] excess;
  logic signed [12:0] average;
  logic signed [9:0]  offset, offset_next;

  assign ready = count == 5'(STARTUP);
  assign request = start_seen || start_held;
  assign request_cal = cal_seen || cal_held;

  // cal_req is ignored and start is held while a calibration runs. A conversion begins only from
  // idle or from the last PHC of the one before, and a pending calibration goes before a start.
  assign free = (phase == IDLE && ready) || last;
  assign cal_more = last && calibrating && conversions != LAST_CAL;
  assign cal_done = last && calibrating && conversions == LAST_CAL;
  assign begin_cal = free && !calibrating && request_cal;
  assign begin_conversion = free && !cal_more && !begin_cal && request;

  // sequencer
  always_comb begin
    phase_next = phase;
    cycle_next = cycle;
    case (phase)
      IDLE: if (begin_cal || begin_conversion) phase_next = PH1;
      PH1:  phase_next = PH2;
      PH2:  phase_next = PH3;
      PH3:  begin phase_next = PH4; cycle_next = '0; end
      PH4:  phase_next = PH5;
      PH5:  phase_next = PH6;
      PH6:  phase_next = PH7;
      PH7:  phase_next = PH8;
      PH8:  phase_next = PH9;
      PH9:  phase_next = PHA;
      PHA:  phase_next = PHB;
      PHB:  phase_next = PHC;
      PHC:
        if (cycle != LAST_CYCLE) begin
          phase_next = PH4;
          cycle_next = cycle + 4'd1;
        end else if (begin_cal || cal_more || begin_conversion) begin
          phase_next = PH1;
        end else begin
          phase_next = IDLE;
        end
      default: phase_next = IDLE;
    endcase
  end

  assign decide = (phase == PH3) || (phase == PHC);
  assign last = (phase == PHC) && (cycle == LAST_CYCLE);
  assign calibrating_next = (phase_next == PH1) ? begin_cal || cal_more : calibrating && phase_next != IDLE;
  assign word_next = switch_word(phase_next, vr_p, vr_z, calibrating_next);
  // the cmfb is refreshed every other clock while idle and in every reset phase of a conversion
  assign refresh_next = (phase_next == IDLE) ? !refresh : (word_next & XR) != 0;
  assign enable_next = (phase_next == PH3) || (phase_next == PHC);

  // decisions, first one ends up as msb
  assign b1_next = {b1_word, h};
  assign b0_next = {b0_word, l & ~h};
  assign vr_p = b1_word[0];
  assign vr_z = b0_word[0];

  // combination and offset, rounded to whole LSBs with halves upward. The last decision reaches
  // code and the calibration sum straight from h and l, which the comparator has held for 25 ns by then.
  logic [9:0]         raw;
  logic signed [11:0] offset_lsb, corrected;
  assign raw = b1_next + (b0_next >> 1);
  assign offset_lsb = (12'(offset) + 12'sd2) >>> 2;
  assign corrected = $signed({2'b00, raw}) - offset_lsb;

  // Mean offset of 16 codes in quarter LSBs, (sum - 16 * 511.25) / 4 with halves upward, saturated.
  // A zero input lies 0.75 LSB into code 511, so the codes of an offset-free column average 511.25
  // once noise spreads them over a code, and 511 only without noise.
  assign sum_next = sum + 14'(raw);
  assign excess = $signed({1'b0, sum_next}) - ZERO_SUM + 15'sd2;
  assign average = 13'(excess >>> 2);
  assign offset_next = (average > 13'sd511) ? 10'sd511 : (average < -13'sd512) ? -10'sd512 : 10'(average);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      cycle       <= '0;
      calibrating <= 1'b0;
      b1_word     <= '0;
      b0_word     <= '0;
      count       <= '0;
      start_seen  <= 1'b0;
      cal_seen    <= 1'b0;
      start_held  <= 1'b0;
      cal_held    <= 1'b0;
      conversions <= '0;
      sum         <= '0;
      offset      <= '0;
      refresh     <= 1'b0;
      busy        <= 1'b0;
      valid       <= 1'b0;
      code        <= '0;
    end else begin
      phase       <= phase_next;
      cycle       <= cycle_next;
      calibrating <= calibrating_next;
      if (decide) begin
        b1_word <= b1_next[8:0];
        b0_word <= b0_next[8:0];
      end
      if (!ready)
        count <= count + 5'd1;

      // Requests are registered before anything reads them, since W is taken at tap2's fall from the
      // same phase_next as the phase at the next edge. A request arriving late in the clock would
      // otherwise start a phase whose word was never given.
      start_seen <= start;
      cal_seen   <= cal_req;
      if (begin_conversion)
        start_held <= 1'b0;
      else if (start_seen && (!ready || calibrating || begin_cal))
        start_held <= 1'b1;
      if (begin_cal)
        cal_held <= 1'b0;
      else if (cal_seen && !calibrating)
        cal_held <= 1'b1;

      // calibration
      if (begin_cal) begin
        conversions <= '0;
        sum         <= '0;
      end else if (last && calibrating) begin
        conversions <= conversions + 4'd1;
        sum         <= sum_next;
      end
      if (cal_done)
        offset <= offset_next;

      refresh <= refresh_next;
      busy    <= phase_next != IDLE;
      valid   <= last && !calibrating;
      if (last && !calibrating) begin
        if (corrected < 0)
          code <= '0;
        else if (corrected > 1023)
          code <= 10'd1023;
        else
          code <= corrected[9:0];
      end
    end
  end

  // rst_n is released to the tap2 registers by a synchroniser on tap2
  always_ff @(posedge tap2 or negedge rst_n) begin
    if (!rst_n)
      tap2_reset <= '0;
    else
      tap2_reset <= {tap2_reset[0], 1'b1};
  end

  // W half a clock ahead of its phase, and P. Both leave as complements, which the switch drivers'
  // gates take. A driver opens a leaving summing plate at clk's rise and a leaving free plate at
  // tap1's, so W must not move until both edges have fallen again. The comparator enable is taken
  // here too, because from clk's rise to tap2's the clock trees leave too little time for it.
  always_ff @(negedge tap2 or negedge tap2_reset[1]) begin
    if (!tap2_reset[1]) begin
      w_n    <= ~switch_word(IDLE, 1'b0, 1'b0, 1'b0);
      rfw_n  <= 1'b1;
      enable <= 1'b0;
    end else begin
      w_n    <= ~word_next;
      rfw_n  <= !refresh_next;
      enable <= enable_next;
    end
  end

  // P takes W at tap2's rise, which closes the entering switches
  always_ff @(posedge tap2 or negedge tap2_reset[1]) begin
    if (!tap2_reset[1]) begin
      p_n    <= ~switch_word(IDLE, 1'b0, 1'b0, 1'b0);
      rfp_n  <= 1'b1;
      cmp_en <= 1'b0;
    end else begin
      p_n    <= w_n;
      rfp_n  <= rfw_n;
      cmp_en <= enable;
    end
  end

endmodule
