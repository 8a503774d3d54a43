module kf_tune #(
  // the replica count that puts the filter at 1.000 MHz, less about a quarter of a code,
  // calibrated once at typical on the transistor search
  parameter int THRESHOLD = 528
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       start,
  input  logic       track,
  input  logic       repl_clk,
  output logic [5:0] code,
  output logic [1:0] trim,
  output logic       repl_en,
  output logic       busy,
  output logic       done,
  output logic       err
);

  localparam int STARTUP_CLOCKS = 768;
  localparam int STARTUP_PERIODS = 16;
  localparam int SETTLE_PERIODS = 8;
  localparam int COUNT_PERIODS = 16;
  localparam logic [7:0] FIRST_TRIAL = 8'b10_100000;
  localparam logic [11:0] FULL = 12'hfff;

  typedef enum logic [2:0] {IDLE, STARTUP, SETTLE, COUNT, RELEASE} state_t;

  state_t      state;
  logic        clock_enable;
  logic        gated_clock;
  logic [2:0]  sync;
  logic        rising;
  logic [7:0]  setting;
  logic [7:0]  saved;
  logic [7:0]  mask;
  logic [7:0]  decided;
  logic [4:0]  periods;
  logic [11:0] clocks;
  logic [11:0] clocks_next;
  logic [11:0] silence;
  logic        silent;
  logic        slow;
  logic        railed;
  logic        reused;
  logic        tracking;
  logic        upward;
  logic [2:0]  moves;
  logic        heading_up;
  logic        reversed;
  logic        overrun;

  // start, track and en must change only while clk is high
  // a search begins on the first clk edge that sees start and en high while none runs
  // an edge with track and en high and start low retunes a held setting, and raises err when none is held
  // start and track must then both be seen low before another request is taken

  // clock gate
  assign clock_enable = state != IDLE || ((start || track) && en);

  kf_clock_gate gate (
    .clock       (clk),
    .enable      (clock_enable),
    .gated_clock (gated_clock)
  );

  // replica clock synchroniser
  always_ff @(posedge gated_clock or negedge rst_n)
    if (!rst_n)
      sync <= '0;
    else if (state == IDLE)
      sync <= '0;
    else
      sync <= {sync[1:0], repl_clk};

  assign rising = sync[1] && !sync[2];

  // count and decision
  assign clocks_next = clocks == FULL ? FULL : clocks + 12'd1;
  assign silent = !rising && silence == FULL;
  assign slow = clocks_next > THRESHOLD || clocks_next == FULL;
  assign decided = (setting & ~mask) | (slow ? mask : 8'd0) | (mask >> 1);
  assign railed = decided[5:0] == 6'd0 || decided[5:0] == 6'd63;

  // bit 5 from the trim's own count
  // a trim of 10, 11 or 01 was kept on a slow count at code 32 with that trim, which keeps bit 5 as well,
  // so that setting is not counted again
  // trim 00 was never counted at code 32 and takes a window of its own, because the last trim window
  // then holds the fast count of trim 01
  assign reused = mask[6] && decided[7:6] != 2'b00;

  // retune from the held code, one code a window at the held trim
  // the first count sets the direction and the first reversal ends the walk on the last slow code
  // the walk may count held + 5, since a fast count there still ends on held + 4
  // a walk beyond that, or one that needs code 0 or 64, ends with err
  assign heading_up = moves == 3'd0 ? slow : upward;
  assign reversed = moves != 3'd0 && heading_up != slow;
  assign overrun = heading_up ? slow && (moves == 3'd5 || setting[5:0] == 6'd63)
                              : !slow && (moves == 3'd4 || setting[5:1] == 5'd0);

  // search and retune
  always_ff @(posedge gated_clock or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      setting <= FIRST_TRIAL;
      saved <= FIRST_TRIAL;
      mask <= 8'b1000_0000;
      periods <= '0;
      clocks <= '0;
      silence <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      err <= 1'b0;
      tracking <= 1'b0;
      upward <= 1'b0;
      moves <= '0;
    end else begin
      case (state)
        IDLE:
          if ((start || (track && done)) && en) begin
            // a search starts from the first trial, a retune from the held setting
            if (start) begin
              setting <= FIRST_TRIAL;
              mask <= 8'b1000_0000;
            end
            saved <= setting;
            periods <= '0;
            clocks <= '0;
            silence <= '0;
            busy <= 1'b1;
            done <= 1'b0;
            err <= 1'b0;
            tracking <= !start;
            moves <= '0;
            state <= STARTUP;
          end else if (track && en) begin
            err <= 1'b1;
            state <= RELEASE;
          end

        STARTUP, SETTLE, COUNT:
          if (!en || silent) begin
            setting <= saved;
            busy <= 1'b0;
            err <= 1'b1;
            state <= RELEASE;
          end else begin
            clocks <= clocks_next;
            silence <= rising ? 12'd0 : silence + 12'd1;
            if (rising && periods != '1)
              periods <= periods + 5'd1;

            case (state)
              STARTUP:
                if (clocks >= STARTUP_CLOCKS && periods >= STARTUP_PERIODS) begin
                  periods <= '0;
                  state <= SETTLE;
                end

              SETTLE:
                if (rising && periods == SETTLE_PERIODS - 1) begin
                  periods <= '0;
                  clocks <= '0;
                  state <= COUNT;
                end

              default:
                if (rising && periods == COUNT_PERIODS - 1 && !tracking) begin
                  setting <= reused ? decided | (mask >> 2) : decided;
                  mask <= reused ? mask >> 2 : mask >> 1;
                  periods <= '0;
                  if (mask[0]) begin
                    busy <= 1'b0;
                    done <= !railed;
                    err <= railed;
                    state <= RELEASE;
                  end else begin
                    state <= SETTLE;
                  end
                end else if (rising && periods == COUNT_PERIODS - 1) begin
                  periods <= '0;
                  upward <= heading_up;
                  if (reversed) begin
                    setting[5:0] <= heading_up ? setting[5:0] - 6'd1 : setting[5:0];
                    busy <= 1'b0;
                    done <= 1'b1;
                    state <= RELEASE;
                  end else if (overrun) begin
                    setting <= saved;
                    busy <= 1'b0;
                    err <= 1'b1;
                    state <= RELEASE;
                  end else begin
                    setting[5:0] <= heading_up ? setting[5:0] + 6'd1 : setting[5:0] - 6'd1;
                    moves <= moves + 3'd1;
                    state <= SETTLE;
                  end
                end
            endcase
          end

        default:
          if (!start && !track)
            state <= IDLE;
      endcase
    end

  assign repl_en = busy;
  assign code = setting[5:0];
  assign trim = setting[7:6];

endmodule
