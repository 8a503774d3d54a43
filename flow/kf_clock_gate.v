// the library's integrated clock gate in place of the latch and AND of the rtl, so the gate is timed as one cell
module kf_clock_gate (
  input  clock,
  input  enable,
  output gated_clock
);

  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clock),
    .GATE (enable),
    .GCLK (gated_clock)
  );

endmodule
