module hemcyc_ctrl #(
  parameter int STARTUP = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cal_req,
  input  logic        h,
  input  logic        l,
  input  logic        tap1,
  input  logic        tap2,
  output logic [31:0] sw,
  output logic        rf,
  output logic        cmp_en,
  output logic [9:0]  code,
  output logic        valid,
  output logic        busy
);

  localparam logic [3:0] LAST_CYCLE = 4'd8;

  typedef enum logic [3:0] {
    IDLE, PH1, PH2, PH3, PH4, PH5, PH6, PH7, PH8, PH9, PHA, PHB, PHC
  } phase_t;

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

  // start-up count, and a start that came during it
  logic [4:0]  count;
  logic        ready, start_held, cal_held, request, request_cal;

  // W at the clock edge, P at tap2
  logic [31:0] word_next, word, word_late;
  logic        refresh, refresh_late, enable;

  // offset in quarter LSBs, held at zero because the start-up calibration is not built
  logic signed [9:0] offset;
  assign offset = '0;

  assign ready = count == 5'(STARTUP);
  assign request = start || start_held;
  assign request_cal = (start && cal_req) || cal_held;

  // sequencer
  always_comb begin
    phase_next = phase;
    cycle_next = cycle;
    case (phase)
      IDLE: if (ready && request) phase_next = PH1;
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
        end else if (start) begin
          phase_next = PH1;
        end else begin
          phase_next = IDLE;
        end
      default: phase_next = IDLE;
    endcase
  end

  assign decide = (phase == PH3) || (phase == PHC);
  assign last = (phase == PHC) && (cycle == LAST_CYCLE);
  assign calibrating_next = (phase_next == PH1) ? request_cal : calibrating;
  assign word_next = switch_word(phase_next, vr_p, vr_z, calibrating_next);

  // decisions, first one ends up as msb
  assign b1_next = {b1_word, h};
  assign b0_next = {b0_word, l & ~h};
  assign vr_p = b1_word[0];
  assign vr_z = b0_word[0];

  // combination and offset, rounded to whole LSBs with halves upward. The last decision reaches
  // code straight from h and l, which the comparator has held for 25 ns by then.
  logic [9:0]         raw;
  logic signed [11:0] offset_lsb, corrected;
  assign raw = b1_next + (b0_next >> 1);
  assign offset_lsb = (12'(offset) + 12'sd2) >>> 2;
  assign corrected = $signed({2'b00, raw}) - offset_lsb;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      cycle       <= '0;
      calibrating <= 1'b0;
      b1_word     <= '0;
      b0_word     <= '0;
      count       <= '0;
      start_held  <= 1'b0;
      cal_held    <= 1'b0;
      word        <= switch_word(IDLE, 1'b0, 1'b0, 1'b0);
      refresh     <= 1'b0;
      enable      <= 1'b0;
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
      if (phase_next == PH1) begin
        start_held <= 1'b0;
        cal_held   <= 1'b0;
      end else if (!ready && start) begin
        start_held <= 1'b1;
        cal_held   <= request_cal;
      end
      word <= word_next;
      // the cmfb is refreshed every other clock while idle and in every reset phase of a conversion
      refresh <= (phase_next == IDLE) ? !refresh : (word_next & XR) != 0;
      enable  <= (phase_next == PH3) || (phase_next == PHC);
      busy    <= phase_next != IDLE;
      valid   <= last;
      if (last) begin
        if (corrected < 0)
          code <= '0;
        else if (corrected > 1023)
          code <= 10'd1023;
        else
          code <= corrected[9:0];
      end
    end
  end

  always_ff @(posedge tap2 or negedge rst_n) begin
    if (!rst_n) begin
      word_late    <= switch_word(IDLE, 1'b0, 1'b0, 1'b0);
      refresh_late <= 1'b0;
      cmp_en       <= 1'b0;
    end else begin
      word_late    <= word;
      refresh_late <= refresh;
      cmp_en       <= enable;
    end
  end

  // Summing plates open at the edge and free plates at tap1, and every switch closes at tap2.
  assign sw = (word_late & word) | (word_late & ~word & FREE_PLATES & {32{!tap1}});
  assign rf = (refresh_late & refresh) | (refresh_late & !refresh & !tap1);

endmodule
