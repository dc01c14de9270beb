// Single-vector wrapper of sar for ngspice d_cosim through Verilator.
module sar_cosim (
  input  [2:0] din,   // clk, en, decision
  output [7:0] dout   // code[5:0], done, compare
);

  sar search (
    .clk      (din[2]),
    .en       (din[1]),
    .decision (din[0]),
    .code     (dout[7:2]),
    .done     (dout[1]),
    .compare  (dout[0])
  );

endmodule
