// rolux sinc3 decimator: stimulus and trace
//   +mode=alone|marks|reset|sine|overload +trace=FILE +clocks=N +params=FILE [+density=P]
`timescale 1ns/1ps

module sinc3_bench_tb;
  localparam int LIMIT_CAL = 3000;

  logic clk = 1'b0;
  logic rst_n;
  real  iin = 0.0;

  // the decimator alone, inputs from the test bench
  logic       a_bs = 1'b0, a_rst_int = 1'b0, a_busy = 1'b0, a_valid;
  logic [6:0] a_trim = 7'd64;
  logic [23:0] a_word;
  rolux_sinc3 alone (.clk(clk), .rst_n(rst_n), .bs(a_bs), .trim(a_trim), .rst_int(a_rst_int),
                     .busy(a_busy), .word(a_word), .valid(a_valid));

  // the logic top around the model
  logic       m_bs, m_rst_int, m_busy, m_done, m_valid;
  logic [6:0] m_trim;
  logic [14:0] m_pre, m_post;
  logic [23:0] m_word;
  rolux_model model (.clk(clk), .rst(m_rst_int), .trim(m_trim), .iin(iin), .chop(1'b0), .bs(m_bs));
  rolux_logic logic_top (.clk(clk), .rst_n(rst_n), .start(1'b0), .bs(m_bs), .trim(m_trim),
                         .rst_int(m_rst_int), .busy(m_busy), .done(m_done), .code_pre(m_pre),
                         .code_post(m_post), .word(m_word), .valid(m_valid));

  always #500 clk = ~clk;              // 1 MHz

  string mode, trace;
  int density, clocks, fd;
  bit use_alone;
  int edge_n = 0;

  // one trace line an edge, values as the edge finds them (before its updates):
  // edge rst_n bs rst_int busy trim word valid
  always @(posedge clk) begin
    edge_n = edge_n + 1;
    if (use_alone)
      $fdisplay(fd, "%0d %b %b %b %b %0d %0d %b", edge_n, rst_n, a_bs, a_rst_int, a_busy, a_trim,
                a_word, a_valid);
    else
      $fdisplay(fd, "%0d %b %b %b %b %0d %0d %b", edge_n, rst_n, m_bs, m_rst_int, m_busy, m_trim,
                m_word, m_valid);
  end

  // first-order sigma-delta: one bit for the next edge
  int sd_acc = 0;
  function automatic logic sd_bit();
    sd_acc = sd_acc + density;
    if (sd_acc >= 100) begin
      sd_acc = sd_acc - 100;
      return 1'b1;
    end
    return 1'b0;
  endfunction

  // inputs of the alone cases for clock n of the release (0: in reset)
  task automatic drive_alone(input int n);
    a_bs = sd_bit();
    a_trim = (mode == "marks" && n >= 1249) ? 7'd65 : 7'd64;
    a_rst_int = (mode == "marks" && n >= 2746 && n <= 2760);
    a_busy = (mode == "marks" && n >= 3997 && n <= 4498);
  endtask

  // iin = a for the next n edges
  task automatic hold_iin(input int n, input real a);
    repeat (n) begin
      iin = a;
      @(negedge clk);
    end
  endtask

  task automatic finish(input string kind);
    @(posedge clk);                    // the last edge's line
    #1;
    $fclose(fd);
    $display("end %s %0d", kind, edge_n);
    $finish;
  endtask

  // Every case begins with rst_n low for 4 clocks; the release's first edge is clock 1. The end
  // line is `end edges E` (E trace lines), or `end nodone E` when the calibration took LIMIT_CAL
  // clocks.
  //   alone:    rolux_sinc3 alone; bits from a first-order sigma-delta at +density=P percent
  //             (running in reset too), rst_int 0, busy 0, trim 64; 4 + N edges in all (+clocks=N)
  //   marks:    as alone, and at clock n of the release trim 65 from n = 1249 on, rst_int 1 for
  //             n = 2746 .. 2760, busy 1 for n = 3997 .. 4498
  //   reset:    as alone, and rst_n low at clocks 1630 .. 1632, then released
  //   sine:     rolux_logic with the model (+params=FILE, CHOP low): a dark calibration, then
  //             10 uA + 5 uA sin(2 pi 500 Hz t) for N clocks
  //   overload: as sine, but after the calibration 0 for 1000 clocks, +30 uA for 1000 and 0 for N
  initial begin
    int n;
    rst_n = 1'b0;                      // at time 0: a falling edge, so the flops clear at once
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "sinc3_bench_tb: no +mode");
    if (!$value$plusargs("trace=%s", trace)) $fatal(1, "sinc3_bench_tb: no +trace");
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "sinc3_bench_tb: no +clocks");
    if (!$value$plusargs("density=%d", density)) density = 0;
    if (density < 0 || density > 100) $fatal(1, "sinc3_bench_tb: density %0d", density);
    use_alone = (mode == "alone" || mode == "marks" || mode == "reset");
    if (!use_alone && mode != "sine" && mode != "overload")
      $fatal(1, "sinc3_bench_tb: unknown mode %s", mode);
    fd = $fopen(trace, "w");
    if (fd == 0) $fatal(1, "sinc3_bench_tb: cannot write %s", trace);
    // inputs change at time 0 and at falling edges: each pass sets them for the next rising edge c
    if (use_alone) begin
      n = 0;
      for (int c = 1; c <= 4 + clocks; c++) begin
        rst_n = !(c <= 4 || (mode == "reset" && c >= 4 + 1630 && c < 4 + 1633));
        n = rst_n ? n + 1 : 0;
        drive_alone(n);
        if (c < 4 + clocks) @(negedge clk);
      end
      finish("edges");
    end else begin
      hold_iin(4, 0.0);
      rst_n = 1'b1;
      n = 0;
      do begin
        @(negedge clk);
        n = n + 1;
        if (n >= LIMIT_CAL) finish("nodone");
      end while (m_busy);
      if (mode == "overload") begin
        hold_iin(1000, 0.0);
        hold_iin(1000, 30.0e-6);
        hold_iin(clocks, 0.0);
      end else begin
        for (int k = 0; k < clocks; k++) begin
          iin = 10.0e-6 + 5.0e-6 * $sin(2.0 * 3.141592653589793 * 500.0 * k * 1.0e-6);
          @(negedge clk);
        end
      end
      finish("edges");
    end
  end
endmodule
