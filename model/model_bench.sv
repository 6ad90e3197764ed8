`timescale 1ns / 1ps

module model_bench;

  localparam real LSB = 0.8 / 1024;
  localparam real PERIOD = 50.0;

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

  integer codes_file;

  task automatic noise(real level);
    column.noise_input = level;
    column.noise_summing = level;
    column.noise_plates = level;
    column.noise_ota = level;
  endtask

  task automatic convert(output logic [9:0] result);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(posedge valid);
    result = code;
  endtask

  // lowest input, within +-16 LSB, whose code is 512 or above
  task automatic transition(output real level);
    real low, high;
    logic [9:0] result;
    low = -16 * LSB;
    high = 16 * LSB;
    for (int i = 0; i < 24; i++) begin
      vid = 0.5 * (low + high);
      convert(result);
      if (result >= 512) high = vid; else low = vid;
    end
    level = 0.5 * (low + high);
  endtask

  // back-to-back conversions with the input a function of time
  task automatic record(int count, string shape, real amplitude, int cycles);
    real t0, span;
    int  done;
    t0 = $realtime;
    span = count * 84 * PERIOD;
    done = 0;
    fork
      begin
        @(negedge clk) start = 1'b1;
        while (done < count) begin
          @(posedge valid);
          $fdisplay(codes_file, "%0d", code);
          done++;
        end
        start = 1'b0;
      end
      while (done < count) begin
        @(posedge clk);
        if (shape == "ramp")
          vid = -amplitude + 2.0 * amplitude * ($realtime - t0) / span;
        else
          vid = amplitude * $sin(6.283185307179586 * cycles * ($realtime - t0) / span);
      end
    join
  endtask

  initial begin
    string path;
    real   level, uncalibrated, calibrated, mean, square;
    int    count, cycles;
    logic [9:0] result;

    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    wait (ctrl.ready);

    if ($value$plusargs("vid=%f", level)) begin
      // one conversion as the transistor bench makes it, with no noise, since a transient has none
      noise(0.0);
      vid = level;
      if ($value$plusargs("then=%f", mean)) begin
        // a second conversion straight after, its input stepped once the first sample is held
        fork
          begin
            @(negedge clk) start = 1'b1;
            @(posedge valid) start = 1'b0;
            $display("model_code = %0d", code);
            @(posedge valid);
            $display("model_code_second = %0d", code);
          end
          begin
            @(posedge busy);
            repeat (20) @(posedge clk);
            vid = mean;
          end
        join
      end else begin
        convert(result);
        $display("model_code = %0d", result);
        // the same conversion on a continuous scale, from the decisions and the last residue
        $display("model_level = %.3f", 511.75 + estimate / LSB);
      end

    end else if ($value$plusargs("ramp=%d", count)) begin
      if (!$value$plusargs("codes=%s", path)) $fatal(1, "model_bench: no +codes=FILE");
      codes_file = $fopen(path, "w");
      noise(0.0);
      // codes at both ends collect the over-range, so the ramp runs 10 LSB past each
      record(count, "ramp", 0.4 + 10 * LSB, 0);
      $fclose(codes_file);

    end else if ($value$plusargs("sine=%d", count)) begin
      if (!$value$plusargs("codes=%s", path) || !$value$plusargs("cycles=%d", cycles))
        $fatal(1, "model_bench: no +codes=FILE or +cycles=M");
      codes_file = $fopen(path, "w");
      record(count, "sine", 0.4 - 4 * LSB, cycles);
      $fclose(codes_file);

    end else if ($test$plusargs("offset")) begin
      // The transfer's step from 511 to 512 sits at +0.25 LSB of input in an ideal converter, and
      // an offset that raises the codes moves it down.
      noise(0.0);
      transition(level);
      uncalibrated = 0.25 - level / LSB;
      noise(1.0);
      vid = 0.0;
      @(negedge clk) cal_req = 1'b1;
      wait (busy);
      @(negedge clk) cal_req = 1'b0;
      @(negedge busy);
      noise(0.0);
      transition(level);
      calibrated = 0.25 - level / LSB;
      $display("offset_register_quarter_lsb = %0d", ctrl.offset);
      $display("raw_lsb = %.4f", uncalibrated);
      $display("cal_lsb = %.4f", calibrated);

    end else if ($value$plusargs("noise=%d", count)) begin
      // spread of the equivalent input at a fixed input, each source alone, then all together
      vid = 0.1;
      for (int source = 0; source < 5; source++) begin
        noise(source == 4 ? 1.0 : 0.0);
        case (source)
          0: column.noise_input = 1.0;
          1: column.noise_summing = 1.0;
          2: column.noise_plates = 1.0;
          3: column.noise_ota = 1.0;
        endcase
        mean = 0.0;
        square = 0.0;
        for (int i = 0; i < count; i++) begin
          convert(result);
          mean += estimate;
          square += estimate * estimate;
        end
        mean /= count;
        level = $sqrt((square / count - mean * mean) * count / (count - 1)) / LSB;
        case (source)
          0: $display("noise_input_lsb = %.4f", level);
          1: $display("noise_summing_lsb = %.4f", level);
          2: $display("noise_plates_lsb = %.4f", level);
          3: $display("noise_ota_lsb = %.4f", level);
          4: $display("noise_lsb = %.4f", level);
        endcase
      end

    end else
      $fatal(1, "model_bench: give +vid=V, +ramp=N, +sine=N, +offset or +noise=N");

    $finish;
  end

endmodule
