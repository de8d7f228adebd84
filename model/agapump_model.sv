// Real-number agapump: the LDO's output node feeding the flying-capacitor pump, run to a steady state and measured.
`timescale 1ns / 1fs

module agapump_model;

  // PARAMETERS, FROM THE COMMAND LINE
  real f_clk_hz, t_gap_s;
  real r_s1_ohm, r_s2_ohm, r_s3_ohm, r_s4_ohm, r_s5_ohm, r_s6_ohm;
  real c_f_f, c_t_f, c_b_f, c_pos_f, c_neg_f, c_ldo_f;
  real q_vin_c, q_pos_c, q_neg_c;
  real vin_set_v, r_ldo_ohm, g_ldo_s;
  real i_pos_a, i_neg_a;
  real vin_start_v, vpos_start_v, vneg_start_v, vcf_start_v;
  integer settle_cycles, window_cycles;

  logic start = 1'b0;
  logic done;
  real vin_v, vpos_v, vneg_v, vcf_v, i_mean_a, i_ldo_a, energy_in_j, time_s;
  real max_step_s;

  ldo_source ldo (
    .vin_set_v, .r_ldo_ohm, .g_ldo_s, .vin_v, .i_mean_a, .i_ldo_a
  );

  flying_cap_pump pump (
    .start, .cycles(settle_cycles + window_cycles), .f_clk_hz, .t_gap_s,
    .r_s1_ohm, .r_s4_ohm, .r_s2_ohm, .r_s5_ohm, .r_s3_ohm, .r_s6_ohm,
    .c_f_f, .c_t_f, .c_b_f, .c_pos_f, .c_neg_f, .c_ldo_f,
    .q_vin_c, .q_pos_c, .q_neg_c, .i_pos_a, .i_neg_a, .i_ldo_a, .max_step_s,
    .vin_start_v, .vpos_start_v, .vneg_start_v, .vcf_start_v,
    .vin_v, .vpos_v, .vneg_v, .vcf_v, .i_mean_a, .energy_in_j, .time_s, .done
  );

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%g"}, value))
      $fatal(1, "model: +%s is not given", name);
    return value;
  endfunction

  // MEASUREMENT WINDOW
  real window_start_s, last_s, span_s, energy_start_j;
  real sum_vpos, sum_vneg, sum_vin, vpos_min, vpos_max, vin_min;
  logic measuring = 1'b0;

  always @(time_s) begin
    if (measuring) begin
      span_s = time_s - last_s;
      sum_vpos += vpos_v * span_s;
      sum_vneg += vneg_v * span_s;
      sum_vin += vin_v * span_s;
      vpos_min = (vpos_v < vpos_min) ? vpos_v : vpos_min;
      vpos_max = (vpos_v > vpos_max) ? vpos_v : vpos_max;
      vin_min = (vin_v < vin_min) ? vin_v : vin_min;
    end else if (start && time_s >= window_start_s * (1.0 - 1e-9)) begin
      measuring = 1'b1;
      energy_start_j = energy_in_j;
      sum_vpos = 0.0;
      sum_vneg = 0.0;
      sum_vin = 0.0;
      vpos_min = vpos_v;
      vpos_max = vpos_v;
      vin_min = vin_v;
    end
    last_s = time_s;
  end

  // RUN
  initial begin
    real window_s, vpos, vneg, vin, power_in, power_out;
    f_clk_hz = required("f_clk_hz");
    t_gap_s = required("t_gap_s");
    r_s1_ohm = required("r_s1_ohm");
    r_s2_ohm = required("r_s2_ohm");
    r_s3_ohm = required("r_s3_ohm");
    r_s4_ohm = required("r_s4_ohm");
    r_s5_ohm = required("r_s5_ohm");
    r_s6_ohm = required("r_s6_ohm");
    c_f_f = required("c_f_f");
    c_t_f = required("c_t_f");
    c_b_f = required("c_b_f");
    c_pos_f = required("c_pos_f");
    c_neg_f = required("c_neg_f");
    c_ldo_f = required("c_ldo_f");
    q_vin_c = required("q_vin_c");
    q_pos_c = required("q_pos_c");
    q_neg_c = required("q_neg_c");
    vin_set_v = required("vin_set_v");
    r_ldo_ohm = required("r_ldo_ohm");
    g_ldo_s = required("g_ldo_s");
    i_pos_a = required("i_pos_a");
    i_neg_a = required("i_neg_a");
    vin_start_v = required("vin_start_v");
    vpos_start_v = required("vpos_start_v");
    vneg_start_v = required("vneg_start_v");
    vcf_start_v = required("vcf_start_v");
    settle_cycles = $rtoi(required("settle_cycles"));
    window_cycles = $rtoi(required("window_cycles"));
    if (window_cycles < 1)
      $fatal(1, "model: the window needs at least one cycle");

    // The LDO's current is held over a step, so a step stays well inside C_LDO / g_LDO.
    max_step_s = (g_ldo_s > 0.0) ? 0.25 * c_ldo_f / g_ldo_s : 1.0 / f_clk_hz;
    window_start_s = settle_cycles * 2.0 / f_clk_hz;
    start = 1'b1;
    wait (done);

    window_s = time_s - window_start_s;
    vpos = sum_vpos / window_s;
    vneg = sum_vneg / window_s;
    vin = sum_vin / window_s;
    power_in = (energy_in_j - energy_start_j) / window_s;
    power_out = vpos * i_pos_a - vneg * i_neg_a;
    if (power_in <= 0.0)
      $fatal(1, "model: the pump draws no power from VIN");
    $display("vpos = %.6e", vpos);
    $display("vneg = %.6e", vneg);
    $display("vin = %.6e", vin);
    $display("iin_ua = %.6e", 1e6 * power_in / vin);
    $display("efficiency_pct = %.6e", 100.0 * power_out / power_in);
    $display("ripple_mv = %.6e", 1e3 * (vpos_max - vpos_min));
    $display("vin_droop_mv = %.6e", 1e3 * (vin - vin_min));
    $finish;
  end

endmodule
