`timescale 1ns/1ps

module tb_kf_search;

  // a search takes under 320 us at the slowest table, and a dead replica ends it in 128 us
  localparam real LIMIT_NS = 2.0e6;

  logic       repl_clk;
  logic [5:0] code;
  logic [1:0] trim;
  logic       repl_en;
  logic       busy;
  logic       done;
  logic       err;

  string table_path;
  string corner_name;
  string problem;

  kf_tune_cosim search (
    .repl_clk (repl_clk),
    .code     (code),
    .trim     (trim),
    .repl_en  (repl_en),
    .busy     (busy),
    .done     (done),
    .err      (err)
  );

  kf_replica_model replica (
    .enable (repl_en),
    .awake  (1'b1),
    .code   (code),
    .trim   (trim),
    .clock  (repl_clk)
  );

  // the table is read before the search enables the replica at 0.1 us
  initial begin
    problem = "";
    if (!$value$plusargs("table=%s", table_path) || !$value$plusargs("corner=%s", corner_name))
      problem = "give +table= and +corner=";
    else
      replica.load(table_path, problem);
    if (problem == "") begin
      replica.corner = replica.corner_index(corner_name);
      if (replica.corner < 0)
        problem = $sformatf("the table holds no corner %s", corner_name);
    end
    if (problem != "")
      $fatal(1, "%s", problem);
    $display("search on %s, corner %s, threshold %0d", table_path, corner_name, search.tune.THRESHOLD);
    wait (busy === 1'b1);
    wait (busy !== 1'b1);
    #100;
    $finish;
  end

  initial begin
    #(LIMIT_NS);
    $fatal(1, "the search did not end within %0.0f us", LIMIT_NS / 1e3);
  end

endmodule
