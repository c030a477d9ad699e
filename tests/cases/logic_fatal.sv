// Bench that stops with an error
`timescale 1ns / 1ps

module logic_fatal;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped on purpose");
  end
endmodule
