// ------------------------------------------------------------------------------------------------
// shift8_tb.v: Icarus bench of the shift8 netlist
// ------------------------------------------------------------------------------------------------
// No release-1 cell has a reset, so the register is filled by shifting and each bit is checked
// from the clock that makes it known. EN_A and EN_B always change together here, because Icarus
// cannot hold a three-state net (no trireg) and SHIFT_N would read z while the copies disagree.
// The CE2_X1 filter is checked in ngspice instead.

`timescale 1ns/1ps
`default_nettype none

module shift8_tb;

  // ----------------------------------------------------------------------------------------------
  // Timing and patterns
  // ----------------------------------------------------------------------------------------------
  localparam real    PERIOD       = 10.0;          // ns
  localparam real    MARGIN       = 1.0;           // ns, sample before the rising edge
  localparam integer CLOCKS       = 30;
  localparam [9:0]   FIRST_SHIFT  = 10'b1011001110;
  localparam [7:0]   SECOND_SHIFT = 8'b00110001;
  localparam [3:0]   LAST_SHIFT   = 4'b1010;

  // Patterns shift in from their left bit. SECOND_SHIFT fills the register with the complement
  // of the word held after FIRST_SHIFT, so that every stage holds both values.

  // ----------------------------------------------------------------------------------------------
  // Netlist and reference model
  // ----------------------------------------------------------------------------------------------
  reg        CLK;
  reg        EN_A;
  reg        EN_B;
  reg        SI;
  wire [7:0] Q;

  reg  [7:0] model;                                // x where the bit is not known yet
  integer    clocks;
  integer    checks;
  integer    mismatches;
  integer    bit_index;
  integer    step;

  shift8 dut (
    .CLK  (CLK),
    .EN_A (EN_A),
    .EN_B (EN_B),
    .SI   (SI),
    .Q    (Q)
  );

  // ----------------------------------------------------------------------------------------------
  // Q against the model
  // ----------------------------------------------------------------------------------------------
  // A known bit must match exactly, so x or z on Q counts as a mismatch.
  task check_q;
    begin
      $display("clock %0d Q=%b model=%b", clocks, Q, model);
      for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
        if (model[bit_index] !== 1'bx) begin
          checks = checks + 1;
          if (Q[bit_index] !== model[bit_index]) begin
            mismatches = mismatches + 1;
            $display("mismatch at clock %0d: Q[%0d]=%b, model %b", clocks, bit_index, Q[bit_index],
                     model[bit_index]);
          end
        end
      end
    end
  endtask

  // ----------------------------------------------------------------------------------------------
  // One clock
  // ----------------------------------------------------------------------------------------------
  // Entered with CLK low at a falling edge. The previous clock's Q is sampled MARGIN before the
  // rising edge, after the new inputs have settled.
  task clock_cycle(input enable, input shift_in);
    begin
      // inputs at the falling edge
      EN_A = enable;
      EN_B = enable;
      SI   = shift_in;

      // previous clock's Q
      #(PERIOD / 2.0 - MARGIN);
      if (clocks > 0)
        check_q;

      // rising edge
      #(MARGIN);
      CLK    = 1'b1;
      clocks = clocks + 1;
      if (enable)
        model = {model[6:0], shift_in};

      // falling edge
      #(PERIOD / 2.0);
      CLK = 1'b0;
    end
  endtask

  // ----------------------------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------------------------
  initial begin
    CLK        = 1'b0;
    model      = 8'bxxxxxxxx;
    clocks     = 0;
    checks     = 0;
    mismatches = 0;

    // fill, then a mixed word held
    for (step = 9; step >= 0; step = step - 1)
      clock_cycle(1'b1, FIRST_SHIFT[step]);

    // hold with SI opposite Q[0]
    for (step = 0; step < 4; step = step + 1)
      clock_cycle(1'b0, 1'b1);

    // complement word
    for (step = 7; step >= 0; step = step - 1)
      clock_cycle(1'b1, SECOND_SHIFT[step]);

    // hold with SI opposite Q[0]
    for (step = 0; step < 4; step = step + 1)
      clock_cycle(1'b0, 1'b0);

    // shift again after the hold
    for (step = 3; step >= 0; step = step - 1)
      clock_cycle(1'b1, LAST_SHIFT[step]);

    // last clock's Q
    #(PERIOD / 2.0 - MARGIN);
    check_q;

    // verdict
    if (mismatches == 0 && clocks == CLOCKS && checks > 0)
      $display("shift8_tb: PASS (%0d clocks, %0d checks)", clocks, checks);
    else begin
      if (clocks != CLOCKS) begin
        mismatches = mismatches + 1;
        $display("mismatch: %0d clocks run, %0d planned", clocks, CLOCKS);
      end
      if (checks == 0) begin
        mismatches = mismatches + 1;
        $display("mismatch: no bit of Q was checked");
      end
      $display("shift8_tb: FAIL (%0d mismatches)", mismatches);
    end
    $finish;
  end

  // ----------------------------------------------------------------------------------------------
  // Watchdog
  // ----------------------------------------------------------------------------------------------
  // A stimulus that stalls counts as one more mismatch and never prints PASS.
  initial begin
    #((CLOCKS + 2) * PERIOD);
    mismatches = mismatches + 1;
    $display("mismatch: the stimulus did not end within %0d clock periods", CLOCKS + 2);
    $display("shift8_tb: FAIL (%0d mismatches)", mismatches);
    $finish;
  end

endmodule

`default_nettype wire
