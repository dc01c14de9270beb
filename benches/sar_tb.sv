// Self-checking testbench of the search around a comparator model of the amplifier.
`timescale 1ns / 1ps

module sar_tb;

  localparam real PERIOD = 100.0;          // ns, the 10 MHz calibration clock
  localparam real COMPARATOR_DELAY = 10.0; // ns from the strobe to the decision
  localparam int  DONE_EDGE = 17;          // rising edges after en, counted from 0
  localparam int  SETTLE_EDGE = 4;         // settle falls here
  localparam int  BITS = 6;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       decision = 1'b0;
  logic [5:0] code;
  logic       done;
  logic       compare;
  logic       settle;

  sar search (.clk, .en, .decision, .code, .done, .compare, .settle);

  // CLOCK
  // Stopped only while low, so that no half period is cut.
  logic clock_on = 1'b0;

  always #(PERIOD / 2) if (clock_on || clk) clk = ~clk;

  // AMPLIFIER
  // The CS output (outn) rises with the code from 0.8 to 1.2 times 170 mV, with slightly
  // unequal steps. The CG output (outp) sits halfway between two codes, so the balance point
  // is a single code.
  int amplitude_n [64];    // uV
  int amplitude_p;         // uV
  int offset;              // uV, input-referred, positive favours keeping a bit

  function automatic logic outn_smaller(int trial_code);
    return amplitude_p + offset > amplitude_n[trial_code];
  endfunction

  task automatic balance_at(int point, int offset_uv);
    amplitude_p = point < 63 ? (amplitude_n[point] + amplitude_n[point + 1]) / 2
                             : amplitude_n[63] + (amplitude_n[63] - amplitude_n[62]) / 2;
    offset = offset_uv;
  endtask

  // The reached code as the search defines it: the highest code at which outn is still the
  // smaller amplitude, or 0 where there is none. It holds for any amplitude table that rises
  // with the code.
  function automatic int expected_code();
    int reached = 0;
    for (int trial_code = 1; trial_code < 64; trial_code++)
      if (outn_smaller(trial_code)) reached = trial_code;
    return reached;
  endfunction

  // COMPARATOR
  // The kit's clock gate passes the falling edge while compare is high. The latch holds its
  // decision between strobes.
  int strobes = 0;

  always @(negedge clk)
    if (compare) begin
      automatic logic [5:0] strobed = code;
      strobes++;
      #(COMPARATOR_DELAY) decision = outn_smaller(int'(strobed));
    end

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(logic condition, string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  // Before every search the latch is left holding the wrong answer for bit 5, so that a first
  // decision taken without its own strobe shows in the code.
  task automatic stale_latch();
    decision = !outn_smaller(32);
  endtask

  // Follows one search from the rising edge after en (or after the first clock edge) and
  // checks its timing and its code.
  task automatic follow_search(string label);
    int done_edge = -1;
    int settle_edge = -1;
    int compare_cycles = 0;
    int strobes_before = strobes;
    int expected = expected_code();
    logic [5:0] frozen = 6'd0;

    for (int edge_index = 0; edge_index < DONE_EDGE + 6; edge_index++) begin
      @(posedge clk);
      #1;
      if (compare) compare_cycles++;
      if (!settle && settle_edge < 0) settle_edge = edge_index;
      if (settle_edge >= 0)
        check(!settle, $sformatf("%s: settle high again at edge %0d", label, edge_index));
      if (done && done_edge < 0) begin
        done_edge = edge_index;
        frozen = code;
      end
      if (done_edge >= 0)
        check(done && code == frozen && !compare,
              $sformatf("%s: code or done moved after done (edge %0d)", label, edge_index));
    end

    check(settle_edge == SETTLE_EDGE,
          $sformatf("%s: settle fell at edge %0d, not %0d", label, settle_edge, SETTLE_EDGE));
    check(done_edge == DONE_EDGE,
          $sformatf("%s: done at edge %0d, not %0d", label, done_edge, DONE_EDGE));
    check(compare_cycles == BITS,
          $sformatf("%s: compare high for %0d cycles, not %0d", label, compare_cycles, BITS));
    check(strobes - strobes_before == BITS,
          $sformatf("%s: %0d strobes, not %0d", label, strobes - strobes_before, BITS));
    check(int'(frozen) == expected,
          $sformatf("%s: reached code %0d, expected %0d", label, frozen, expected));
  endtask

  task automatic check_reset_state(string label);
    check(code == 6'd32 && !done && !compare && settle,
          $sformatf("%s: code %0d done %b compare %b settle %b, not code 32 with settle alone high",
                    label, code, done, compare, settle));
  endtask

  // Holds en low for three clock cycles and raises it 30 ns after a rising edge.
  task automatic enable();
    en = 1'b0;
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    check_reset_state("en low with the clock running");
    stale_latch();
    #30 en = 1'b1;
  endtask

  // SEARCH CASES
  int offsets [7] = '{0, 300, -300, 2500, -2500, 40000, -40000};

  task automatic every_balance_point();
    foreach (offsets[i])
      for (int point = 0; point < 64; point++) begin
        balance_at(point, offsets[i]);
        enable();
        follow_search($sformatf("balance %0d offset %0d uV", point, offsets[i]));
      end
  endtask

  // An 80 ns low pulse on en between two rising edges, after every edge from the synchroniser
  // to the last bit. The search must restart from code 32 and reach the same code.
  int pulse_points [5] = '{0, 17, 32, 46, 63};
  int pulse_offsets [3] = '{0, 2500, -2500};

  task automatic en_pulses();
    foreach (pulse_points[p])
      foreach (pulse_offsets[o])
        for (int pulse_edge = 0; pulse_edge < DONE_EDGE; pulse_edge++) begin
          automatic string label = $sformatf("balance %0d offset %0d uV, en pulse after edge %0d",
                                             pulse_points[p], pulse_offsets[o], pulse_edge);
          balance_at(pulse_points[p], pulse_offsets[o]);
          enable();
          for (int edge_index = 0; edge_index <= pulse_edge; edge_index++) @(posedge clk);
          #10 en = 1'b0;
          #30 check_reset_state(label);
          #50 en = 1'b1;
          follow_search(label);
        end
  endtask

  // No clock after en: the code stays at 32. The search then runs once the clock starts.
  task automatic missing_clock();
    balance_at(46, 0);
    en = 1'b0;
    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk);
    clock_on = 1'b0;
    stale_latch();
    #(PERIOD) en = 1'b1;
    #(30 * PERIOD) check_reset_state("en high with no clock");

    // Started off the half-period grid, so that the first rising edge cannot race the count
    #10 clock_on = 1'b1;
    follow_search("balance 46 with the clock started after en");
  endtask

  // MAIN
  initial begin
    for (int trial_code = 0; trial_code < 64; trial_code++)
      amplitude_n[trial_code] = 136000 + 1080 * trial_code + trial_code * trial_code / 8;

    // Power-up with en low and no clock
    #1 check_reset_state("power-up with en low and no clock");

    every_balance_point();
    en_pulses();
    missing_clock();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
