// rolux logic top: calibration and sinc3 decimator
`timescale 1ns/1ps

module rolux_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        bs,
  output logic [6:0]  trim,
  output logic        rst_int,
  output logic        busy,
  output logic        done,
  output logic [14:0] code_pre,
  output logic [14:0] code_post,
  output logic [23:0] word,
  output logic        valid
);
  rolux_cal cal (.clk(clk), .rst_n(rst_n), .start(start), .bs(bs), .trim(trim), .rst_int(rst_int),
                 .busy(busy), .done(done), .code_pre(code_pre), .code_post(code_post));
  rolux_sinc3 dec (.clk(clk), .rst_n(rst_n), .bs(bs), .trim(trim), .rst_int(rst_int), .busy(busy),
                   .word(word), .valid(valid));
endmodule
