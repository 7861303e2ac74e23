// rolux calibration on the model: the offset before and after the logic's trim search
//   +params=FILE +seed=N +before=FILE +after=FILE +limit=N (clocks for the search) [+chop=0|1]
`timescale 1ns/1ps
module rolux_cal_model_tb;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [6:0] trim_logic, trim_m;
  logic rst_int, busy, done, rst_m, bs;
  logic [14:0] code_pre, code_post;
  logic own;                       // 1: the bench drives the model, 0: the logic does
  logic [6:0] trim_own;
  logic rst_own;
  logic chop;                      // CHOP, held through the whole run
  real iin = 0.0;

  rolux_cal cal(.clk(clk), .rst_n(rst_n), .start(start), .bs(bs), .trim(trim_logic),
                .rst_int(rst_int), .busy(busy), .done(done), .code_pre(code_pre), .code_post(code_post));
  assign trim_m = own ? trim_own : trim_logic;
  assign rst_m = own ? rst_own : rst_int;
  rolux_model dut(.clk(clk), .rst(rst_m), .trim(trim_m), .iin(iin), .chop(chop), .bs(bs));

  string fb, fa;
  integer fd, limit, n, chop_arg;

  task automatic tick();
    #1 clk = 1'b1;
    #499 clk = 1'b0;
    #500;
  endtask

  task automatic keep(input string path, input int clocks);
    // the bit of each clock, read 2 ns after its rising edge
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "cannot write %s", path);
    for (int c = 0; c < clocks; c++) begin
      #1 clk = 1'b1;
      #2 $fwrite(fd, "%0d\n", bs);
      #497 clk = 1'b0;
      #500;
    end
    $fclose(fd);
  endtask

  initial begin
    if (!$value$plusargs("before=%s", fb) || !$value$plusargs("after=%s", fa))
      $fatal(1, "give +before=FILE and +after=FILE");
    if (!$value$plusargs("limit=%d", limit)) $fatal(1, "give +limit=N");
    if (!$value$plusargs("chop=%d", chop_arg)) chop_arg = 0;
    if (chop_arg != 0 && chop_arg != 1) $fatal(1, "+chop is 0 or 1");
    chop = chop_arg[0];
    // the model alone at trim 64: RST for 16 clocks, 64 clocks of wait, 4096 clocks kept
    own = 1'b1; trim_own = 7'd64; rst_own = 1'b1;
    repeat (16) tick();
    rst_own = 1'b0;
    repeat (64) tick();
    keep(fb, 4096);
    // the logic from reset (it starts by itself) until done, driving TRIM and RST
    own = 1'b0; rst_n = 1'b0; start = 1'b0;
    repeat (4) tick();
    rst_n = 1'b1;
    n = 0;
    while (!done && n < limit) begin tick(); n++; end
    if (!done) $fatal(1, "no done within %0d clocks", limit);
    $display("search_clocks = %0d", n);
    $display("trim_code = %0d", trim_logic);
    $display("code_pre = %0d", code_pre);
    $display("code_post = %0d", code_post);
    // the trim it left: 64 clocks of wait, 4096 clocks kept
    own = 1'b1; trim_own = trim_logic; rst_own = 1'b0;
    repeat (64) tick();
    keep(fa, 4096);
    $finish;
  end
endmodule
