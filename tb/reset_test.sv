// begzone controller reset test
`timescale 1ns/1ps

module reset_test;

  localparam int HALF_PERIOD = 250;
  localparam logic [8:0] IDLE = 9'b000000100;

  `include "ctrl_harness.svh"

  int seed;
  bit watch_unknown;
  int unknown_edges;
  logic [8:0] unknown_outputs;

  // Free-running clock
  initial begin
    CLK = 1'b0;
    forever #HALF_PERIOD CLK = !CLK;
  end

  // Watch for unknown outputs
  // Every edge once reset has been applied, both edges, so a glitch to X shows.
  always @(CLK) begin
    if (watch_unknown) begin
      #1;
      if ($isunknown(outputs)) begin
        unknown_edges++;
        for (int index = 0; index < 9; index++)
          if ($isunknown(outputs[index]))
            unknown_outputs[index] = 1'b1;
        $display("FAIL: unknown output %b at %0t", outputs, $time);
      end
    end
  end

  // Wait for falling edges
  task automatic wait_cycles(input int count);
    repeat (count) @(negedge CLK);
  endtask

  // Give a two-cycle FRAME pulse
  task automatic pulse_frame;
    @(negedge CLK);
    FRAME = 1'b1;
    wait_cycles(2);
    FRAME = 1'b0;
  endtask

  // Run one whole frame
  task automatic run_frame;
    pulse_frame();
    wait_cycles(34);
  endtask

  // Reset with the clock running
  task automatic apply_reset;
    @(posedge CLK);
    #100;
    RESET_N = 1'b0;
    #1;
    check(outputs === IDLE, $sformatf("asynchronous reset gives %b", outputs));
    wait_cycles(3);
    #50;
    RESET_N = 1'b1;
    wait_cycles(3);
  endtask

  initial begin
    passed = 0;
    failed = 0;
    seed = 11;
    unknown_edges = 0;
    unknown_outputs = '0;
    watch_unknown = 1'b0;
    FRAME = 1'b0;
    LEARN = 1'b0;
    HOT_SPEED = 2'd0;
    COLD_SPEED = 2'd2;
    Q_MAX = 1'b0;
    Q_MIN = 1'b0;

    // Assert reset at start
    $display("reset at start with FRAME and Q toggling");
    RESET_N = 1'b0;
    #1;
    watch_unknown = 1'b1;
    check(outputs === IDLE, $sformatf("outputs at start of reset %b", outputs));
    for (int cycle = 0; cycle < 24; cycle++) begin
      @(negedge CLK);
      check(outputs === IDLE, $sformatf("reset cycle %0d outputs %b", cycle, outputs));
      FRAME = $random(seed);
      LEARN = $random(seed);
      Q_MAX = $random(seed);
      Q_MIN = $random(seed);
    end
    FRAME = 1'b0;
    LEARN = 1'b0;
    Q_MAX = 1'b0;
    Q_MIN = 1'b0;

    // Release between edges
    // The synchroniser holds reset for two edges, so a FRAME on them is missed.
    #50;
    RESET_N = 1'b1;
    FRAME = 1'b1;
    wait_cycles(2);
    FRAME = 1'b0;
    check(outputs === IDLE, $sformatf("FRAME within two edges of release starts a frame, outputs %b", outputs));
    wait_cycles(2);

    // First frame after reset
    $display("first frame after reset");
    pulse_frame();
    check(BUSY === 1'b1 && OVERRUN === 1'b0, $sformatf("frame start gives BUSY %b OVERRUN %b", BUSY, OVERRUN));
    wait_cycles(34);
    check(outputs === IDLE, $sformatf("idle after the frame, outputs %b", outputs));

    // Early FRAME sets OVERRUN
    $display("second FRAME 5 us into a frame");
    pulse_frame();
    wait_cycles(7);
    check(OVERRUN === 1'b0, "OVERRUN before the second FRAME");
    pulse_frame();
    check(OVERRUN === 1'b1, "OVERRUN after the second FRAME");
    wait_cycles(34);

    // Later frames keep OVERRUN
    $display("three more frames");
    for (int index = 0; index < 3; index++) begin
      run_frame();
      check(OVERRUN === 1'b1 && BUSY === 1'b0,
            $sformatf("frame %0d after overrun gives OVERRUN %b BUSY %b", index, OVERRUN, BUSY));
    end

    // Only RESET_N clears OVERRUN
    $display("RESET_N clears OVERRUN");
    apply_reset();
    check(OVERRUN === 1'b0, "OVERRUN after RESET_N");

    // Reset during an update
    $display("reset during an update");
    LEARN = 1'b1;
    pulse_frame();
    wait_cycles(20);
    check(UPDATE_MAX === 1'b1 && UPDATE_MIN === 1'b1 && HOLD === 1'b0, "updates before reset");
    apply_reset();
    LEARN = 1'b0;

    // Counter cleared by reset
    // Three frames leave f at 3, so only a cleared counter updates at COLD_SPEED 2.
    $display("reset clears the frame counter");
    repeat (3) run_frame();
    apply_reset();
    pulse_frame();
    wait_cycles(20);
    check(UPDATE_MAX === 1'b1 && UPDATE_MIN === 1'b1, "first frame after reset updates both bounds");
    wait_cycles(14);

    check(unknown_edges == 0, $sformatf("%0d edges with unknown outputs", unknown_edges));
    $display("unknowns = %0d", $countones(unknown_outputs));
    finish_test("reset test");
  end

endmodule
