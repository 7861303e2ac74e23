// rolux calibration trace: the trim search on the model, clock by clock
//   +params=FILE +seed=N +trace=FILE +limit=N (clocks allowed for the search)
`timescale 1ns/1ps
module cal_trace_tb;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [6:0] trim;
  logic rst_int, busy, done, bs;
  logic [14:0] code_pre, code_post;
  real iin = 0.0;                      // photodiode dark, as in phase 2 of model/rolux_cal_model_tb.sv

  rolux_cal cal(.clk(clk), .rst_n(rst_n), .start(start), .bs(bs), .trim(trim),
                .rst_int(rst_int), .busy(busy), .done(done), .code_pre(code_pre), .code_post(code_post));
  rolux_model dut(.clk(clk), .rst(rst_int), .trim(trim), .iin(iin), .chop(1'b0), .bs(bs));

  string ft;
  integer fd, limit, n, step_k;
  logic [6:0] trim_was;
  logic win_end;
  logic [14:0] code_k;

  task automatic tick();
    #1 clk = 1'b1;
    #499 clk = 1'b0;
    #500;
  endtask

  initial begin
    if (!$value$plusargs("trace=%s", ft)) $fatal(1, "give +trace=FILE");
    if (!$value$plusargs("limit=%d", limit)) $fatal(1, "give +limit=N");
    fd = $fopen(ft, "w");
    if (fd == 0) $fatal(1, "cannot write %s", ft);
    repeat (4) tick();
    rst_n = 1'b1;                        // clock 0 is the first clock after rst_n rises
    trim_was = trim;
    // trace lines: trim CLOCK CODE (the code the model takes from CLOCK on), window CLOCK STEP CODE
    // (CLOCK its last clock, STEP 0 .. 8), done N TRIM PRE POST (N: model_cal's search_clocks)
    $fwrite(fd, "trim 0 %0d\n", trim);
    n = 0;
    while (!done && n < limit) begin
      // the last tap of a window weighs 0, so the accumulator before this edge is its code
      win_end = (cal.state == 2'd1) && (cal.cnt == 8'd255);
      code_k = cal.acc;
      step_k = cal.step;
      tick();
      n++;
      if (win_end) begin
        $fwrite(fd, "window %0d %0d %0d\n", n - 1, step_k, code_k);
        if (step_k == 0 && code_pre != code_k) $fatal(1, "code_pre %0d, window 0 read %0d", code_pre, code_k);
        if (step_k == 8 && code_post != code_k) $fatal(1, "code_post %0d, window 8 read %0d", code_post, code_k);
      end
      if (trim !== trim_was) begin
        $fwrite(fd, "trim %0d %0d\n", n, trim);
        trim_was = trim;
      end
    end
    if (!done) $fatal(1, "no done within %0d clocks", limit);
    $fwrite(fd, "done %0d %0d %0d %0d\n", n, trim, code_pre, code_post);
    $fclose(fd);
    $finish;
  end
endmodule
