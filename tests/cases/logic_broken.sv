// Bench that does not compile
`timescale 1ns / 1ps

module logic_broken;
  initial $display("failures = 0")
endmodule
