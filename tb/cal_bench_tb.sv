// rolux_cal around the channel model: stimulus and trace
//   +params=FILE +seed=N (the model's) +trace=FILE +mode=cal|reset|restart|overload|hold +limit=N
//   [+iin=A +iin2=A +hold=N +chop=0|1]
`timescale 1ns/1ps

module cal_bench_tb;
  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic bs, rst_int, busy, done;
  logic [6:0] trim;
  logic [14:0] code_pre, code_post;
  real iin = 0.0;
  logic chop = 1'b0;                   // CHOP, set before the first clock and held

  rolux_model model (.clk(clk), .rst(rst_int), .trim(trim), .iin(iin), .chop(chop), .bs(bs));
  rolux_cal dut (.clk(clk), .rst_n(rst_n), .start(start), .bs(bs), .trim(trim), .rst_int(rst_int),
                 .busy(busy), .done(done), .code_pre(code_pre), .code_post(code_post));

  always #500 clk = ~clk;              // 1 MHz, clock n starts at its rising edge

  string mode, trace;
  real iin1, iin2;
  int hold, limit, fd, chop_arg;
  int edge_n = 0;
  int released = 0;                    // edge of the first release

  // one trace line an edge, values as the edge finds them (bs is the bit of the clock before):
  // edge rst_n bs rst_int trim busy done code_pre code_post iin
  always @(posedge clk) begin
    edge_n = edge_n + 1;
    $fdisplay(fd, "%0d %b %b %b %0d %b %b %0d %0d %.6e", edge_n, rst_n, bs, rst_int, trim, busy,
              done, code_pre, code_post, iin);
    if (released > 0 && edge_n - released >= limit) begin
      $fclose(fd);
      $display("end limit %0d", limit);
      $finish;
    end
  end

  // wait for n rising edges, then go to the middle of the clock
  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    @(negedge clk);
  endtask

  task automatic wait_done();
    while (!done) @(posedge clk);
    @(negedge clk);
  endtask

  task automatic release_reset();
    @(negedge clk);
    rst_n = 1'b1;
    if (released == 0) released = edge_n;
  endtask

  initial begin
    rst_n = 1'b0;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "cal_bench_tb: no +mode");
    if (!$value$plusargs("trace=%s", trace)) $fatal(1, "cal_bench_tb: no +trace");
    if (!$value$plusargs("iin=%f", iin1)) iin1 = 0.0;
    if (!$value$plusargs("iin2=%f", iin2)) iin2 = 0.0;
    if (!$value$plusargs("hold=%d", hold)) hold = 0;
    if (!$value$plusargs("limit=%d", limit)) $fatal(1, "cal_bench_tb: no +limit");
    if (!$value$plusargs("chop=%d", chop_arg)) chop_arg = 0;
    if (chop_arg != 0 && chop_arg != 1) $fatal(1, "cal_bench_tb: +chop is 0 or 1");
    chop = chop_arg[0];
    fd = $fopen(trace, "w");
    if (fd == 0) $fatal(1, "cal_bench_tb: cannot write %s", trace);
    #1;
    // the model's figures: Rt, its offset (CHOP low), OTA1's share of it, CHOP, the trim table
    $display("model rt_ohm %.9e", model.rt_ohm);
    $display("model ios_a %.9e", model.ios_a);
    $display("model ios1_a %.9e", model.ios1_a);
    $display("model chop %0d", model.chop);
    for (int k = 0; k < 128; k++) $display("model trim_a %0d %.9e", k, model.trim_a[k]);
    iin = iin1;
    clocks(4);
    release_reset();
    if (mode == "cal") begin
      // one calibration, 20 clocks more
      wait_done();
      clocks(20);
    end else if (mode == "reset") begin
      // rst_n low again for 3 clocks at clock 1000 of the calibration, then a whole calibration
      clocks(1000);
      rst_n = 1'b0;
      clocks(3);
      release_reset();
      wait_done();
      clocks(20);
    end else if (mode == "restart") begin
      // a start at clock 1000 (busy: ignored); after done iin = iin2 and a start, that calibration
      clocks(1000);
      start = 1'b1;
      clocks(1);
      start = 1'b0;
      wait_done();
      clocks(100);
      iin = iin2;
      clocks(50);
      start = 1'b1;
      clocks(1);
      start = 1'b0;
      wait_done();
      clocks(20);
    end else if (mode == "overload") begin
      // after the calibration iin = +60 uA, 0, -20 uA, 0 (500, 300, 500, 300 clocks)
      wait_done();
      clocks(100);
      iin = 60.0e-6;
      clocks(500);
      iin = 0.0;
      clocks(300);
      iin = -20.0e-6;
      clocks(500);
      iin = 0.0;
      clocks(300);
    end else if (mode == "hold") begin
      // after the calibration, `hold` clocks more at the trim found
      wait_done();
      clocks(hold);
    end else begin
      $fatal(1, "cal_bench_tb: unknown mode %s", mode);
    end
    $fclose(fd);
    $display("end done %0d", edge_n);
    $finish;
  end
endmodule
