// Self-checking testbench of the Barloop model: reset, gain table, wake-up, range handover and a two-tone run at minimum gain.
`timescale 1ns / 1ps

module barloop_tb;

  localparam real R_SOURCE = 50.0;
  localparam real SMALL_EMF = 1.0e-4;     // V peak, far below compression
  localparam real MARGIN_DB = 0.5;        // the fit table's range is widened by the matching limit
  localparam integer TONES_N = 64;        // samples of one beat period in the two-tone run
  localparam real TONE_DBM = -30.0;       // available power of each tone
  localparam real HANDOVER_BELOW_DB = 1.0;
  localparam real HANDOVER_TOLERANCE = 1.0e-4;

  real rf_re, rf_im, vctrl;
  logic en, range_high;
  real out_re, out_im, gain_db, nf_db, iip3_dbm, i_supply;

  barloop #(
`include "fit_params.svh"
  ) dut (
    .rf_re(rf_re), .rf_im(rf_im), .en(en), .range_high(range_high), .vctrl(vctrl),
    .out_re(out_re), .out_im(out_im), .gain_db(gain_db), .nf_db(nf_db), .iip3_dbm(iip3_dbm),
    .i_supply(i_supply)
  );

  integer failures = 0;
  integer points, entries, result, table_in, table_out, step;
  real table_rng, table_vctl, table_db, table_min, table_max, level_db, settled_db;
  real t_start, wake_us, emf, y1_re, y1_im, y3_re, y3_im, phase, iip3_two_tone, i_off;
  real handover_db, handover_lo_v, handover_hi_v;

  function automatic logic unknown(input real value);
    unknown = (value != value) || (value > 1.0e30) || (value < -1.0e30);
  endfunction

  task automatic check(input logic ok, input string what);
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL %s", what);
    end
  endtask

  // vctrl in one range whose settled gain is target_db, by bisection on the range's monotonic law
  task automatic bisect(input logic high, input real target_db, input string name, output real found);
    real lower, upper, gain_bottom, gain_top;
    logic rising;
    range_high = high;
    vctrl = 0.0;
    #1;
    gain_bottom = gain_db;
    vctrl = dut.VDD;
    #1;
    gain_top = gain_db;
    rising = gain_top > gain_bottom;
    found = -1.0;
    if ((target_db - gain_bottom) * (target_db - gain_top) > 0.0) begin
      check(1'b0, {"the handover gain is outside the ", name, " range's gain"});
    end else begin
      lower = 0.0;
      upper = dut.VDD;
      while (upper - lower > HANDOVER_TOLERANCE) begin
        vctrl = 0.5 * (lower + upper);
        #1;
        if ((gain_db < target_db) == rising) lower = vctrl;
        else upper = vctrl;
      end
      found = 0.5 * (lower + upper);
    end
  endtask

  initial begin
    rf_re = 0.0;
    rf_im = 0.0;
    vctrl = 0.0;
    en = 1'b0;
    range_high = 1'b1;

    // RESET: powered down, every output known and the signal path silent
    #10;
    check(!unknown(out_re) && !unknown(out_im) && !unknown(gain_db) && !unknown(nf_db)
          && !unknown(iip3_dbm) && !unknown(i_supply), "an output is unknown after reset");
    rf_re = SMALL_EMF;
    #1;
    check(out_re == 0.0 && out_im == 0.0, "output while en is low");
    i_off = i_supply;

    // WAKE-UP: the envelope within 1 dB of the settled gain
    range_high = 1'b1;
    vctrl = 1.8;
    #1;
    settled_db = gain_db;
    en = 1'b1;
    t_start = $realtime;
    wake_us = -1.0;
    for (step = 0; step < 20000 && wake_us < 0.0; step = step + 1) begin
      #1;
      level_db = 20.0 * $log10($sqrt(out_re * out_re + out_im * out_im) / (0.5 * SMALL_EMF) + 1.0e-30);
      if (level_db > settled_db - 1.0) wake_us = ($realtime - t_start) * 1.0e-3;
    end
    check(wake_us > 0.0, "the gain never came within 1 dB of its settled value");
    #3000;

    // FIT TABLE: the block runs' gain at the fit's points bounds the model's gain
    table_in = $fopen("table.txt", "r");
    check(table_in != 0, "table.txt is missing");
    entries = 0;
    table_min = 1.0e9;
    table_max = -1.0e9;
    while (table_in != 0 && !$feof(table_in)) begin
      result = $fscanf(table_in, "%f %f %f\n", table_rng, table_vctl, table_db);
      if (result == 3) begin
        if (table_db < table_min) table_min = table_db;
        if (table_db > table_max) table_max = table_db;
        entries = entries + 1;
      end else if (result != -1) begin
        check(1'b0, "an unreadable line in table.txt");
        $fclose(table_in);
        table_in = 0;
      end
    end
    if (table_in != 0) $fclose(table_in);
    check(entries > 1, "the fit table holds fewer than two points");

    // GAIN: at every point asked for, written out with the noise figure and IIP3
    table_in = $fopen("points.txt", "r");
    table_out = $fopen("model_gain.txt", "w");
    check(table_in != 0, "points.txt is missing");
    points = 0;
    while (table_in != 0 && !$feof(table_in)) begin
      result = $fscanf(table_in, "%f %f\n", table_rng, table_vctl);
      if (result == 2) begin
        range_high = (table_rng > 0.5);
        vctrl = table_vctl;
        #1;
        check(!unknown(gain_db) && !unknown(nf_db), "an unknown gain or noise figure");
        level_db = 20.0 * $log10($sqrt(out_re * out_re + out_im * out_im) / (0.5 * SMALL_EMF));
        $fdisplay(table_out, "%0d %.6f %.6f %.6f %.6f", range_high, vctrl, level_db, nf_db, iip3_dbm);
        check(level_db >= table_min - MARGIN_DB && level_db <= table_max + MARGIN_DB,
              "a gain outside its table's range");
        points = points + 1;
      end else if (result != -1) begin
        check(1'b0, "an unreadable line in points.txt");
        $fclose(table_in);
        table_in = 0;
      end
    end
    if (table_in != 0) $fclose(table_in);
    $fclose(table_out);
    check(points > 0, "no points");

    // HANDOVER: equal gain in both ranges, 1 dB under the low range's top
    range_high = 1'b0;
    vctrl = dut.VDD;
    #1;
    handover_db = gain_db - HANDOVER_BELOW_DB;
    bisect(1'b0, handover_db, "low", handover_lo_v);
    bisect(1'b1, handover_db, "high", handover_hi_v);

    // TWO TONES at minimum gain: a beat envelope 2 A cos(theta), IM3 from the third harmonic
    range_high = 1'b0;
    vctrl = 0.0;
    emf = $sqrt(8.0 * R_SOURCE * 1.0e-3 * 10.0 ** (TONE_DBM / 10.0));
    y1_re = 0.0;
    y1_im = 0.0;
    y3_re = 0.0;
    y3_im = 0.0;
    for (step = 0; step < TONES_N; step = step + 1) begin
      phase = 2.0 * 3.14159265358979 * step / TONES_N;
      rf_re = 2.0 * emf * $cos(phase);
      rf_im = 0.0;
      #1;
      y1_re = y1_re + out_re * $cos(phase) + out_im * $sin(phase);
      y1_im = y1_im + out_im * $cos(phase) - out_re * $sin(phase);
      y3_re = y3_re + out_re * $cos(3.0 * phase) + out_im * $sin(3.0 * phase);
      y3_im = y3_im + out_im * $cos(3.0 * phase) - out_re * $sin(3.0 * phase);
    end
    check(y3_re * y3_re + y3_im * y3_im > 0.0, "no third-order product in the two-tone run");
    iip3_two_tone = TONE_DBM + 10.0 * $log10((y1_re * y1_re + y1_im * y1_im) / (y3_re * y3_re + y3_im * y3_im)) / 2.0;

    $display("model_wake_us = %.6f", wake_us);
    $display("model_iip3_dbm = %.4f", iip3_two_tone);
    $display("model_iip3_setting_dbm = %.4f", iip3_dbm);
    $display("model_i_on_ma = %.6f", i_supply * 1.0e3);
    $display("model_i_off_ua = %.6f", i_off * 1.0e6);
    $display("model_handover_lo_v = %.6f", handover_lo_v);
    $display("model_handover_hi_v = %.6f", handover_hi_v);
    $display("model_handover_db = %.6f", handover_db);
    if (failures == 0) $display("testbench passed, %0d table points", points);
    else $display("testbench failed, %0d checks", failures);
    $finish;
  end

endmodule
