// Ortrim trim search in d_cosim
`timescale 1ns / 1ps

module ortrim_cal_cosim (
    input  logic [12:0] din,
    output logic [12:0] dout
);

  ortrim_cal search (
      .clk     (din[4]),
      .rst_n   (din[3]),
      .cal_en  (din[2]),
      .phi_rst (din[1]),
      .cmp_q   (din[0]),
      .track   (din[5]),
      .load    (din[6]),
      .code_in (din[12:7]),
      .trim    (dout[11:6]),
      .half    (dout[5]),
      .sw_rst  (dout[4]),
      .sw_cal  (dout[3]),
      .cmp_clk (dout[2]),
      .cal_busy(dout[1]),
      .cal_done(dout[0]),
      .trim_end(dout[12])
  );

endmodule
