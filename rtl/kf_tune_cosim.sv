`timescale 1ns / 1ps

module kf_tune_cosim #(
  // with TRACK set, the setting held from an earlier part is retuned, otherwise one search runs
  parameter bit TRACK = 1'b0,
  parameter int HELD_CODE = 32,
  parameter int HELD_TRIM = 2
) (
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
  logic track = 1'b0;
  logic held_done;
  bit   answered = 1'b0;
  int   step = 0;
  string kind = TRACK ? "retune" : "search";

  // 32 MHz, free running, so the analog side sees no clock edges
  always #15.625 clk = ~clk;

  kf_tune tune (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .start    (start),
    .track    (track),
    .repl_clk (repl_clk),
    .code     (code),
    .trim     (trim),
    .repl_en  (repl_en),
    .busy     (busy),
    .done     (held_done),
    .err      (err)
  );

  // one search or retune from 0.1 us, with en, start and track changed while clk is high
  initial begin
    #50 rst_n = 1'b1;
    @(posedge clk);
    @(posedge clk);
    if (TRACK) begin
      // the always-on flip-flops keep the earlier part's setting through sleep,
      // which a new simulation can only set by force
      #1 force tune.setting = {HELD_TRIM[1:0], HELD_CODE[5:0]};
      force tune.done = 1'b1;
      @(posedge clk);
      #1 release tune.setting;
      release tune.done;
      $display("retune from code %0d trim %0d held", code, trim);
      @(posedge clk);
      #1 en = 1'b1;
      track = 1'b1;
    end else begin
      #1 en = 1'b1;
      start = 1'b1;
    end
    wait (busy || err);
    answered = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    track = 1'b0;
  end

  // done of the forced held setting would end the transient before the retune, so it is not passed on
  assign done = held_done && answered;

  // one line for each window, read at the clock edge that decides it
  always @(posedge tune.gated_clock)
    if (tune.state == tune.COUNT && tune.rising && tune.periods == 5'd15) begin
      $display("%s step %0d trim %0d code %0d count %0d at %.3f us",
               kind, step, tune.setting[7:6], tune.setting[5:0], tune.clocks_next, $realtime / 1e3);
      step <= step + 1;
      if (!TRACK && tune.reused)
        $display("search bit 5 kept from the count of trim %0d at code 32", tune.decided[7:6]);
    end

  always @(posedge done or posedge err)
    #1 $display("%s ended at %.3f us with code %0d trim %0d done %b err %b",
             kind, $realtime / 1e3, code, trim, done, err);

endmodule
