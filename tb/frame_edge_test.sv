// begzone controller frame test
`timescale 1ns/1ps

module frame_edge_test;

  localparam int HALF_PERIOD = 250;
  localparam int EDGES = 30;
  localparam int OVERRUN_EDGE = 10;

  `include "ctrl_harness.svh"

  int frame;
  logic overrun_expected;

  // Expected outputs after a given edge
  function automatic logic [8:0] expected_outputs(input int edge_index, input logic update_max,
                                                  input logic update_min, input logic overrun);
    logic pd_reset, buffer_on, sample, compare, hold, busy;
    pd_reset  = edge_index >= 20 && edge_index <= 21;
    buffer_on = edge_index <= 19;
    sample    = edge_index <= 18;
    compare   = edge_index >= 16 && edge_index <= 17;
    hold      = edge_index >= 28;
    busy      = edge_index <= 27;
    return {pd_reset, buffer_on, sample, compare,
            update_max && edge_index >= 21 && edge_index <= 26,
            update_min && edge_index >= 21 && edge_index <= 26,
            hold, busy, overrun};
  endfunction

  // Period of a speed code
  function automatic int hot_period(input logic [1:0] code);
    return code == 2'd0 ? 1 : code == 2'd1 ? 2 : 4;
  endfunction

  function automatic int cold_period(input logic [1:0] code);
    return code == 2'd0 ? 4 : code == 2'd1 ? 8 : 16;
  endfunction

  // Update rule with frame index
  function automatic logic update_due(input int index, input logic q);
    if (LEARN)
      return 1'b1;
    return q ? (index % hot_period(HOT_SPEED) == 0) : (index % cold_period(COLD_SPEED) == 0);
  endfunction

  // Give one clock edge
  task automatic clock_edge;
    CLK = 1'b1;
    #HALF_PERIOD;
    CLK = 1'b0;
  endtask

  // Reset and release
  // The release needs two edges, so three are given with FRAME low.
  task automatic reset_controller;
    RESET_N = 1'b0;
    FRAME = 1'b0;
    #100;
    check(outputs === 9'b000000100, $sformatf("idle in reset, got %b", outputs));
    clock_edge();
    #HALF_PERIOD;
    RESET_N = 1'b1;
    repeat (3) begin
      clock_edge();
      #HALF_PERIOD;
    end
    check(outputs === 9'b000000100, $sformatf("idle after release, got %b", outputs));
    frame = 0;
    overrun_expected = 1'b0;
  endtask

  // Run one frame with a clock burst
  // A second strobe at OVERRUN_EDGE is given when asked, held for two edges.
  task automatic run_frame(input bit second_strobe, output logic seen_max, output logic seen_min);
    logic update_max;
    logic update_min;
    logic [8:0] expected;
    int first_bad;
    logic [8:0] bad_expected;
    logic [8:0] bad_got;

    update_max = update_due(frame, Q_MAX);
    update_min = update_due(frame, Q_MIN);
    first_bad = -1;
    check(outputs === {8'b00000010, overrun_expected},
          $sformatf("frame %0d idle before strobe, got %b", frame, outputs));

    FRAME = 1'b1;
    #100;
    for (int edge_index = 0; edge_index < EDGES; edge_index++) begin
      clock_edge();
      if (second_strobe && edge_index == OVERRUN_EDGE)
        overrun_expected = 1'b1;
      expected = expected_outputs(edge_index, update_max, update_min, overrun_expected);
      if (outputs !== expected && first_bad < 0) begin
        first_bad = edge_index;
        bad_expected = expected;
        bad_got = outputs;
      end
      if (edge_index == 21) begin
        seen_max = UPDATE_MAX;
        seen_min = UPDATE_MIN;
      end

      // Drive FRAME for the next edge
      if (edge_index == 1)
        FRAME = 1'b0;
      if (second_strobe && edge_index == OVERRUN_EDGE - 1)
        FRAME = 1'b1;
      if (second_strobe && edge_index == OVERRUN_EDGE + 1)
        FRAME = 1'b0;
      #HALF_PERIOD;
    end

    check(first_bad < 0, $sformatf("frame %0d edge %0d expected %b got %b (PD_RESET BUFFER_ON SAMPLE COMPARE UPDATE_MAX UPDATE_MIN HOLD BUSY OVERRUN)",
                                   frame, first_bad, bad_expected, bad_got));
    check(seen_max === update_max && seen_min === update_min,
          $sformatf("frame %0d updates expected %b%b got %b%b", frame, update_max, update_min, seen_max, seen_min));
    frame++;

    // Stop the clock between frames
    #5000;
  endtask

  // Run a section and list the update frames
  task automatic run_section(input string name, input int frames, input int overrun_frame,
                             input int max_period, input int min_period);
    logic seen_max;
    logic seen_min;
    string max_frames;
    string min_frames;
    bit max_regular;
    bit min_regular;

    reset_controller();
    max_frames = "";
    min_frames = "";
    max_regular = 1'b1;
    min_regular = 1'b1;
    for (int index = 0; index < frames; index++) begin
      run_frame(index == overrun_frame, seen_max, seen_min);
      if (seen_max === 1'b1)
        max_frames = $sformatf("%s %0d", max_frames, index);
      if (seen_min === 1'b1)
        min_frames = $sformatf("%s %0d", min_frames, index);
      if (seen_max !== (index % max_period == 0))
        max_regular = 1'b0;
      if (seen_min !== (index % min_period == 0))
        min_regular = 1'b0;
    end
    $display("%s: UPDATE_MAX at%s", name, max_frames);
    $display("%s: UPDATE_MIN at%s", name, min_frames);
    check(max_regular, $sformatf("%s: UPDATE_MAX period is not %0d", name, max_period));
    check(min_regular, $sformatf("%s: UPDATE_MIN period is not %0d", name, min_period));
    check(OVERRUN === (overrun_frame >= 0), $sformatf("%s: OVERRUN is %b at the end", name, OVERRUN));
  endtask

  initial begin
    passed = 0;
    failed = 0;
    CLK = 1'b0;
    RESET_N = 1'b0;
    FRAME = 1'b0;
    LEARN = 1'b0;
    Q_MAX = 1'b0;
    Q_MIN = 1'b0;

    // Cold bounds at every COLD_SPEED code
    HOT_SPEED = 2'd1;
    for (int code = 0; code < 4; code++) begin
      COLD_SPEED = code[1:0];
      run_section($sformatf("cold, COLD_SPEED %0d, 40 frames", code), 40, -1,
                  cold_period(COLD_SPEED), cold_period(COLD_SPEED));
    end

    // Hot bounds at every HOT_SPEED code
    Q_MAX = 1'b1;
    Q_MIN = 1'b1;
    COLD_SPEED = 2'd1;
    for (int code = 0; code < 4; code++) begin
      HOT_SPEED = code[1:0];
      run_section($sformatf("hot, HOT_SPEED %0d, 16 frames", code), 16, -1,
                  hot_period(HOT_SPEED), hot_period(HOT_SPEED));
    end

    // One bound hot, the other cold
    HOT_SPEED = 2'd1;
    COLD_SPEED = 2'd0;
    Q_MAX = 1'b1;
    Q_MIN = 1'b0;
    run_section("Q_MAX 1, Q_MIN 0", 16, -1, 2, 4);
    Q_MAX = 1'b0;
    Q_MIN = 1'b1;
    run_section("Q_MAX 0, Q_MIN 1", 16, -1, 4, 2);

    // Learning mode
    LEARN = 1'b1;
    HOT_SPEED = 2'd2;
    COLD_SPEED = 2'd2;
    run_section("LEARN 1", 16, -1, 1, 1);
    LEARN = 1'b0;

    // Second strobe 5 us into frame 2
    Q_MAX = 1'b0;
    Q_MIN = 1'b0;
    COLD_SPEED = 2'd0;
    run_section("second FRAME at 5 us in frame 2", 12, 2, 4, 4);

    finish_test("frame test");
  end

endmodule
