// Chain model testbench

`timescale 1ps / 1fs

module testbench;

  real dt, stop, record_start, record_stop, record_step;
  real tone1_freq, tone1_amp, tone2_freq, tone2_amp;
  real lna_a1, lna_a3, lna_f0, lna_q, lna_en;
  real mix_gc, mix_c3, mix_fp, mix_en;
  real if_a0, if_fp, lo_freq, lo_phase_error_deg;
  integer noise_source, noise_lna, noise_mixer, seed;
  string path;

  logic clk = 1'b0;
  real rf, if_i, if_q;

  integer file, step, steps, first, per_row, rows, row_count, count;
  real half, sum_step, sum_i, sum_q;

  rf_source source (
    .clk(clk), .dt(dt),
    .tone1_freq(tone1_freq), .tone1_amp(tone1_amp), .tone2_freq(tone2_freq), .tone2_amp(tone2_amp),
    .noise_on(noise_source != 0), .seed(16 * seed), .rf(rf)
  );

  receiver dut (
    .clk(clk), .dt(dt), .rf(rf),
    .lna_a1(lna_a1), .lna_a3(lna_a3), .lna_f0(lna_f0), .lna_q(lna_q), .lna_en(lna_en),
    .mix_gc(mix_gc), .mix_c3(mix_c3), .mix_fp(mix_fp), .mix_en(mix_en),
    .if_a0(if_a0), .if_fp(if_fp), .lo_freq(lo_freq), .lo_phase_error_deg(lo_phase_error_deg),
    .noise_lna(noise_lna != 0), .noise_mixer(noise_mixer != 0), .seed(seed),
    .if_i(if_i), .if_q(if_q)
  );

  task automatic need_real(input string key, output real value);
    if (!$value$plusargs({key, "=%f"}, value))
      $fatal(1, "model: +%s is missing", key);
  endtask

  task automatic need_flag(input string key, output integer value);
    if (!$value$plusargs({key, "=%d"}, value))
      $fatal(1, "model: +%s is missing", key);
  endtask

  function automatic integer count_of(input real span, input real unit);
    count_of = $rtoi(span / unit + 0.5);
  endfunction

  initial begin
    // read the run
    need_real("dt", dt);
    need_real("stop", stop);
    need_real("record_start", record_start);
    need_real("record_stop", record_stop);
    need_real("record_step", record_step);
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "model: +out is missing");
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;

    // read the source and the chain
    need_real("tone1_freq", tone1_freq);
    need_real("tone1_amp", tone1_amp);
    need_real("tone2_freq", tone2_freq);
    need_real("tone2_amp", tone2_amp);
    need_flag("noise_source", noise_source);
    need_flag("noise_lna", noise_lna);
    need_flag("noise_mixer", noise_mixer);
    need_real("lna_a1", lna_a1);
    need_real("lna_a3", lna_a3);
    need_real("lna_f0", lna_f0);
    need_real("lna_q", lna_q);
    need_real("lna_en", lna_en);
    need_real("mix_gc", mix_gc);
    need_real("mix_c3", mix_c3);
    need_real("mix_fp", mix_fp);
    need_real("mix_en", mix_en);
    need_real("if_a0", if_a0);
    need_real("if_fp", if_fp);
    need_real("lo_freq", lo_freq);
    need_real("lo_phase_error_deg", lo_phase_error_deg);

    // check the record against the run
    if (!(dt > 0.0) || !(record_step >= dt) || !(record_stop > record_start) || record_start < 0.0)
      $fatal(1, "model: record %g to %g s in steps of %g s does not fit a %g s sample step",
             record_start, record_stop, record_step, dt);
    half = 0.5e12 * dt;
    steps = count_of(stop, dt);
    first = count_of(record_start, dt);
    per_row = count_of(record_step, dt);
    rows = count_of(record_stop - record_start, record_step);
    if (first < 1 || first + rows * per_row - 1 > steps)
      $fatal(1, "model: record %g to %g s lies outside the run of %g s", record_start, record_stop, stop);

    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "model: cannot write %s", path);
    $fwrite(file, "time if_i if_q\n");
    $display("model: %0d steps of %g s, %0d rows from %g s", steps, dt, rows, record_start);

    // Each row is the mean of its samples, stamped at their mean time. The average rejects
    // the noise that sampling at the row rate would fold into the IF band.
    row_count = 0;
    count = 0;
    sum_step = 0.0;
    sum_i = 0.0;
    sum_q = 0.0;
    #(half);
    for (step = 1; step <= steps; step = step + 1) begin
      #(half) clk = 1'b1;
      #(half) clk = 1'b0;
      if (step >= first && row_count < rows) begin
        sum_step = sum_step + step;
        sum_i = sum_i + if_i;
        sum_q = sum_q + if_q;
        count = count + 1;
        if (count == per_row) begin
          $fwrite(file, "%.12e %.10e %.10e\n", sum_step / per_row * dt, sum_i / per_row, sum_q / per_row);
          row_count = row_count + 1;
          count = 0;
          sum_step = 0.0;
          sum_i = 0.0;
          sum_q = 0.0;
        end
      end
    end

    $fclose(file);
    if (row_count != rows)
      $fatal(1, "model: %0d rows written, not %0d", row_count, rows);
    $display("model: %0d rows written", row_count);
    $finish;
  end

endmodule
