module hemcyc_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cal_req,
  input  logic        h,
  input  logic        l,
  output logic [31:0] sw,
  output logic        cmp_en,
  output logic [9:0]  code,
  output logic        valid,
  output logic        busy
);

  // switch bits
  localparam logic [31:0] XR  = 32'd1 << 0;
  localparam logic [31:0] SR  = 32'd1 << 1;
  localparam logic [31:0] A1X = 32'd1 << 2;
  localparam logic [31:0] A1C = 32'd1 << 3;
  localparam logic [31:0] B1I = 32'd1 << 4;
  localparam logic [31:0] B1O = 32'd1 << 5;
  localparam logic [31:0] B1P = 32'd1 << 6;
  localparam logic [31:0] B1N = 32'd1 << 7;
  localparam logic [31:0] B1Z = 32'd1 << 8;
  localparam logic [31:0] A2S = 32'd1 << 9;
  localparam logic [31:0] A2C = 32'd1 << 10;
  localparam logic [31:0] B2I = 32'd1 << 11;
  localparam logic [31:0] B2O = 32'd1 << 12;
  localparam logic [31:0] B2P = 32'd1 << 13;
  localparam logic [31:0] B2N = 32'd1 << 14;
  localparam logic [31:0] B2Z = 32'd1 << 15;
  localparam logic [31:0] A3X = 32'd1 << 16;
  localparam logic [31:0] A3C = 32'd1 << 17;
  localparam logic [31:0] B3O = 32'd1 << 18;
  localparam logic [31:0] B3Z = 32'd1 << 19;
  localparam logic [31:0] A4S = 32'd1 << 20;
  localparam logic [31:0] A4C = 32'd1 << 21;
  localparam logic [31:0] B4O = 32'd1 << 22;
  localparam logic [31:0] B4Z = 32'd1 << 23;
  localparam logic [31:0] R1X = 32'd1 << 24;
  localparam logic [31:0] R1C = 32'd1 << 25;
  localparam logic [31:0] Q1O = 32'd1 << 26;
  localparam logic [31:0] Q1Z = 32'd1 << 27;
  localparam logic [31:0] R2S = 32'd1 << 28;
  localparam logic [31:0] R2C = 32'd1 << 29;
  localparam logic [31:0] Q2O = 32'd1 << 30;
  localparam logic [31:0] Q2Z = 32'd1 << 31;

  localparam logic [3:0] LAST_CYCLE = 4'd8;

  typedef enum logic [3:0] {
    IDLE, PH1, PH2, PH3, PH4, PH5, PH6, PH7, PH8, PH9, PHA, PHB, PHC
  } phase_t;

  // vr_p and vr_z select +VR and 0, otherwise -VR
  function automatic logic [31:0] switch_word(phase_t phase, logic vr_p, logic vr_z, logic calibrating);
    logic [31:0] b1_vr, b2_vr, b1_in, b2_in;
    b1_vr = vr_p ? B1P : vr_z ? B1Z : B1N;
    b2_vr = vr_p ? B2P : vr_z ? B2Z : B2N;
    b1_in = calibrating ? B1Z : B1I;
    b2_in = calibrating ? B2Z : B2I;
    // idle is the default
    case (phase)
      PH1:     return XR | SR | A1C | b1_in | A2C | b2_in | A3C | B3Z | A4C | B4Z | R1C | Q1Z | R2C | Q2Z;
      PH2:     return SR | A1X | B1O | A2C | b2_in | A3C | B3Z | A4C | B4Z | R1C | Q1Z | R2C | Q2Z;
      PH3:     return A1C | B1O | A2S | B2O | A3C | B3Z | A4C | B4Z | R1C | Q1O | R2C | Q2O;
      PH4:     return XR | SR | A3C | B3Z | A4C | B4Z;
      PH5:     return SR | A1X | b1_vr | A3X | B3O | A4C | B4Z;
      PH6:     return A1C | B1Z | A2S | b2_vr | A4S | B4O;
      PH7:     return XR | SR | A1C | B1Z | A2C | B2Z;
      PH8:     return SR | A1C | B1Z | A2C | B2Z | R1X | Q1O;
      PH9:     return A1C | B1O | A2C | B2O | R1C | Q1Z | R2S | Q2O;
      PHA:     return XR | SR | R1C | Q1Z | R2C | Q2Z;
      PHB:     return SR | A1X | B1O | A3X | B3Z | R1C | Q1Z | R2C | Q2Z;
      PHC:     return A1C | B1O | A2S | B2O | A3C | B3Z | A4S | B4Z | R1C | Q1O | R2C | Q2O;
      default: return XR | SR | A1C | B1Z   | A2C | B2Z   | A3C | B3Z | A4C | B4Z | R1C | Q1Z | R2C | Q2Z;
    endcase
  endfunction

  phase_t      phase, phase_next;
  logic [3:0]  cycle, cycle_next;
  logic        calibrating, calibrating_next;
  logic [8:0]  b1_word, b0_word;
  logic [9:0]  b1_next, b0_next;
  logic        decide, last, vr_p, vr_z;

  // offset in quarter LSBs, held at zero because the start-up calibration is not built
  logic signed [9:0] offset;
  assign offset = '0;

  // sequencer
  always_comb begin
    phase_next = phase;
    cycle_next = cycle;
    case (phase)
      IDLE: if (start) phase_next = PH1;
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
  assign calibrating_next = (phase_next == PH1) ? cal_req : calibrating;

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
      sw          <= switch_word(IDLE, 1'b0, 1'b0, 1'b0);
      cmp_en      <= 1'b0;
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
      sw     <= switch_word(phase_next, vr_p, vr_z, calibrating_next);
      cmp_en <= (phase_next == PH3) || (phase_next == PHC);
      busy   <= phase_next != IDLE;
      valid  <= last;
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

endmodule
