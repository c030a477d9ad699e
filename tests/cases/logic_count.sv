// Bench that reports a known count
`timescale 1ns / 1ps

module logic_count;
  initial begin
    $display("FAIL: first");
    $display("FAIL: second");
    $display("FAIL: third");
    $display("failures = 3");
    $finish(0);
  end
endmodule
