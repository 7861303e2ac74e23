// rolux logic reset test: any output unknown after reset?
`timescale 1ns/1ps

module rolux_logic_reset_tb;
  logic clk = 1'b0;
  logic rst_n, start, bs;
  logic [6:0] trim;
  logic rst_int, busy, done;
  logic [14:0] code_pre, code_post;
  logic [23:0] word;
  logic valid;

  rolux_logic dut (.clk(clk), .rst_n(rst_n), .start(start), .bs(bs), .trim(trim), .rst_int(rst_int),
                   .busy(busy), .done(done), .code_pre(code_pre), .code_post(code_post), .word(word),
                   .valid(valid));

  always #500 clk = ~clk;              // 1 MHz

  // clocks since rst_n last rose
  int n;
  always @(posedge clk) n <= n + 1;

  // bit source: first-order sigma-delta, 1638 / 16384 ones; unknown while drive is 0
  logic drive = 1'b0;
  int sd = 0;
  always @(posedge clk) begin
    if (drive) begin
      sd = sd + 1638;
      if (sd >= 16384) begin sd = sd - 16384; bs <= #1 1'b1; end
      else bs <= #1 1'b0;
    end
  end

  int checks = 0;
  task automatic chk(input string tag);
    $display("chk %s %0d trim %b rst_int %b busy %b done %b code_pre %b code_post %b word %b valid %b",
             tag, n, trim, rst_int, busy, done, code_pre, code_post, word, valid);
    checks++;
  endtask

  // check at the middle of clock k after rst_n rose (k >= 1)
  task automatic at_clock(input int k, input string tag);
    while (n < k) begin @(posedge clk); #1; end
    #299 chk(tag);
  endtask

  task automatic release_reset();
    @(negedge clk);
    rst_n = 1'b1; start = 1'b0; bs = 1'b0; drive = 1'b1; n = 0;   // the channel holds BS at 0 in RST
  endtask

  // 250: the first word; 3500: the first whose kernel follows done
  int list [0:34] = '{1, 2, 3, 4, 8, 15, 16, 17, 18, 40, 79, 80, 81, 82, 100, 200, 250, 251, 336, 337,
                  338, 400, 700, 1000, 1500, 2000, 2500, 2630, 2640, 2641, 2700, 3000, 3500, 3501, 3751};

  // rst_n, start and bs start x; every output printed in binary at each check (mid-clock), through
  // a calibration and the decimator's first valid words, a start, and a second reset with the
  // inputs x
  initial begin
    rst_n = 1'bx; start = 1'bx; bs = 1'bx;
    #100 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #300 chk("reset");
    repeat (3) @(posedge clk);
    #300 chk("reset");
    release_reset();
    foreach (list[i]) at_clock(list[i], "run");
    // a new calibration on start
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    at_clock(n + 2, "start");
    at_clock(n + 100, "start");
    at_clock(n + 1000, "start");
    // a second reset in the middle of a calibration, inputs unknown again
    @(negedge clk) begin rst_n = 1'b0; start = 1'bx; drive = 1'b0; bs = 1'bx; end
    repeat (3) @(posedge clk);
    #300 chk("reset2");
    release_reset();
    foreach (list[i]) if (list[i] <= 400) at_clock(list[i], "run2");
    $display("end checks %0d", checks);
    $finish;
  end

  // time limit: a count of clocks
  initial begin
    repeat (20000) @(posedge clk);
    $display("time limit: 20000 clocks");
    $fatal(1, "reset test did not finish");
  end
endmodule
