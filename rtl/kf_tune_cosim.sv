`timescale 1ns / 1ps

module kf_tune_cosim (
  input  logic       repl_clk,
  output logic [5:0] code,
  output logic [1:0] trim,
  output logic       repl_en,
  output logic       busy,
  output logic       done,
  output logic       err
);

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic start = 1'b0;
  int   step = 0;

  // 32 MHz, free running, so the analog side sees no clock edges
  always #15.625 clk = ~clk;

  kf_tune tune (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .start    (start),
    .repl_clk (repl_clk),
    .code     (code),
    .trim     (trim),
    .repl_en  (repl_en),
    .busy     (busy),
    .done     (done),
    .err      (err)
  );

  // one search from 0.1 us, with en and start changed while clk is high
  initial begin
    #50 rst_n = 1'b1;
    @(posedge clk);
    @(posedge clk);
    #1 en = 1'b1;
    start = 1'b1;
    @(posedge busy);
    @(posedge clk);
    #1 start = 1'b0;
  end

  // one line for each trial, read at the clock edge that decides it
  // state 3 is COUNT, the fourth state of kf_tune
  always @(posedge tune.gated_clock)
    if (tune.state == 3'd3 && tune.rising && tune.periods == 5'd15) begin
      $display("search step %0d trim %0d code %0d count %0d at %.3f us",
               step, tune.setting[7:6], tune.setting[5:0], tune.clocks_next, $realtime / 1e3);
      step <= step + 1;
      if (tune.reused)
        $display("search bit 5 kept from the count of trim %0d at code 32", tune.decided[7:6]);
    end

  always @(posedge done or posedge err)
    #1 $display("search ended at %.3f us with code %0d trim %0d done %b err %b",
             $realtime / 1e3, code, trim, done, err);

endmodule
