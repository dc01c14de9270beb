// Single-vector wrapper of sar for ngspice d_cosim through Verilator.
module sar_cosim (
  input  [2:0] din,   // clk, en, decision
  output [8:0] dout   // code[5:0], done, compare, settle
);

  sar search (
    .clk      (din[2]),
    .en       (din[1]),
    .decision (din[0]),
    .code     (dout[8:3]),
    .done     (dout[2]),
    .compare  (dout[1]),
    .settle   (dout[0])
  );

endmodule
