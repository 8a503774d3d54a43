module kf_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

  logic enable_latched;

  // the enable is taken only while clock is low, so a change of enable
  // during the high phase can neither cut nor start a pulse
  always_latch
    if (!clock)
      enable_latched <= enable;

  assign gated_clock = clock & enable_latched;

endmodule
