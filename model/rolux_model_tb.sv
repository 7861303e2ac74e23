// rolux model bench: RST for clocks 0-15, trim and CHOP held, one stimulus
//   +params=FILE +seed=N +bits=FILE +clocks=N [+trim=C +chop=0|1 +words=FILE +x1=FILE]
//   +step +i0=A +i1=A +k=N  |  +sine +dc=A +amp=A +cycles=N +n=N
`timescale 1ns/1ps
module rolux_model_tb;
  logic clk = 1'b0, rst = 1'b1;
  logic [6:0] trim;
  logic chop;
  real iin;
  logic bs;
  rolux_model dut(.clk(clk), .rst(rst), .trim(trim), .iin(iin), .chop(chop), .bs(bs));

  // the decimator as the logic top connects it, the calibration idle: reset in clock 0
  logic rst_n = 1'b0;
  logic [23:0] word;
  logic valid;
  rolux_sinc3 dec(.clk(clk), .rst_n(rst_n), .bs(bs), .trim(trim), .rst_int(rst), .busy(1'b0),
                  .word(word), .valid(valid));

  localparam real PI = 3.141592653589793;
  string bits_file, words_file, x1_file;
  integer fd, fw, fx, n, clocks, tcode, kstep, cycles, chop_arg;
  real i0, i1, idc, amp;
  bit is_step, is_sine;

  initial begin
    if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "no +bits=FILE");
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "no +clocks=N");
    if (!$value$plusargs("trim=%d", tcode)) tcode = 64;
    if (!$value$plusargs("chop=%d", chop_arg)) chop_arg = 0;
    if (chop_arg != 0 && chop_arg != 1) $fatal(1, "+chop is 0 or 1");
    chop = chop_arg[0];
    is_step = $test$plusargs("step");
    is_sine = $test$plusargs("sine");
    if (is_step == is_sine) $fatal(1, "give one of +step and +sine");
    if (!$value$plusargs("i0=%g", i0)) i0 = 0.0;
    if (is_step && (!$value$plusargs("i1=%g", i1) || !$value$plusargs("k=%d", kstep)))
      $fatal(1, "+step needs +i1 and +k");
    if (is_sine && (!$value$plusargs("dc=%g", idc) || !$value$plusargs("amp=%g", amp) ||
                    !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("n=%d", n)))
      $fatal(1, "+sine needs +dc, +amp, +cycles and +n (record length)");
    trim = tcode[6:0];
    fd = $fopen(bits_file, "w");
    if (fd == 0) $fatal(1, "cannot write %s", bits_file);
    fw = 0;
    if ($value$plusargs("words=%s", words_file)) begin
      fw = $fopen(words_file, "w");
      if (fw == 0) $fatal(1, "cannot write %s", words_file);
    end
    fx = 0;
    if ($value$plusargs("x1=%s", x1_file)) begin
      fx = $fopen(x1_file, "w");
      if (fx == 0) $fatal(1, "cannot write %s", x1_file);
    end
    iin = 0.0;
    for (int c = 0; c < clocks; c++) begin
      // clock c: RST for clocks 0-15; the input as it stands through P1 of this clock
      rst = (c < 16);
      if (is_step) iin = (c >= kstep) ? i1 : i0;
      else iin = idc + amp * $sin(2.0 * PI * cycles * c / n);
      #1 clk = 1'b1;
      #2 $fwrite(fd, "%0d\n", bs);
      // int1's output after this clock's P2, V
      if (fx != 0) $fwrite(fx, "%.12e\n", dut.x1);
      rst_n = 1'b1;
      // a word is written at every 250th edge after clock 0's: clock, valid, word
      if (fw != 0 && c > 0 && c % 250 == 0) $fwrite(fw, "%0d %b %0d\n", c, valid, word);
      #497 clk = 1'b0;
      #500;
    end
    $fclose(fd);
    if (fw != 0) $fclose(fw);
    if (fx != 0) $fclose(fx);
    $finish;
  end
endmodule
