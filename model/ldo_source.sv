// LDO output current: the pump's mean draw plus a restoring conductance toward the regulator's load line.
`timescale 1ns / 1fs

module ldo_source (
  input  real vin_set_v,   // output at no load
  input  real r_ldo_ohm,   // DC output resistance
  input  real g_ldo_s,     // restoring conductance at the clock rate
  input  real vin_v,
  input  real i_mean_a,    // pump draw over the last two-period cycle
  output real i_ldo_a
);

  assign i_ldo_a = i_mean_a + g_ldo_s * (vin_set_v - r_ldo_ohm * i_mean_a - vin_v);

endmodule
