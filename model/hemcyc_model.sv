`timescale 1ns / 1ps

// Voltages are differential (p minus m), referred to vcmi on the summing side and to vcm on the
// free side, so a reset node sits at 0. Each capacitor carries q = C (v_summing - v_free) on its
// summing plate. The summing plates open at the rising edge and keep their charge, so when the new
// word closes, X and S each hold the charge of the plates that meet there. The OTA drives
// out = -A(out) (x - offset) within its swing, and the output settles towards that point with the
// time constant of the phase's network.
module hemcyc_model #(
  parameter real SWITCH_DELAY = 1.0
) (
  input  logic        clk,
  input  logic [31:0] p_n,
  input  logic        cmp_en,
  input  real         vid,
  output logic        h,
  output logic        l,
  output real         estimate
);

  `include "hemcyc_phases.svh"

  localparam real VREF = 0.4;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam int  CAPS = 6;
  localparam int  GAIN_POINTS = 64;
  localparam int  GRID = 2048;

  typedef enum int {C1, C2, C3, C4, CR1, CR2} capacitor_t;
  typedef enum int {OPEN, AT_X, AT_S, AT_VCMI} summing_t;
  typedef enum int {FLOATING, AT_OUT, AT_VIN, AT_LEVEL} free_t;

  // characterised parameters
  real temp_c, offset, residue_first, residue_cycle, rsf, ccol;
  real threshold_hi, threshold_lo, swing_lo, swing_hi;
  real capacitance [CAPS];
  real cc, cap_x, cap_s;
  real tau [13];
  real noise_out [13];
  real gain_vod [GAIN_POINTS], gain [GAIN_POINTS];
  int  gain_count;

  // G(out), the integral of dv / A(v) from 0, on a uniform grid over the swing
  real inverse [GRID];
  real grid_step;

  // noise sources by contribution, 0 or 1
  real noise_input = 1.0, noise_summing = 1.0, noise_plates = 1.0, noise_ota = 1.0;
  integer seed = 1;

  // state at the end of the last phase, and charge injected into S as its reset switch opened
  real q [CAPS];
  real q_cc, x, s, out, column, injected;

  // phase in progress
  logic [31:0] word;
  phase_t      phase;
  realtime     phase_start;
  real         out_start, out_final, kt;
  summing_t    summing_at [CAPS];
  free_t       free_at [CAPS];
  real         free_level [CAPS];
  logic        reset_x, reset_s;

  // node equations, ax x - cc s = bx out + cx and as s - cc x = bs out + cs
  real ax, bx, cx, as_, bs, cs;

  // equivalent input from the decisions and the last residue
  real vr_cycle, weight, accumulated;

  // parameter file: one item a line, every item exactly once, gain points ascending
  string items [$];
  real   values [$];

  function automatic real value_of(string item);
    foreach (items[i])
      if (items[i] == item) return values[i];
    $fatal(1, "hemcyc_model: no %s in the parameter file", item);
    return 0.0;
  endfunction

  task automatic load(string path);
    integer file;
    string  line, key, name, item;
    real    first, second;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "hemcyc_model: cannot read %s", path);
    gain_count = 0;
    while ($fgets(line, file) != 0) begin
      if ($sscanf(line, "%s", key) < 1 || key.substr(0, 0) == "#") continue;
      if (key == "gain_vod" || key == "swing_v") begin
        if ($sscanf(line, "%s %f %f", key, first, second) != 3) $fatal(1, "hemcyc_model: bad line: %s", line);
        if (key == "swing_v") begin
          item = key;
          swing_lo = first;
          swing_hi = second;
        end else begin
          if (gain_count == GAIN_POINTS) $fatal(1, "hemcyc_model: too many gain points");
          if (gain_count > 0 && first <= gain_vod[gain_count - 1]) $fatal(1, "hemcyc_model: gain points not ascending");
          if (second <= 1.0) $fatal(1, "hemcyc_model: gain %g at %g V", second, first);
          gain_vod[gain_count] = first;
          gain[gain_count] = second;
          gain_count++;
          continue;
        end
      end else if (key == "temp_c" || key == "offset_v" || key == "rsf_ohm" || key == "ccol_f") begin
        if ($sscanf(line, "%s %f", key, first) != 2) $fatal(1, "hemcyc_model: bad line: %s", line);
        item = key;
      end else if (key == "residue_v" || key == "tau_s" || key == "cap_f" || key == "threshold_v" || key == "noise_v") begin
        if ($sscanf(line, "%s %s %f", key, name, first) != 3) $fatal(1, "hemcyc_model: bad line: %s", line);
        item = {key, " ", name};
      end else
        $fatal(1, "hemcyc_model: unknown item %s", key);
      foreach (items[i])
        if (items[i] == item) $fatal(1, "hemcyc_model: %s given twice", item);
      items.push_back(item);
      values.push_back(first);
    end
    $fclose(file);
    if (gain_count < 2) $fatal(1, "hemcyc_model: fewer than two gain points");

    temp_c = value_of("temp_c");
    offset = value_of("offset_v");
    rsf = value_of("rsf_ohm");
    ccol = value_of("ccol_f");
    void'(value_of("swing_v"));
    residue_first = value_of("residue_v ph3");
    residue_cycle = value_of("residue_v cycle");
    threshold_hi = value_of("threshold_v hi");
    threshold_lo = value_of("threshold_v lo");
    capacitance[C1] = value_of("cap_f c1");
    capacitance[C2] = value_of("cap_f c2");
    capacitance[C3] = value_of("cap_f c3");
    capacitance[C4] = value_of("cap_f c4");
    capacitance[CR1] = value_of("cap_f r1");
    capacitance[CR2] = value_of("cap_f r2");
    cc = value_of("cap_f cc");
    cap_x = value_of("cap_f x");
    cap_s = value_of("cap_f s");
    foreach (tau[p]) begin
      tau[p] = 0.0;
      noise_out[p] = 0.0;
    end
    tau[PH2] = value_of("tau_s ph2");
    tau[PH3] = value_of("tau_s ph3");
    tau[PH5] = value_of("tau_s ph5");
    tau[PH6] = value_of("tau_s ph6");
    tau[PH8] = value_of("tau_s ph8");
    tau[PH9] = value_of("tau_s ph9");
    tau[PHB] = value_of("tau_s phb");
    tau[PHC] = value_of("tau_s phc");
    noise_out[PH2] = value_of("noise_v ph2");
    noise_out[PH3] = value_of("noise_v ph3");
    noise_out[PH5] = value_of("noise_v ph5");
    noise_out[PH6] = value_of("noise_v ph6");
    noise_out[PH8] = value_of("noise_v ph8");
    noise_out[PH9] = value_of("noise_v ph9");
    noise_out[PHB] = value_of("noise_v phb");
    noise_out[PHC] = value_of("noise_v phc");
    // 5 scalars, 2 residues, 2 thresholds, 9 capacitors, 8 time constants, 8 noise figures
    if (items.size() != 34) $fatal(1, "hemcyc_model: an unknown item in %s", path);
  endtask

  function automatic logic hold_phase(phase_t p);
    return p == PH2 || p == PH3 || p == PH5 || p == PH6 || p == PH8 || p == PH9 || p == PHB || p == PHC;
  endfunction

  // open-loop gain at an output level, from the table
  function automatic real gain_at(real v);
    int k;
    if (v <= gain_vod[0]) return gain[0];
    if (v >= gain_vod[gain_count - 1]) return gain[gain_count - 1];
    k = 0;
    while (gain_vod[k + 1] < v) k++;
    return gain[k] + (gain[k + 1] - gain[k]) * (v - gain_vod[k]) / (gain_vod[k + 1] - gain_vod[k]);
  endfunction

  task automatic integrate_gain();
    real at_zero, position;
    int  k;
    if (!(swing_lo < 0.0 && swing_hi > 0.0)) $fatal(1, "hemcyc_model: swing %g to %g does not hold 0", swing_lo, swing_hi);
    grid_step = (swing_hi - swing_lo) / (GRID - 1);
    inverse[0] = 0.0;
    for (int i = 1; i < GRID; i++)
      inverse[i] = inverse[i - 1] + grid_step / gain_at(swing_lo + (i - 0.5) * grid_step);
    position = (0.0 - swing_lo) / grid_step;
    k = int'($floor(position));
    at_zero = inverse[k] + (inverse[k + 1] - inverse[k]) * (position - k);
    for (int i = 0; i < GRID; i++)
      inverse[i] -= at_zero;
  endtask

  // input error that holds the output at v
  function automatic real input_for(real v);
    real position;
    int  k;
    position = (v - swing_lo) / grid_step;
    k = int'($floor(position));
    if (k < 0) k = 0;
    if (k > GRID - 2) k = GRID - 2;
    return offset - (inverse[k] + (inverse[k + 1] - inverse[k]) * (position - k));
  endfunction

  // gaussian from the seeded generator of the language standard
  function automatic real normal();
    real u1, u2;
    u1 = (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
    u2 = (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // plate connections under a switch word
  task automatic connect(input logic [31:0] w);
    logic [31:0] to_x [CAPS], to_s [CAPS], to_vcmi [CAPS], to_out [CAPS], to_vin [CAPS];
    logic [31:0] to_p [CAPS], to_n [CAPS], to_z [CAPS];
    to_x    = '{A1X, 0,   A3X, 0,   R1X, 0};
    to_s    = '{0,   A2S, 0,   A4S, 0,   R2S};
    to_vcmi = '{A1C, A2C, A3C, A4C, R1C, R2C};
    to_out  = '{B1O, B2O, B3O, B4O, Q1O, Q2O};
    to_vin  = '{B1I, B2I, 0,   0,   0,   0};
    to_p    = '{B1P, B2P, 0,   0,   0,   0};
    to_n    = '{B1N, B2N, 0,   0,   0,   0};
    to_z    = '{B1Z, B2Z, B3Z, B4Z, Q1Z, Q2Z};
    reset_x = (w & XR) != 0;
    reset_s = (w & SR) != 0;
    for (int k = 0; k < CAPS; k++) begin
      if ((w & to_x[k]) != 0)
        summing_at[k] = AT_X;
      else if ((w & to_s[k]) != 0)
        summing_at[k] = AT_S;
      else if ((w & to_vcmi[k]) != 0)
        summing_at[k] = AT_VCMI;
      else
        summing_at[k] = OPEN;
      free_level[k] = 0.0;
      if ((w & to_out[k]) != 0)
        free_at[k] = AT_OUT;
      else if ((w & to_vin[k]) != 0)
        free_at[k] = AT_VIN;
      else if ((w & (to_p[k] | to_n[k] | to_z[k])) != 0) begin
        free_at[k] = AT_LEVEL;
        free_level[k] = (w & to_p[k]) != 0 ? VREF : (w & to_n[k]) != 0 ? -VREF : 0.0;
      end else
        free_at[k] = FLOATING;
      if (free_at[k] == AT_VIN && summing_at[k] != AT_VCMI)
        $fatal(1, "hemcyc_model: a sampling plate on vin without its summing plate at vcmi");
    end
  endtask

  // words met so far and their phases, since matching the table costs more than the rest of a phase
  logic [31:0] known_words [$];
  int          known_phases [$];

  // a calibration samples vcm where the table samples vin
  function automatic logic [31:0] shorted(logic [31:0] w);
    return (w & ~(B1I | B2I)) | ((w & B1I) != 0 ? B1Z : 0) | ((w & B2I) != 0 ? B2Z : 0);
  endfunction

  function automatic logic fits_row(logic [31:0] w, logic [31:0] row);
    return w == row || w == shorted(row);
  endfunction

  function automatic phase_t phase_of(logic [31:0] w);
    foreach (known_words[i])
      if (known_words[i] == w) return phase_t'(known_phases[i]);
    known_words.push_back(w);
    for (int p = int'(PH1); p <= int'(PHC); p++)
      if (fits_row(w, table_word(phase_t'(p), B1P, B2P)) || fits_row(w, table_word(phase_t'(p), B1N, B2N))
          || fits_row(w, table_word(phase_t'(p), B1Z, B2Z))) begin
        known_phases.push_back(p);
        return phase_t'(p);
      end
    known_phases.push_back(int'(IDLE));
    return IDLE;
  endfunction

  function automatic real free_voltage(int k, real output_level);
    case (free_at[k])
      AT_OUT:  return output_level;
      AT_VIN:  return column;
      default: return free_level[k];
    endcase
  endfunction

  // charge of X and S at the start of the phase, from the plates that meet there
  task automatic node_equations();
    ax = cc + cap_x;  bx = 0.0;  cx = q_cc + cap_x * x;
    as_ = cc + cap_s; bs = 0.0;  cs = -q_cc + cap_s * s + injected;
    injected = 0.0;
    for (int k = 0; k < CAPS; k++) begin
      if (free_at[k] == FLOATING) continue;
      if (summing_at[k] == AT_X) begin
        ax += capacitance[k];
        cx += q[k];
        if (free_at[k] == AT_OUT) bx += capacitance[k];
        else cx += capacitance[k] * free_voltage(k, 0.0);
      end else if (summing_at[k] == AT_S) begin
        as_ += capacitance[k];
        cs += q[k];
        if (free_at[k] == AT_OUT) bs += capacitance[k];
        else cs += capacitance[k] * free_voltage(k, 0.0);
      end
    end
  endtask

  // x and s that the charges allow at a given output
  function automatic real x_at(real v);
    if (reset_x) return 0.0;
    if (reset_s) return (bx * v + cx) / ax;
    return ((bx * v + cx) * as_ + cc * (bs * v + cs)) / (ax * as_ - cc * cc);
  endfunction

  function automatic real s_at(real v);
    if (reset_s) return 0.0;
    if (reset_x) return (bs * v + cs) / as_;
    return ((bs * v + cs) * ax + cc * (bx * v + cx)) / (ax * as_ - cc * cc);
  endfunction

  // settled output: the charge equations and the OTA agree, or the OTA sits at a limit
  function automatic real settled_output();
    real v, step, slope, low, high, middle;
    if (reset_x) return 0.0;
    if (x_at(swing_lo) - input_for(swing_lo) >= 0.0) return swing_lo;
    if (x_at(swing_hi) - input_for(swing_hi) <= 0.0) return swing_hi;
    slope = reset_s ? bx / ax : (bx * as_ + cc * bs) / (ax * as_ - cc * cc);

    // Newton from the last output, then bisection if it strays
    v = out;
    for (int i = 0; i < 8; i++) begin
      step = (x_at(v) - input_for(v)) / (slope + 1.0 / gain_at(v));
      v -= step;
      if (v <= swing_lo || v >= swing_hi) break;
      if (step < 1e-9 && step > -1e-9) return v;
    end
    low = swing_lo;
    high = swing_hi;
    for (int i = 0; i < 40; i++) begin
      middle = 0.5 * (low + high);
      if (x_at(middle) - input_for(middle) < 0.0) low = middle; else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real output_at(realtime elapsed);
    if (reset_x) return 0.0;
    return out_final + (out_start - out_final) * $exp(-elapsed * 1e-9 / tau[phase]);
  endfunction

  function automatic real column_load();
    real load;
    load = ccol;
    for (int k = 0; k < CAPS; k++)
      if (free_at[k] == AT_VIN) load += capacitance[k];
    return load;
  endfunction

  // a new word: caps that join the column line share charge with it, then the network settles
  task automatic begin_phase();
    real joined, load;
    word = ~p_n;
    if ($isunknown(word)) $fatal(1, "hemcyc_model: unknown switch word at %t", $realtime);
    phase = phase_of(word);
    phase_start = $realtime;
    connect(word);
    if (phase == IDLE && !reset_x) $fatal(1, "hemcyc_model: word %h at %t is in no phase of the table", word, $realtime);

    joined = ccol * column;
    for (int k = 0; k < CAPS; k++)
      if (free_at[k] == AT_VIN) joined -= q[k];
    column = joined / column_load();

    if (phase == PH5) vr_cycle = free_level[C1];
    node_equations();
    out_start = out;
    out_final = settled_output();
  endtask

  // the rising edge: the phase ends where its settling has come to
  task automatic end_phase();
    real load, x_end, s_end;
    realtime elapsed;
    elapsed = $realtime - phase_start;

    load = column_load();
    column = vid + (column - vid) * $exp(-elapsed * 1e-9 / (rsf * load));
    if (load > ccol && noise_input != 0.0) column += noise_input * $sqrt(2.0 * kt / load) * normal();

    out = output_at(elapsed);
    if (!reset_x && noise_ota != 0.0) out += noise_ota * noise_out[phase] * normal();
    x_end = x_at(out);
    s_end = s_at(out);
    if (noise_summing != 0.0) begin
      if (reset_x) x_end += noise_summing * $sqrt(2.0 * kt / (cap_x + cc)) * normal();
      if (reset_s) s_end += noise_summing * $sqrt(2.0 * kt / (cap_s + cc)) * normal();
    end
    x = x_end;
    s = s_end;

    for (int k = 0; k < CAPS; k++) begin
      if (free_at[k] == FLOATING || summing_at[k] == OPEN) continue;
      q[k] = capacitance[k] * ((summing_at[k] == AT_X ? x : summing_at[k] == AT_S ? s : 0.0) - free_voltage(k, out));
      if (summing_at[k] == AT_VCMI && free_at[k] == AT_LEVEL && noise_plates != 0.0)
        q[k] += noise_plates * $sqrt(2.0 * kt * capacitance[k]) * normal();
    end
    q_cc = cc * (x - s);

    // the transistors' residue errors enter as charge on S when it is released before PH3 and PHC,
    // since C2 then holds the residue with out falling by 1/C2 for each unit of charge
    if (phase == PH2) injected = -residue_first * capacitance[C2];
    if (phase == PHB) injected = -residue_cycle * capacitance[C2];

    if (phase == PH3) begin
      weight = 1.0;
      accumulated = 0.0;
      estimate = out;
    end else if (phase == PHC) begin
      accumulated += vr_cycle * weight / 2.0;
      weight /= 2.0;
      estimate = accumulated + weight * out;
    end
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "hemcyc_model: no +params=FILE");
    load(path);
    foreach (capacitance[k])
      if (!(capacitance[k] > 0.0)) $fatal(1, "hemcyc_model: capacitor %0d is not positive", k);
    if (!(cc > 0.0 && cap_x > 0.0 && cap_s > 0.0 && rsf > 0.0 && ccol > 0.0))
      $fatal(1, "hemcyc_model: a capacitance or the source resistance is not positive");
    for (int p = int'(PH1); p <= int'(PHC); p++)
      if (hold_phase(phase_t'(p)) && !(tau[p] > 0.0 && noise_out[p] >= 0.0))
        $fatal(1, "hemcyc_model: time constant or noise of phase %0d out of range", p);
    void'($value$plusargs("seed=%d", seed));
    kt = BOLTZMANN * (temp_c + 273.15);
    integrate_gain();
    foreach (q[k]) q[k] = 0.0;
    q_cc = 0.0;
    injected = 0.0;
    x = 0.0;
    s = 0.0;
    out = 0.0;
    column = vid;
    h = 1'b0;
    l = 1'b0;
    estimate = 0.0;
    connect(table_word(IDLE, 0, 0));
    phase = IDLE;
    phase_start = $realtime;
    out_final = 0.0;
    out_start = 0.0;
  end

  // the new word is read once tap2 has moved P
  always @(posedge clk) begin
    end_phase();
    #(SWITCH_DELAY);
    begin_phase();
  end

  // the comparator strobes on the falling edge, half a clock into PH3 and PHC
  always @(negedge clk)
    if (cmp_en === 1'b1) begin
      h <= output_at($realtime - phase_start) > threshold_hi;
      l <= output_at($realtime - phase_start) > threshold_lo;
    end

endmodule
