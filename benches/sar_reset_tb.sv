// Reset test of the search with every register unknown at power-up.
`timescale 1ns / 1ps

module sar_reset_tb;

  localparam real PERIOD = 100.0;  // ns

  logic       clk = 1'b0;
  logic       en;                  // unknown until the pad settles
  logic       decision;            // unknown while the comparator is off
  logic [5:0] code;
  logic       done;
  logic       compare;
  logic       settle;

  sar search (.clk, .en, .decision, .code, .done, .compare, .settle);

  logic clock_on = 1'b0;

  always #(PERIOD / 2) if (clock_on || clk) clk = ~clk;

  // UNKNOWN OUTPUTS
  int checks = 0;
  int unknowns = 0;

  task automatic count_unknowns(string label);
    automatic logic [8:0] outputs = {code, done, compare, settle};
    checks++;
    for (int i = 0; i < 9; i++)
      if ($isunknown(outputs[i])) begin
        unknowns++;
        $display("UNKNOWN %s: output bit %0d of {code, done, compare, settle}", label, i);
      end
  endtask

  // MAIN
  // en leaves X for 0 at 1 ns, as a pad does while vdd rises. A level held from time zero
  // raises no event in simulation, although the kit's flops clear on the level.
  initial begin
    #1 en = 1'b0;
    #(2 * PERIOD) count_unknowns("en low, no clock");

    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    #1 count_unknowns("en low, clock running");

    @(negedge clk);
    decision = 1'b0;
    en = 1'b1;
    repeat (24) begin
      @(posedge clk);
      #1 count_unknowns("search");
      decision = ~decision;
    end

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
