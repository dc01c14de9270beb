// Successive-approximation search for the CS bias trim code.
module sar (
  input  logic       clk,
  input  logic       en,        // low resets asynchronously
  input  logic       decision,  // high while outn is the smaller amplitude
  output logic [5:0] code,
  output logic       done,
  output logic       compare,
  output logic       settle     // high in reset and through the wait, until edge 4
);

  // RESET SYNCHRONISER
  logic [1:0] sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge en)
    if (!en)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  assign rst_n = sync[1];

  // SEARCH
  // Every register resets to zero, and code bit 5 is stored inverted to give
  // the reset code 32. Verilator starts all registers at zero and sees no
  // edge on en at time zero, so with en low from power-up an ordinary set
  // flop would hold code 0 until the first clock.
  logic [3:0] count;       // edges since the reset was released
  logic [5:0] trial;       // one-hot bit under test, zero in the wait
  logic [5:0] code_store;  // code with bit 5 inverted
  logic [5:0] code_next;
  logic       settled;     // settle, stored inverted

  assign code      = code_store ^ 6'b100000;
  assign settle    = !settled;
  assign code_next = (code & ~trial) | (decision ? trial : 6'b0) | (trial >> 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count      <= 4'd0;
      trial      <= 6'b0;
      code_store <= 6'b0;
      compare    <= 1'b0;
      done       <= 1'b0;
      settled    <= 1'b0;
    end else if (!done) begin
      count <= count + 4'd1;

      // The CS bias replica leaves its diode connection here, so its amplifier has
      // two and a half cycles to settle before the bit-5 strobe.
      if (count == 4'd2)
        settled <= 1'b1;

      // wait ends, first trial
      if (count == 4'd3)
        trial <= 6'b100000;

      // compare cycle on even counts, decision on odd ones
      if (count >= 4'd4) begin
        if (!count[0]) begin
          compare <= 1'b1;
        end else begin
          compare    <= 1'b0;
          code_store <= code_next ^ 6'b100000;
          trial      <= trial >> 1;
          done       <= trial[0];
        end
      end
    end

endmodule
