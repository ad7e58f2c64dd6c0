// Runs conversions, bitstreams and trims of ilotrim_digital around the real-number modulator model.

`timescale 1ns / 1ps

module model_tb;

  localparam int  BITSTREAM_CYCLES = 128;

  `include "model_harness.svh"

  task automatic convert(input int conversion_mode, input bit long, output int result);
    test_mode = 2'(conversion_mode);
    fine = long;
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    while (busy) cycles(1);
    result = int'(count);
  endtask

  // JOBS
  int    jobs, out;
  string job_path, out_path, word;
  int    got, code, fine_flag, job_mode, result, ones;
  int    trim_counts [6];
  int    conversions;
  logic  was_done;
  real   temp, rise_value, tau_value;

  initial begin
    if (!$value$plusargs("jobs=%s", job_path)) $fatal(1, "model_tb: no +jobs=FILE");
    if (!$value$plusargs("results=%s", out_path)) $fatal(1, "model_tb: no +results=FILE");
    jobs = $fopen(job_path, "r");
    if (jobs == 0) $fatal(1, "model_tb: cannot open %s", job_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "model_tb: cannot write %s", out_path);

    while ($fscanf(jobs, "%s", word) == 1) begin
      case (word)
        // convert TEMP FINE CODE: COUNT of one conversion at a steady die temperature
        "convert": begin
          got = $fscanf(jobs, "%f %d %d", temp, fine_flag, code);
          if (got != 3) $fatal(1, "model_tb: garbled convert job");
          restart(temp);
          load_code(code);
          convert(0, fine_flag != 0, result);
          $fdisplay(out, "convert %.6f %0d %0d %0d", temp, fine_flag, code, result);
        end

        // bits MODE TEMP CODE: ones of the first integrating cycles of a conversion
        "bits": begin
          got = $fscanf(jobs, "%d %f %d", job_mode, temp, code);
          if (got != 3) $fatal(1, "model_tb: garbled bits job");
          restart(temp);
          load_code(code);
          test_mode = 2'(job_mode);
          fine = 1'b1;
          start = 1'b1;
          cycles(1);
          start = 1'b0;
          @(posedge clk iff !integrator_reset);
          ones = 0;
          for (int cycle = 0; cycle < BITSTREAM_CYCLES; cycle++) begin
            #1 ones += int'(bitstream);
            @(posedge clk);
          end
          $fdisplay(out, "bits %0d %.6f %0d %0d", job_mode, temp, code, ones);
        end

        // trim AMBIENT RISE TAU: the sequencer's trim, with the six COUNT values as each conversion ends
        "trim": begin
          got = $fscanf(jobs, "%f %f %f", temp, rise_value, tau_value);
          if (got != 3) $fatal(1, "model_tb: garbled trim job");
          restart(temp);
          settle = 1'b0;
          rise = rise_value;
          tau = tau_value;
          trim_start = 1'b1;
          cycles(1);
          trim_start = 1'b0;
          conversions = 0;
          was_done = done;
          while (!trim_done) begin
            cycles(1);
            if (done && !was_done) begin
              if (conversions == 6) $fatal(1, "model_tb: more than six trim conversions");
              trim_counts[conversions] = int'(count);
              conversions++;
            end
            was_done = done;
          end
          if (conversions != 6 && !trim_fail) $fatal(1, "model_tb: a trim passed after %0d conversions", conversions);
          $fdisplay(out, "trim %.6f %.6f %.6f %0d %0d %0d %0d %0d %0d %0d %0d %0d %.6f", temp, rise_value,
                    tau_value, conversions, trim_counts[0], trim_counts[1], trim_counts[2], trim_counts[3],
                    trim_counts[4], trim_counts[5], trim_code, trim_fail, die_temp);
        end

        default: $fatal(1, "model_tb: unknown job '%s'", word);
      endcase
    end
    $fdisplay(out, "end");
    $fclose(out);
    $fclose(jobs);
    $finish;
  end

endmodule
