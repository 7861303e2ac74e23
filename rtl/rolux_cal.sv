// rolux calibration logic: trim search and modulator reset
`timescale 1ns/1ps

module rolux_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        bs,
  output logic [6:0]  trim,
  output logic        rst_int,
  output logic        busy,
  output logic        done,
  output logic [14:0] code_pre,
  output logic [14:0] code_post
);
  // 10 % = 1638.4 plus half a trim LSB (4.1 codes at Rt = 25 kohm)
  localparam logic [14:0] THR = 15'd1640;
  // nearer to 10 %: the pair's sum against 2 x 1638.4
  localparam logic [15:0] SUM_MID = 16'd3277;

  localparam logic [1:0] S_WAIT = 2'd0, S_WIN = 2'd1, S_DONE = 2'd2;

  logic [1:0]  state;
  logic [3:0]  step;        // 0: pre and TRIM6, 1..6: TRIM5..0, 7: k / k+1, 8: post
  logic [7:0]  cnt;         // wait: counts up to 255; window: tap index 0..255
  logic [14:0] acc;
  logic [14:0] code_a;      // code of the last bit trial
  logic        kept0;       // TRIM0 kept: that trial was at k, else at k+1
  logic        bs_q, bs_prev;
  logic [5:0]  run;         // equal neighbours in a row
  logic [3:0]  rcnt;        // RST clocks left after this one

  // triangle weight of tap cnt: 1 .. 128, then 127 .. 0
  logic [7:0] w;
  assign w = cnt[7] ? {1'b0, ~cnt[6:0]} : ({1'b0, cnt[6:0]} + 8'd1);

  logic [14:0] acc_next;
  assign acc_next = acc + (bs_q ? {7'd0, w} : 15'd0);

  // bit trial decision at the end of window `step` (0..6): clear the trial bit if above, try the next
  logic [2:0] bitn;
  logic [6:0] mask, trim_dec;
  logic       above;
  assign bitn     = 3'd6 - step[2:0];
  assign mask     = 7'd1 << bitn;
  assign above    = acc > THR;
  assign trim_dec = (above ? (trim & ~mask) : trim) | (mask >> 1);

  logic [15:0] pair_sum;
  assign pair_sum = {1'b0, code_a} + {1'b0, acc};

  logic fire;
  assign fire = (bs_q == bs_prev) && (run == 6'd62);

  assign busy = (state != S_DONE);
  assign done = (state == S_DONE);

  // bit stream and overload
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bs_q    <= 1'b0;
      bs_prev <= 1'b0;
      run     <= 6'd0;
      rst_int <= 1'b1;
      rcnt    <= 4'd15;
    end else begin
      bs_q    <= bs;
      bs_prev <= bs_q;
      run     <= (bs_q != bs_prev || fire) ? 6'd0 : run + 6'd1;
      if (fire) begin
        rst_int <= 1'b1;
        rcnt    <= 4'd1;
      end else if (rst_int) begin
        if (rcnt == 4'd0) rst_int <= 1'b0;
        else rcnt <= rcnt - 4'd1;
      end
    end
  end

  // sequencer, windows and search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_WAIT;
      step      <= 4'd0;
      cnt       <= 8'd176;          // 16 clocks of RST and 64 more
      acc       <= 15'd0;
      trim      <= 7'd64;
      code_a    <= 15'd0;
      kept0     <= 1'b0;
      code_pre  <= 15'd0;
      code_post <= 15'd0;
    end else begin
      case (state)
        S_WAIT: begin
          cnt <= cnt + 8'd1;
          acc <= 15'd0;
          if (cnt == 8'd255) state <= S_WIN;
        end
        S_WIN: begin
          cnt <= cnt + 8'd1;
          acc <= acc_next;
          if (cnt == 8'd255) begin
            // the last tap weighs 0: acc is the code
            state <= S_WAIT;
            cnt   <= 8'd224;           // 32 clocks
            step  <= step + 4'd1;
            if (step == 4'd0) code_pre <= acc;
            if (step <= 4'd5) begin
              trim <= trim_dec;
            end else if (step == 4'd6) begin
              code_a <= acc;
              kept0  <= !above;
              if (above) trim <= trim_dec;           // k = trim with TRIM0 clear; measure it
              else if (trim == 7'd127) step <= 4'd8; // no k+1
              else trim <= trim + 7'd1;              // measure k+1
            end else if (step == 4'd7) begin
              if (kept0 && pair_sum >= SUM_MID) trim <= trim - 7'd1;
              else if (!kept0 && pair_sum < SUM_MID) trim <= trim + 7'd1;
            end else begin
              code_post <= acc;
              state     <= S_DONE;
            end
          end
        end
        default: begin
          if (start) begin
            state <= S_WAIT;
            step  <= 4'd0;
            cnt   <= 8'd192;           // 64 clocks
            trim  <= 7'd64;
          end
        end
      endcase
    end
  end
endmodule
