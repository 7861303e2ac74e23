// rolux sinc3 decimator
`timescale 1ns/1ps

module rolux_sinc3 (
  input  logic        clk,
  input  logic        rst_n,     // asynchronous, active low
  input  logic        bs,        // the modulator's bit, read at the clock's rising edge
  input  logic [6:0]  trim,      // from the calibration logic: a bit taken while RST acts,
  input  logic        rst_int,   // a calibration runs or the trim changes is not clean
  input  logic        busy,
  output logic [23:0] word,      // ones density x 250^3, a new one every 250 clocks
  output logic        valid      // one clock with each new word whose whole kernel is clean
);
  localparam int R = 250;        // decimation, the OSR
  localparam int W = 25;         // 1 + 3 log2(R) bits; every register wraps
  localparam int KERNEL = 3 * R - 2;

  logic         bs_q;
  logic [6:0]   trim_q;
  logic [2:0]   clean_q;         // the clean flag of bs_q, delayed as far as the integrators delay the bit
  logic [9:0]   run;             // clean bits in a row ending at the integrators' newest, held at KERNEL
  logic [7:0]   phase;           // 0 .. R-1
  logic [W-1:0] i1, i2, i3;      // integrators, every clock
  logic [W-1:0] d1, d2, d3;      // differentiators' delays, every word
  logic [W-1:0] c1, c2, c3;

  assign c1 = i3 - d1;
  assign c2 = c1 - d2;
  assign c3 = c2 - d3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bs_q    <= 1'b0;
      trim_q  <= 7'd64;
      clean_q <= 3'd0;
      run     <= 10'd0;
      phase   <= 8'd0;
      i1      <= '0;
      i2      <= '0;
      i3      <= '0;
      d1      <= '0;
      d2      <= '0;
      d3      <= '0;
      word    <= 24'd0;
      valid   <= 1'b0;
    end else begin
      bs_q    <= bs;
      trim_q  <= trim;
      clean_q <= {clean_q[1:0], !(rst_int || busy || trim != trim_q)};
      run     <= !clean_q[2] ? 10'd0 : (run == KERNEL[9:0]) ? run : run + 10'd1;
      i1      <= i1 + {{(W-1){1'b0}}, bs_q};
      i2      <= i2 + i1;
      i3      <= i3 + i2;
      if (phase == 8'(R - 1)) begin
        phase <= 8'd0;
        d1    <= i3;
        d2    <= c1;
        d3    <= c2;
        word  <= c3[23:0];       // at most R^3 < 2^24
        valid <= (run == KERNEL[9:0]);
      end else begin
        phase <= phase + 8'd1;
        valid <= 1'b0;
      end
    end
  end
endmodule
