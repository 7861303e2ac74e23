// rolux_cal around the channel model: stimulus and trace
//
// Drives the logic and model/rolux_model.sv through one case and writes what both did at every
// clock edge to the trace file; benches/cal_bench.py judges it. Plusargs:
//   +params=FILE +seed=N   the model's (it reads them itself)
//   +trace=FILE            one line an edge: edge rst_n bs rst_int trim busy done code_pre code_post iin
//                          (values as the edge finds them: bs is the bit of the clock before)
//   +mode=M                cal:      reset, one calibration, 20 clocks more
//                          reset:    as cal, and rst_n low again for 3 clocks at clock 1000 of the
//                                    calibration, then a whole calibration
//                          restart:  as cal, a start at clock 1000 (busy: ignored), after done
//                                    iin = iin2 and a start, then that calibration
//                          overload: as cal, then iin = +60 uA, 0, -20 uA, 0 (500, 300, 500, 300 clocks)
//                          hold:     as cal, then `hold` clocks more at the trim found
//   +iin=A +iin2=A +hold=N +limit=N (clocks from the first release; reaching it ends the case)
// Before the run it prints the model's readable figures: rt_ohm, ios_a and trim_a[0..127].
`timescale 1ns/1ps

module cal_bench_tb;
  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic bs, rst_int, busy, done;
  logic [6:0] trim;
  logic [14:0] code_pre, code_post;
  real iin = 0.0;

  rolux_model model (.clk(clk), .rst(rst_int), .trim(trim), .iin(iin), .bs(bs));
  rolux_cal dut (.clk(clk), .rst_n(rst_n), .start(start), .bs(bs), .trim(trim), .rst_int(rst_int),
                 .busy(busy), .done(done), .code_pre(code_pre), .code_post(code_post));

  always #500 clk = ~clk;              // 1 MHz, clock n starts at its rising edge

  string mode, trace;
  real iin1, iin2;
  int hold, limit, fd;
  int edge_n = 0;
  int released = 0;                    // edge of the first release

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
    fd = $fopen(trace, "w");
    if (fd == 0) $fatal(1, "cal_bench_tb: cannot write %s", trace);
    #1;
    $display("model rt_ohm %.9e", model.rt_ohm);
    $display("model ios_a %.9e", model.ios_a);
    for (int k = 0; k < 128; k++) $display("model trim_a %0d %.9e", k, model.trim_a[k]);
    iin = iin1;
    clocks(4);
    release_reset();
    if (mode == "cal") begin
      wait_done();
      clocks(20);
    end else if (mode == "reset") begin
      clocks(1000);
      rst_n = 1'b0;
      clocks(3);
      release_reset();
      wait_done();
      clocks(20);
    end else if (mode == "restart") begin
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
