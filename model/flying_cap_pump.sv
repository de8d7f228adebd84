// One flying capacitor stepped phase by phase: charge, boost, charge, invert, each through its two switches.
`timescale 1ns / 1fs

module flying_cap_pump (
  input  logic   start,
  input  integer cycles,
  input  real    f_clk_hz,
  input  real    t_gap_s,                 // dead time after each phase
  input  real    r_s1_ohm, r_s4_ohm,      // charge: VIN to T, B to VSS
  input  real    r_s2_ohm, r_s5_ohm,      // boost: T to VPOS, VIN to B
  input  real    r_s3_ohm, r_s6_ohm,      // invert: T to VSS, B to VNEG
  input  real    c_f_f, c_t_f, c_b_f,     // flying capacitor and its plates' parasitics
  input  real    c_pos_f, c_neg_f, c_ldo_f,
  input  real    q_vin_c, q_pos_c, q_neg_c,   // gate and shifter charge per two-period cycle
  input  real    i_pos_a, i_neg_a,        // loads
  input  real    i_ldo_a,
  input  real    max_step_s,              // longest step that the LDO's restoring conductance allows
  input  real    vin_start_v, vpos_start_v, vneg_start_v, vcf_start_v,
  output real    vin_v, vpos_v, vneg_v, vcf_v,
  output real    i_mean_a,                // VIN draw over the last two-period cycle
  output real    energy_in_j,             // energy drawn from VIN since the start
  output real    time_s,
  output logic   done
);

  localparam int STEPS = 64;  // conduction sub-steps; each is solved exactly, so this sets only the sampling

  typedef enum {CHARGE, BOOST, INVERT} phase_t;

  real v_top, v_bottom;   // T and B, floating in the dead time
  real q_cycle_c;         // VIN charge drawn in this two-period cycle

  // CHARGE FROM VIN
  task automatic draw(input real charge, input real v_before);
    energy_in_j += 0.5 * (v_before + vin_v) * charge;
    q_cycle_c += charge;
  endtask

  // STEADY CURRENTS
  // The drive charge of a two-period cycle is drawn as a mean current, Q f / 2.
  function automatic real drive_a(input real charge);
    return charge * f_clk_hz / 2;
  endfunction

  function automatic real vin_in_a();   // LDO less drive, into C_LDO
    return i_ldo_a - drive_a(q_vin_c);
  endfunction

  function automatic real pos_out_a();  // load and drive, out of Cpos
    return i_pos_a + drive_a(q_pos_c);
  endfunction

  function automatic real neg_in_a();   // load and drive, into Cneg
    return i_neg_a + drive_a(q_neg_c);
  endfunction

  // LOADS, DRIVE AND LDO OVER dt
  task automatic drain(input real dt);
    real v_before;
    v_before = vin_v;
    vin_v += vin_in_a() * dt / c_ldo_f;
    vpos_v -= pos_out_a() * dt / c_pos_f;
    vneg_v += neg_in_a() * dt / c_neg_f;
    draw(drive_a(q_vin_c) * dt, v_before);
  endtask

  // LOOP CHARGE
  // The loop voltage relaxes through r onto the series capacitance while the steady currents move it at slope,
  // so over dt it follows delta_end + (delta - delta_end) exp(-dt / tau).
  function automatic real loop_charge(input real delta, input real r, input real c_series, input real slope,
                                      input real dt);
    real tau, delta_end;
    tau = r * c_series;
    delta_end = slope * tau;
    return (delta_end * dt + (delta - delta_end) * tau * (1.0 - $exp(-dt / tau))) / r;
  endfunction

  // PLATE SHARING AT THE PHASE START
  // The driven plate's parasitic is charged from its own rail; the floating plate's passes through Cf.
  task automatic share(input phase_t phase);
    real charge, v_before, target;
    v_before = vin_v;
    case (phase)
      CHARGE: begin
        charge = c_t_f * (vin_v - v_top);
        vin_v -= charge / c_ldo_f;
        draw(charge, v_before);
        v_top = vin_v;
        v_bottom = 0.0;
      end
      BOOST: begin
        charge = c_b_f * (vin_v - v_bottom);
        target = vin_v + vcf_v;
        charge += c_t_f * (target - v_top);
        vcf_v -= c_t_f * (target - v_top) / c_f_f;
        vin_v -= charge / c_ldo_f;
        draw(charge, v_before);
        v_bottom = vin_v;
        v_top = v_bottom + vcf_v;
      end
      INVERT: begin
        target = -vcf_v;
        vcf_v -= c_b_f * (v_bottom - target) / c_f_f;
        v_top = 0.0;
        v_bottom = -vcf_v;
      end
    endcase
  endtask

  // ONE PHASE
  function automatic integer steps(input real span, input integer least);
    integer count;
    count = $rtoi($ceil(span / max_step_s));
    return (count > least) ? count : least;
  endfunction

  task automatic conduct(input phase_t phase, input real t_on);
    real dt, delta, r, c_series, slope, charge, v_before, current;
    integer count;
    count = steps(t_on, STEPS);
    dt = t_on / count;
    share(phase);
    repeat (count) begin
      case (phase)
        CHARGE: begin
          delta = vin_v - vcf_v;
          r = r_s1_ohm + r_s4_ohm;
          c_series = 1.0 / (1.0 / c_ldo_f + 1.0 / c_f_f);
          slope = vin_in_a() / c_ldo_f;
        end
        BOOST: begin
          delta = vin_v + vcf_v - vpos_v;
          r = r_s2_ohm + r_s5_ohm;
          c_series = 1.0 / (1.0 / c_ldo_f + 1.0 / c_f_f + 1.0 / c_pos_f);
          slope = vin_in_a() / c_ldo_f + pos_out_a() / c_pos_f;
        end
        INVERT: begin
          delta = vneg_v + vcf_v;
          r = r_s3_ohm + r_s6_ohm;
          c_series = 1.0 / (1.0 / c_neg_f + 1.0 / c_f_f);
          slope = neg_in_a() / c_neg_f;
        end
      endcase
      charge = loop_charge(delta, r, c_series, slope, dt);
      v_before = vin_v;
      drain(dt);
      case (phase)
        CHARGE: begin
          vin_v -= charge / c_ldo_f;
          vcf_v += charge / c_f_f;
          draw(charge, v_before);
        end
        BOOST: begin
          vin_v -= charge / c_ldo_f;
          vcf_v -= charge / c_f_f;
          vpos_v += charge / c_pos_f;
          draw(charge, v_before);
        end
        INVERT: begin
          vneg_v -= charge / c_neg_f;
          vcf_v -= charge / c_f_f;
        end
      endcase
      time_s += dt;
      #(dt * 1e9);
    end

    // Plates at the end of conduction; the parasitic's move within the phase goes to the output it meets.
    current = charge / dt;
    case (phase)
      CHARGE: begin
        v_top = vin_v - current * r_s1_ohm;
        v_bottom = current * r_s4_ohm;
      end
      BOOST: begin
        vpos_v += c_t_f * (v_top - (vpos_v + current * r_s2_ohm)) / c_pos_f;
        v_top = vpos_v + current * r_s2_ohm;
        v_bottom = vin_v - current * r_s5_ohm;
      end
      INVERT: begin
        vneg_v -= c_b_f * ((vneg_v - current * r_s6_ohm) - v_bottom) / c_neg_f;
        v_bottom = vneg_v - current * r_s6_ohm;
        v_top = current * r_s3_ohm;
      end
    endcase

    count = steps(t_gap_s, 1);
    repeat (count) begin
      drain(t_gap_s / count);
      time_s += t_gap_s / count;
      #(t_gap_s / count * 1e9);
    end
  endtask

  // TWO-PERIOD CYCLES
  // time_s moves before each delay, so an observer woken by it sees the state at the end of that step.
  initial begin
    real t_on;
    done = 1'b0;
    time_s = 0.0;
    energy_in_j = 0.0;
    i_mean_a = 0.0;
    @(posedge start);
    vin_v = vin_start_v;
    vpos_v = vpos_start_v;
    vneg_v = vneg_start_v;
    vcf_v = vcf_start_v;
    v_top = vin_v;
    v_bottom = 0.0;
    t_on = 0.5 / f_clk_hz - t_gap_s;
    repeat (cycles) begin
      q_cycle_c = 0.0;
      conduct(CHARGE, t_on);
      conduct(BOOST, t_on);
      conduct(CHARGE, t_on);
      conduct(INVERT, t_on);
      i_mean_a = q_cycle_c * f_clk_hz / 2;
    end
    done = 1'b1;
  end

endmodule
